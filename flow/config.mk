# ADC logic flow settings

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/adc_logic.sv $(PROJECT_DIR)/rtl/requantizer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/adc_logic.sdc
export LOGIC_SDC = $(FLOW_DIR)/adc_logic.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# time both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree with the SDC read again, so that the propagated clock is timed.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid, because the platform's miss it.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# leave out decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
