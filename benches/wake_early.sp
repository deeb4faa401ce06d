* wake-up from power-down, PD released just before a rising clock edge
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/refbuf.spice
.include ../spice/clock_driver.spice
.include ../spice/comparator.spice
.include ../spice/selector.spice
.include ../spice/sr_latch.spice
.include ../spice/slice.spice
.include ../spice/adc_core.spice
.include adc_logic_cosim.inc
.include wake_macro.inc

* PD released 0.2 ns before the rising edge at 30 ns, the earliest phase: the synchroniser sees it at that edge,
* so VALID rises a cycle sooner after the release than at any other phase
vpd pd_source 0 pwl(0 {vdd} 29.8n {vdd} 29.9n 0)
rpd pd_source pd 50

.control
.include mismatch_seed7.inc
tran 0.2n 357n
echo release_ns = 29.8
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clock) v(pd) v(inp) v(inn) v(nh4) v(nh3) v(nh2) v(nh1) v(nh0) v(valid)
.endc
.end
