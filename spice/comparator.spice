* StrongARM comparator with reference pair

.subckt comparator CLK INP INN REFP REFN OUTP OUTN VDD VSS

* input and reference pairs
xm1 xp INP tail VSS sg13_lv_nmos w=0.5u l=0.13u  $ input pair: width sets sigma_OS near 30 mV at tt
xm2 xn INN tail VSS sg13_lv_nmos w=0.5u l=0.13u  $ input pair: width sets sigma_OS near 30 mV at tt
xm3 xp REFN tail VSS sg13_lv_nmos w=0.5u l=0.13u  $ reference pair: equal to the input pair for g_ref/g_in near 1
xm4 xn REFP tail VSS sg13_lv_nmos w=0.5u l=0.13u  $ reference pair: equal to the input pair for g_ref/g_in near 1

* clocked tail
* The tail node is precharged to VDD. Left floating, it charges through the pairs to a level that depends on the last decision and on the clock, which moved the trip point by up to 1.5 mV.
xm5 tail CLK VSS VSS sg13_lv_nmos w=1u l=0.13u  $ tail: holds the source node near 0 V so the pairs keep their V_GS at ss
xm16 tail CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ tail precharge: minimum, the node is small

* cross-coupled latch
xm6 OUTN OUTP xp VSS sg13_lv_nmos w=0.4u l=0.13u  $ latch nmos: fastest regeneration at ss, wider loads itself
xm7 OUTP OUTN xn VSS sg13_lv_nmos w=0.4u l=0.13u  $ latch nmos: fastest regeneration at ss, wider loads itself
xm8 OUTN OUTP VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ latch pmos: restores the winning side
xm9 OUTP OUTN VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ latch pmos: restores the winning side

* precharge
* The integration nodes are precharged too. Left to recharge through the latch nmos, they keep part of the last decision and gave 8 mV of hysteresis in a mismatch sample.
xm10 OUTN CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge: minimum, settles well inside the 10 ns low phase
xm11 OUTP CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge: minimum, settles well inside the 10 ns low phase
xm12 xp CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge: minimum, clears the last decision from the integration node
xm13 xn CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge: minimum, clears the last decision from the integration node

* kickback capacitors
xm14 VSS REFP VSS VSS sg13_lv_nmos w=1u l=0.5u  $ gate cap: about 9 fF, steadies the reference gate against kickback at little load on the line
xm15 VSS REFN VSS VSS sg13_lv_nmos w=1u l=0.5u  $ gate cap: about 9 fF, steadies the reference gate against kickback at little load on the line

.ends comparator
