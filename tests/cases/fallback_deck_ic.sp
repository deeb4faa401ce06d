* latch started decided
vdd vdd 0 1.2
r1 vdd a 1k
c1 a 0 1p
.ic v(a)=0
.control
tran 0.1n 2n
.endc
.end
