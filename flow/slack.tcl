# Slack of the routed logic at one corner

# load the corner's library and the routed design
read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_ODB)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

# report the constraint checks, then the worst slacks
puts "check_setup begin"
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks
puts "check_setup end"
puts "corner $::env(LOGIC_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
