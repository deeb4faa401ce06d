# Crossings of the specification ranges

.PHONY: crossings

# run the block benches at the range crossings, two at a time
crossings: rtl
	$(PYTHON) -m window_adc.crossings --workers 2
