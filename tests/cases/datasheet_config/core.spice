* cells of the datasheet tests
.subckt bias pd vbn vdd vss
m1 vbn vbn vss vss nmos w=1u l=1u
.ends bias

.subckt buffer in out fb vbn vdd vss
m1 out in vss vss nmos w=1u l=1u
.ends buffer

.subckt slice clk inp inn out vdd vss
m1 out inp vss vss nmos w=1u l=1u
.ends slice

.subckt core vdd vss pd
xbias pd vbn vdd vss bias
xbuf tap ref ref vbn vdd vss buffer
xslice0 clk inp inn out0 vdd vss slice
xslice1 clk inp inn out1 vdd vss slice
.ends core
