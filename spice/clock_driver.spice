* Gated clock driver

.subckt clock_driver CLK PD CLKA VDD VSS

* invert the bench clock
xm1p clkb CLK VDD VDD sg13_lv_pmos w=3u l=0.13u  $ light load on the CLK pin
xm1n clkb CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ light load on the CLK pin

* gate with PD
xm2pa gate_mid clkb VDD VDD sg13_lv_pmos w=10u l=0.13u  $ two in series, matches the inverter pull-up
xm2pb gate PD gate_mid VDD sg13_lv_pmos w=10u l=0.13u  $ two in series, matches the inverter pull-up
xm2na gate clkb VSS VSS sg13_lv_nmos w=3u l=0.13u  $ fan-out of about 3 from the first stage
xm2nb gate PD VSS VSS sg13_lv_nmos w=3u l=0.13u  $ PD alone holds the output low

* buffer towards the array
* Keep fingers at 10 um or less, because the kit's model loses drive on a wider single finger.
xm3p gateb gate VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3  $ fan-out of about 3
xm3n gateb gate VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  $ fan-out of about 3
xm4p CLKA gateb VDD VDD sg13_lv_pmos w=80u l=0.13u ng=8  $ under 100 ps rise into 31 slices and 150 fF of wire at ss
xm4n CLKA gateb VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4  $ under 100 ps fall into 31 slices and 150 fF of wire at ss

.ends clock_driver
