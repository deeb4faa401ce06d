# Crossings of the specification ranges

.PHONY: crossings

# run the block benches at the range crossings, two at a time
crossings: rtl
	$(PYTHON) -m window_adc.crossings --workers 2

# the trimmed ramp once with unequal source impedances on VINP and VINN, outside sign-off
.PHONY: ramp-unequal
SOURCE_OHMS_P ?= 600
SOURCE_OHMS_N ?= 100
ramp-unequal: rtl
	$(PYTHON) -m window_adc.ramp --corner $(CORNER) --seed $(SEED) --workers $(WORKERS) \
		--source-ohms $(SOURCE_OHMS_P) $(SOURCE_OHMS_N) --out build/ramp/$(CORNER)_seed$(SEED)_unequal
