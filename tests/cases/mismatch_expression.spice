* Device sized by an expression

.subckt slice A B OUT VDD VSS
xm1 OUT A VSS VSS sg13_lv_nmos w={2*wunit} l=0.13u
.ends slice
