# Timing repair after the clock tree

# read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
