* Device without a width

.subckt slice A B OUT VDD VSS
xm1 OUT A VSS VSS sg13_lv_nmos l=0.13u
.ends slice
