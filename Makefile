# Offset window ADC

CORNER ?= tt
SEED ?= 7
PYTHON ?= python3
SIGNOFF ?= signoff
WORKERS ?= $(shell nproc)
CORNER_tt := tt_1p20V_27C
CORNER_ss := ss_1p08V_m40C
CORNER_ff := ff_1p32V_105C

.PHONY: all thresholds trim ramp wake seeds sndr test pytest signoff clean

all: rtl

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk

thresholds:
	$(PYTHON) -m window_adc.thresholds --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

trim:
	$(PYTHON) -m window_adc.trim_flow --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

ramp: rtl
	$(PYTHON) -m window_adc.ramp --corner $(CORNER) --seed $(SEED) --workers $(WORKERS)

wake: rtl
	$(PYTHON) -m window_adc.wake --corner $(CORNER) --phase late
	$(PYTHON) -m window_adc.wake --corner $(CORNER) --phase early

# trim and ramp seeds 1 to 3 at ss side by side
seeds: rtl build/slice/slice.gds
	$(SIGNOFF) extract signoff/slice.toml slice
	SLICE_NETLIST=build/extracted/slice.spice $(PYTHON) -m window_adc.seeds --corner ss --seeds 1 2 3

# the model's SNDR over the first SEEDS fixed seeds, at ss unless CORNER is given
sndr: CORNER = ss
sndr: SEEDS ?= 50
sndr:
	$(PYTHON) -m window_adc.model --corner $(CORNER) --seeds $(SEEDS) --workers $(WORKERS)

pytest:
	$(PYTHON) -m pytest -q tests

# sign off the drawn slice and buffer, then the macro around them, and fail if any fails
signoff: rtl build/slice/slice.gds build/refbuf/refbuf.gds
	$(SIGNOFF) run signoff/slice.toml; slice=$$?; \
	$(SIGNOFF) run signoff/refbuf.toml; refbuf=$$?; \
	$(SIGNOFF) run signoff/adc.toml; adc=$$?; \
	test $$slice -eq 0 && test $$refbuf -eq 0 && test $$adc -eq 0

test: pytest signoff
	@cat signoff/pending

clean:
	rm -rf build
