* Whole macro waking from the power-down steady state, shared by the wake benches; each bench adds its own PD release.
* The input alternates between +0.7 and -0.7 sigma_OS, one level a conversion, so that the REFU and REFD
* slices show unsettled shifts on both sides of the window at once: at zero input their errors cancel.
.option reltol=1e-3 klu rshunt=1e12

* supplies and bench reference
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* clock running from the start
vclock clock_source 0 pulse(0 {vdd} 10n 60p 60p 9.94n 20n)
rclock clock_source clock 50

* input: 0.7 sigma_OS of seed 7's trim at tt (29.0 mV), positive for the edges at 10, 50, 90 ns ...,
* negative for 30, 70, 110 ns ..., each step made in the middle of the low phase
.param vwake=20.3m
vinp inp_source 0 pulse({vcm+vwake/2} {vcm-vwake/2} 24.5n 1n 1n 19n 40n)
vinn inn_source 0 pulse({vcm-vwake/2} {vcm+vwake/2} 24.5n 1n 1n 19n 40n)
rinp inp_source inp 100
rinn inn_source inn 100

* macro with the codes and selects of the line-choice trim of seed 7 at tt
* (CP 14, CN 17, UP 5, UN 5, DP 9, DN 9; slices 2, 7, 11, 13, 22 and 23 on REFU, 8, 12, 16, 17, 18, 19 and 21 on REFD)
xadc vdda 0 vref inp inn clock pd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd vdd 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vdd vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0
+ 0 vdd vdd vdd 0 vdd 0 0 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd
+ dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ adc_core
xlogic clock pd 0 0 0 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 nh4 nh3 nh2 nh1 nh0 valid rq8 rq7 rq6 rq5 rq4 rq3 rq2 rq1 rq0 rq_valid vdd 0 adc_logic_cosim

* Start every latch decided. The operating point with PD high is the power-down steady state: each buffer lifts
* its output and line to VDD, the ladder taps sit at VREF and the bias gates at their rails.
.ic v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0 v(dout8)=0 v(dout9)=0 v(dout10)=0 v(dout11)=0 v(dout12)=0 v(dout13)=0 v(dout14)=0 v(dout15)=0 v(dout16)=0 v(dout17)=0 v(dout18)=0 v(dout19)=0 v(dout20)=0 v(dout21)=0 v(dout22)=0 v(dout23)=0 v(dout24)=0 v(dout25)=0 v(dout26)=0 v(dout27)=0 v(dout28)=0 v(dout29)=0 v(dout30)=0

.save v(nh4) v(nh3) v(nh2) v(nh1) v(nh0) v(valid) v(clock) v(pd) v(inp) v(inn) v(xadc.refcp3) v(xadc.refcn3) v(xadc.refup3) v(xadc.refun3) v(xadc.refdp3) v(xadc.refdn3)
