# Logic build

RTL_SOURCES := rtl/adc_logic.sv
RTL_IMAGE := build/rtl/adc_logic.vvp
RTL_SETTING := build/rtl/valid_cycles
VALID_CYCLES ?= 5

.PHONY: rtl rtl-setting

rtl: $(RTL_IMAGE)

# rebuild when VALID_CYCLES changes
$(RTL_SETTING): rtl-setting
	@mkdir -p $(dir $@)
	@echo $(VALID_CYCLES) | cmp -s - $@ || echo $(VALID_CYCLES) > $@

# compile for ngspice's Icarus bridge
$(RTL_IMAGE): $(RTL_SOURCES) $(RTL_SETTING) mk/logic.mk
	@echo "rtl: compiling $(RTL_SOURCES) with VALID_CYCLES=$(VALID_CYCLES)"
	iverilog -g2012 -Wall -s adc_logic -P adc_logic.VALID_CYCLES=$(VALID_CYCLES) -o $@ $(RTL_SOURCES)
