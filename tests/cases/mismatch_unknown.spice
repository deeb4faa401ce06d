* Instance of a missing block

.subckt slice A B OUT VDD VSS
xm1 OUT A VSS VSS sg13_lv_nmos w=1u l=0.13u
xsub A B OUT missing_block
.ends slice
