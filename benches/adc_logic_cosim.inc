* Logic co-simulation wrapper

.subckt adc_logic_cosim CLK PD RST RQ_LOAD RQ_DATA
+ DOUT30 DOUT29 DOUT28 DOUT27 DOUT26 DOUT25 DOUT24 DOUT23
+ DOUT22 DOUT21 DOUT20 DOUT19 DOUT18 DOUT17 DOUT16 DOUT15
+ DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7
+ DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ NH4 NH3 NH2 NH1 NH0 VALID
+ RQ8 RQ7 RQ6 RQ5 RQ4 RQ3 RQ2 RQ1 RQ0 RQ_VALID VDD VSS

* sense the inputs at mid-supply
asense [
+ %vd(CLK VSS) %vd(PD VSS) %vd(RST VSS) %vd(RQ_LOAD VSS) %vd(RQ_DATA VSS)
+ %vd(DOUT30 VSS) %vd(DOUT29 VSS) %vd(DOUT28 VSS) %vd(DOUT27 VSS)
+ %vd(DOUT26 VSS) %vd(DOUT25 VSS) %vd(DOUT24 VSS) %vd(DOUT23 VSS) %vd(DOUT22 VSS) %vd(DOUT21 VSS)
+ %vd(DOUT20 VSS) %vd(DOUT19 VSS) %vd(DOUT18 VSS) %vd(DOUT17 VSS) %vd(DOUT16 VSS) %vd(DOUT15 VSS)
+ %vd(DOUT14 VSS) %vd(DOUT13 VSS) %vd(DOUT12 VSS) %vd(DOUT11 VSS) %vd(DOUT10 VSS) %vd(DOUT9 VSS)
+ %vd(DOUT8 VSS) %vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS) %vd(DOUT3 VSS)
+ %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS)
+ ] [
+ clk_d pd_d rst_d rq_load_d rq_data_d
+ dout30_d dout29_d dout28_d dout27_d dout26_d dout25_d dout24_d dout23_d dout22_d
+ dout21_d dout20_d dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d
+ dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ ] logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* load the latches and the clock line
cinclk CLK VSS 2f
cinrst RST VSS 2f
cinrq_load RQ_LOAD VSS 2f
cinrq_data RQ_DATA VSS 2f
cindout30 DOUT30 VSS 2f
cindout29 DOUT29 VSS 2f
cindout28 DOUT28 VSS 2f
cindout27 DOUT27 VSS 2f
cindout26 DOUT26 VSS 2f
cindout25 DOUT25 VSS 2f
cindout24 DOUT24 VSS 2f
cindout23 DOUT23 VSS 2f
cindout22 DOUT22 VSS 2f
cindout21 DOUT21 VSS 2f
cindout20 DOUT20 VSS 2f
cindout19 DOUT19 VSS 2f
cindout18 DOUT18 VSS 2f
cindout17 DOUT17 VSS 2f
cindout16 DOUT16 VSS 2f
cindout15 DOUT15 VSS 2f
cindout14 DOUT14 VSS 2f
cindout13 DOUT13 VSS 2f
cindout12 DOUT12 VSS 2f
cindout11 DOUT11 VSS 2f
cindout10 DOUT10 VSS 2f
cindout9 DOUT9 VSS 2f
cindout8 DOUT8 VSS 2f
cindout7 DOUT7 VSS 2f
cindout6 DOUT6 VSS 2f
cindout5 DOUT5 VSS 2f
cindout4 DOUT4 VSS 2f
cindout3 DOUT3 VSS 2f
cindout2 DOUT2 VSS 2f
cindout1 DOUT1 VSS 2f
cindout0 DOUT0 VSS 2f

* run the compiled logic under Icarus
* Keep to one input and one output vector, in the module's port order, because Verilator's vlnggen reorders ports.
alogic [
+ clk_d pd_d rst_d rq_load_d rq_data_d
+ dout30_d dout29_d dout28_d dout27_d dout26_d dout25_d dout24_d dout23_d dout22_d
+ dout21_d dout20_d dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d
+ dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ ] [nh4_d nh3_d nh2_d nh1_d nh0_d valid_d
+ rq8_d rq7_d rq6_d rq5_d rq4_d rq3_d rq2_d rq1_d rq0_d rq_valid_d] logic_model
.model logic_model d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* drive the outputs between the rails
adrive [nh4_d nh3_d nh2_d nh1_d nh0_d valid_d
+ rq8_d rq7_d rq6_d rq5_d rq4_d rq3_d rq2_d rq1_d rq0_d rq_valid_d] [
+ nh4_level nh3_level nh2_level nh1_level nh0_level valid_level
+ rq8_level rq7_level rq6_level rq5_level rq4_level rq3_level rq2_level rq1_level rq0_level rq_valid_level
+ ] logic_drive
.model logic_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
bnh4 nh4_drive VSS v=v(nh4_level)*v(VDD,VSS)
rnh4 nh4_drive NH4 100
cnh4 NH4 VSS 5f
bnh3 nh3_drive VSS v=v(nh3_level)*v(VDD,VSS)
rnh3 nh3_drive NH3 100
cnh3 NH3 VSS 5f
bnh2 nh2_drive VSS v=v(nh2_level)*v(VDD,VSS)
rnh2 nh2_drive NH2 100
cnh2 NH2 VSS 5f
bnh1 nh1_drive VSS v=v(nh1_level)*v(VDD,VSS)
rnh1 nh1_drive NH1 100
cnh1 NH1 VSS 5f
bnh0 nh0_drive VSS v=v(nh0_level)*v(VDD,VSS)
rnh0 nh0_drive NH0 100
cnh0 NH0 VSS 5f
bvalid valid_drive VSS v=v(valid_level)*v(VDD,VSS)
rvalid valid_drive VALID 100
cvalid VALID VSS 5f
brq8 rq8_drive VSS v=v(rq8_level)*v(VDD,VSS)
rrq8 rq8_drive RQ8 100
crq8 RQ8 VSS 5f
brq7 rq7_drive VSS v=v(rq7_level)*v(VDD,VSS)
rrq7 rq7_drive RQ7 100
crq7 RQ7 VSS 5f
brq6 rq6_drive VSS v=v(rq6_level)*v(VDD,VSS)
rrq6 rq6_drive RQ6 100
crq6 RQ6 VSS 5f
brq5 rq5_drive VSS v=v(rq5_level)*v(VDD,VSS)
rrq5 rq5_drive RQ5 100
crq5 RQ5 VSS 5f
brq4 rq4_drive VSS v=v(rq4_level)*v(VDD,VSS)
rrq4 rq4_drive RQ4 100
crq4 RQ4 VSS 5f
brq3 rq3_drive VSS v=v(rq3_level)*v(VDD,VSS)
rrq3 rq3_drive RQ3 100
crq3 RQ3 VSS 5f
brq2 rq2_drive VSS v=v(rq2_level)*v(VDD,VSS)
rrq2 rq2_drive RQ2 100
crq2 RQ2 VSS 5f
brq1 rq1_drive VSS v=v(rq1_level)*v(VDD,VSS)
rrq1 rq1_drive RQ1 100
crq1 RQ1 VSS 5f
brq0 rq0_drive VSS v=v(rq0_level)*v(VDD,VSS)
rrq0 rq0_drive RQ0 100
crq0 RQ0 VSS 5f
brq_valid rq_valid_drive VSS v=v(rq_valid_level)*v(VDD,VSS)
rrq_valid rq_valid_drive RQ_VALID 100
crq_valid RQ_VALID VSS 5f
.ends adc_logic_cosim
