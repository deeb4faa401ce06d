# ADC logic constraints

current_design adc_logic

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# decisions
# The SR latches hold DOUT from 4 ns after the rising edge to the next rising edge.
set_input_delay -clock clk -max 4.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# count and flag
set_output_delay -clock clk -max 4.0 [get_ports {nh[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {nh[*] valid}]

# table load from the bench
set_input_delay -clock clk -max 4.0 [get_ports {rq_load rq_data}]
set_input_delay -clock clk -min 0.0 [get_ports {rq_load rq_data}]

# re-quantized code and its flag
set_output_delay -clock clk -max 4.0 [get_ports {rq[*] rq_valid}]
set_output_delay -clock clk -min 0.0 [get_ports {rq[*] rq_valid}]

# power-down
set_input_delay -clock clk 0.0 [get_ports pd]
# PD is asynchronous to the clock and its release is synchronised, so its clears keep a bound and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# table reset
set_input_delay -clock clk 0.0 [get_ports rst]
# RST is asynchronous like PD, and the next load follows it by many cycles, so it gets the same bound.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
