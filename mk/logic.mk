# Logic build

RTL_SOURCES := rtl/adc_logic.sv rtl/requantizer.sv
COSIM_TOP := benches/adc_logic_cosim_top.sv
RTL_IMAGE := build/rtl/adc_logic.vvp
RTL_SETTING := build/rtl/valid_cycles
VALID_CYCLES ?= 5

.PHONY: rtl rtl-setting

rtl: $(RTL_IMAGE)

# rebuild when VALID_CYCLES changes
$(RTL_SETTING): rtl-setting
	@mkdir -p $(dir $@)
	@echo $(VALID_CYCLES) | cmp -s - $@ || echo $(VALID_CYCLES) > $@

# compile for ngspice's Icarus bridge, under the top that can preset the table
$(RTL_IMAGE): $(RTL_SOURCES) $(COSIM_TOP) $(RTL_SETTING) mk/logic.mk
	@echo "rtl: compiling $(RTL_SOURCES) under $(COSIM_TOP) with VALID_CYCLES=$(VALID_CYCLES)"
	iverilog -g2012 -Wall -s adc_logic_cosim_top -P adc_logic_cosim_top.VALID_CYCLES=$(VALID_CYCLES) -o $@ \
		$(RTL_SOURCES) $(COSIM_TOP)

LOGIC_BUILD := build/logic
LOGIC_MODEL := benches/logic/adc_logic_model.sv

.PHONY: logic-bench logic-reset flow

# Compile the testbenches afresh on every run, so that a patched copy is never judged on an old image.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s adc_logic_tb -P adc_logic_tb.VALID_CYCLES=$(VALID_CYCLES) \
		-o $(LOGIC_BUILD)/bench.vvp $(RTL_SOURCES) $(LOGIC_MODEL) benches/logic/adc_logic_tb.sv
	vvp -n $(LOGIC_BUILD)/bench.vvp

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s adc_logic_reset_tb -P adc_logic_reset_tb.VALID_CYCLES=$(VALID_CYCLES) \
		-o $(LOGIC_BUILD)/reset.vvp $(RTL_SOURCES) benches/logic/adc_logic_reset_tb.sv
	vvp -n $(LOGIC_BUILD)/reset.vvp

# route the logic in the kit's stock flow
flow:
	$(PYTHON) -m window_adc.logic_flow
