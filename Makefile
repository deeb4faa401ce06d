# Offset window ADC

CORNER ?= tt
SEED ?= 7
PYTHON ?= python3
SIGNOFF ?= signoff
WORKERS ?= $(shell nproc)
CORNER_tt := tt_1p20V_27C
CORNER_ss := ss_1p08V_m40C
CORNER_ff := ff_1p32V_105C

.PHONY: all thresholds trim ramp wake test pytest signoff clean

all: rtl

include mk/logic.mk

thresholds:
	$(PYTHON) -m window_adc.thresholds --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

trim:
	$(PYTHON) -m window_adc.trim_flow --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

ramp: rtl
	$(PYTHON) -m window_adc.ramp --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

wake: rtl
	$(SIGNOFF) sim signoff/adc.toml wake wake_early --corner $(CORNER_$(CORNER)) --out build/wake/$(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/adc.toml

test: pytest signoff
	@cat signoff/pending

clean:
	rm -rf build

# regenerate the macro's mismatch include after a change to a slice or buffer
benches/mismatch_seed7.inc: spice/slice.spice spice/comparator.spice spice/selector.spice spice/sr_latch.spice spice/refbuf.spice
	$(PYTHON) -m window_adc.mismatch --seed 7 $@
