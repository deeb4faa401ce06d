* latch from its operating point
* A comment that mentions .ic must not count as one.
vdd vdd 0 1.2
r1 vdd a 1k
c1 a 0 1p
.control
tran 0.1n 2n
.endc
.end
