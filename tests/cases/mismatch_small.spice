* Small hierarchy for the mismatch draw

.subckt pair A B OUT VSS
xm1 OUT A tail VSS sg13_lv_nmos w=1u l=0.13u  $ first of the pair
xm2 OUT B tail VSS sg13_lv_nmos w=1u
+ l=0.13u  $ continued line
.ends pair

.subckt slice A B OUT VDD VSS
xpair A B OUT VSS pair
xm3 OUT A VDD VDD sg13_lv_pmos w=2u l=0.5u m=4  $ four copies share one draw
xr1 OUT VSS rppd w=0.5u l=10u
.ends slice

.subckt refbuf INP INN OUT VBN VDD VSS
xm1 OUT INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends refbuf
