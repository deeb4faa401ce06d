* power-down current
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/tg_mux2.spice
.include ../spice/refbuf.spice
.include ../spice/clock_driver.spice
.include ../spice/comparator.spice
.include ../spice/selector.spice
.include ../spice/sr_latch.spice
.include ../spice/slice.spice
.include ../spice/adc_core.spice

* supplies and bench reference
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* clock stopped low, power-down asserted
vclock clock_source 0 0
rclock clock_source clock 50
vpd pd_source 0 {vdd}
rpd pd_source pd 50

* input at the common mode through the driver
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 100
rinn inn_source inn 100

* macro with all slices on the centre line
xadc vdda 0 vref inp inn clock pd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd
+ dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ adc_core

* logic inputs
cdout30 dout30 0 10f
cdout29 dout29 0 10f
cdout28 dout28 0 10f
cdout27 dout27 0 10f
cdout26 dout26 0 10f
cdout25 dout25 0 10f
cdout24 dout24 0 10f
cdout23 dout23 0 10f
cdout22 dout22 0 10f
cdout21 dout21 0 10f
cdout20 dout20 0 10f
cdout19 dout19 0 10f
cdout18 dout18 0 10f
cdout17 dout17 0 10f
cdout16 dout16 0 10f
cdout15 dout15 0 10f
cdout14 dout14 0 10f
cdout13 dout13 0 10f
cdout12 dout12 0 10f
cdout11 dout11 0 10f
cdout10 dout10 0 10f
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f

* Start every latch in a decided state, because a symmetric latch can sit at its metastable point in the
* operating point and nothing in power-down would move it.
.ic v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0 v(dout8)=0 v(dout9)=0 v(dout10)=0 v(dout11)=0 v(dout12)=0 v(dout13)=0 v(dout14)=0 v(dout15)=0 v(dout16)=0 v(dout17)=0 v(dout18)=0 v(dout19)=0 v(dout20)=0 v(dout21)=0 v(dout22)=0 v(dout23)=0 v(dout24)=0 v(dout25)=0 v(dout26)=0 v(dout27)=0 v(dout28)=0 v(dout29)=0 v(dout30)=0

* Shunt every node with 1e12 ohm and allow more operating-point iterations, because in power-down several
* stack nodes are held by leakage alone, and the operating point at -40 C failed without both. The shunts
* add at most a few nA.
.option rshunt=1e12 itl1=2000 itl6=2000 klu

* Take the current from a transient, because a failed operating point would silently become one.
.tran 1n 400n
.meas tran iavdd avg i(vdda) from=300n to=400n
.meas tran iavref avg i(vref) from=300n to=400n

* Fail the figure where the latches did not start decided, because a transient operating point drops .ic.
.meas tran dout_start find v(dout0) at=0
.meas tran ipd_ua param='dout_start < 0.1 ? -(iavdd + iavref) * 1e6 : 1000'
.save i(vdda) i(vref) v(dout0)
.end
