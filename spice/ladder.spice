* Reference ladder and tap muxes

.subckt tap_string8 T8 T7 T6 T5 T4 T3 T2 T1 T0 VSS
xr7 T8 T7 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr6 T7 T6 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr5 T6 T5 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr4 T5 T4 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr3 T4 T3 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr2 T3 T2 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr1 T2 T1 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
xr0 T1 T0 VSS rppd w=40u l=0.5u  $ unit of 2 mV at 400 uA
.ends tap_string8

* binary trees of TG muxes, bit 0 at the leaves
.subckt tap_mux4 I0 I1 I2 I3 S0 S0B S1 S1B Y WELL VSS
xlow I0 I1 S0 S0B low WELL VSS tg_mux2
xhigh I2 I3 S0 S0B high WELL VSS tg_mux2
xtop low high S1 S1B Y WELL VSS tg_mux2
.ends tap_mux4

.subckt tap_mux8 I0 I1 I2 I3 I4 I5 I6 I7 S0 S0B S1 S1B S2 S2B Y WELL VSS
xlow I0 I1 I2 I3 S0 S0B S1 S1B low WELL VSS tap_mux4
xhigh I4 I5 I6 I7 S0 S0B S1 S1B high WELL VSS tap_mux4
xtop low high S2 S2B Y WELL VSS tg_mux2
.ends tap_mux8

.subckt tap_mux16 I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 S0 S0B S1 S1B S2 S2B S3 S3B Y WELL VSS
xlow I0 I1 I2 I3 I4 I5 I6 I7 S0 S0B S1 S1B S2 S2B low WELL VSS tap_mux8
xhigh I8 I9 I10 I11 I12 I13 I14 I15 S0 S0B S1 S1B S2 S2B high WELL VSS tap_mux8
xtop low high S3 S3B Y WELL VSS tg_mux2
.ends tap_mux16

.subckt tap_mux32 I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 I16 I17 I18 I19 I20 I21 I22 I23 I24
+ I25 I26 I27 I28 I29 I30 I31 C4 C3 C2 C1 C0 Y WELL VDD VSS

* invert the code
xinv0p C0B C0 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ drives 32 TG gates at most
xinv0n C0B C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives 32 TG gates at most
xinv1p C1B C1 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ drives 32 TG gates at most
xinv1n C1B C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives 32 TG gates at most
xinv2p C2B C2 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ drives 32 TG gates at most
xinv2n C2B C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives 32 TG gates at most
xinv3p C3B C3 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ drives 32 TG gates at most
xinv3n C3B C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives 32 TG gates at most
xinv4p C4B C4 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ drives 32 TG gates at most
xinv4n C4B C4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives 32 TG gates at most

* halves and top
xlow I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15
+ C0 C0B C1 C1B C2 C2B C3 C3B low WELL VSS tap_mux16
xhigh I16 I17 I18 I19 I20 I21 I22 I23 I24 I25 I26 I27 I28 I29 I30 I31
+ C0 C0B C1 C1B C2 C2B C3 C3B high WELL VSS tap_mux16
xtop low high C4 C4B Y WELL VSS tg_mux2
.ends tap_mux32

.subckt ladder VREF PD CCP4 CCP3 CCP2 CCP1 CCP0 CCN4 CCN3 CCN2 CCN1 CCN0
+ CUP4 CUP3 CUP2 CUP1 CUP0 CUN4 CUN3 CUN2 CUN1 CUN0 CDP4 CDP3 CDP2 CDP1
+ CDP0 CDN4 CDN3 CDN2 CDN1 CDN0 TCP TCN TUP TUN TDP TDN VDD VSS

* invert PD
xmpdp pdb PD VDD VDD sg13_lv_pmos w=4u l=0.13u  $ closes the 160 um switch within a nanosecond or two of release
xmpdn pdb PD VSS VSS sg13_lv_nmos w=2u l=0.13u  $ closes the 160 um switch within a nanosecond or two of release

* Run the string at 400 uA. At 100 uA the string's own time constant, about 12 ns with the muxes on the
* taps, set the tap settling after release (70 ns at ss).
* string top
xrtop VREF t64 VSS rppd w=4u l=8.91u  $ 118 units, VREF to VCM+64 mV

* tap string, 2 mV a unit, eight units a segment
xs7 t64 t63 t62 t61 t60 t59 t58 t57 t56 VSS tap_string8
xs6 t56 t55 t54 t53 t52 t51 t50 t49 t48 VSS tap_string8
xs5 t48 t47 t46 t45 t44 t43 t42 t41 t40 VSS tap_string8
xs4 t40 t39 t38 t37 t36 t35 t34 t33 t32 VSS tap_string8
xs3 t32 t31 t30 t29 t28 t27 t26 t25 t24 VSS tap_string8
xs2 t24 t23 t22 t21 t20 t19 t18 t17 t16 VSS tap_string8
xs1 t16 t15 t14 t13 t12 t11 t10 t9 t8 VSS tap_string8
xs0 t8 t7 t6 t5 t4 t3 t2 t1 t0 VSS tap_string8

* string bottom and PD switch
xrbot t0 sw VSS rppd w=4u l=20.6u  $ 268 units less the switch, VCM-64 mV to ground
xmsw sw pdb VSS VSS sg13_lv_nmos w=160u l=0.13u ng=16  $ a few units on at ss, counted in the bottom segment

* tap muxes: CP and CN from tap 16 + c, UP and DN 32 + c, UN and DP 32 - c
* The TG PMOS wells sit at the top tap t64 rather than at VREF or VDD, because the
* smaller body bias lowers their threshold at the low taps. No tap rises above t64
* while the string runs, and in power-down t64 sits at VREF with every other tap.
xcp t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41
+ t42 t43 t44 t45 t46 t47 CCP4 CCP3 CCP2 CCP1 CCP0 TCP t64 VDD VSS tap_mux32
xcn t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41
+ t42 t43 t44 t45 t46 t47 CCN4 CCN3 CCN2 CCN1 CCN0 TCN t64 VDD VSS tap_mux32
xup t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 CUP4 CUP3 CUP2 CUP1 CUP0 TUP t64 VDD VSS tap_mux32
xun t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5
+ t4 t3 t2 t1 CUN4 CUN3 CUN2 CUN1 CUN0 TUN t64 VDD VSS tap_mux32
xdp t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5
+ t4 t3 t2 t1 CDP4 CDP3 CDP2 CDP1 CDP0 TDP t64 VDD VSS tap_mux32
xdn t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 CDN4 CDN3 CDN2 CDN1 CDN0 TDN t64 VDD VSS tap_mux32

.ends ladder
