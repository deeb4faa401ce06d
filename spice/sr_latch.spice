* SR latch with active-low inputs

.subckt sr_latch SN RN Q QN VDD VSS

* input inverters
* The comparator outputs see only these inverters, whose state at each clock edge is the same whatever Q holds. A NAND latch on the comparator outputs loaded them by its stored state and gave up to 1.5 mV of hysteresis.
xm1 set SN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up: switching point below the common-mode dip of the comparator outputs
xm2 set SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small load on the comparator output
xm3 reset RN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ weak pull-up: switching point below the common-mode dip of the comparator outputs
xm4 reset RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small load on the comparator output

* cross-coupled nor gates
xm5 qstack reset VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ series pull-up: drives 10 fF of DOUT at ss
xm6 Q QN qstack VDD sg13_lv_pmos w=0.6u l=0.13u  $ series pull-up: drives 10 fF of DOUT at ss
xm7 Q reset VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ pull-down: outruns the series pull-up
xm8 Q QN VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ pull-down: outruns the series pull-up
xm9 qnstack set VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ series pull-up: mirrors the Q side
xm10 QN Q qnstack VDD sg13_lv_pmos w=0.6u l=0.13u  $ series pull-up: mirrors the Q side
xm11 QN set VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ pull-down: mirrors the Q side
xm12 QN Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ pull-down: mirrors the Q side

.ends sr_latch
