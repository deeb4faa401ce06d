# Slice layout

PYTHON_EXE ?= python3

.PHONY: slice

# draw the slice and its picture, and sign it off as a drawn block
slice: build/slice/slice.gds doc/slice_layout.png
	$(SIGNOFF) run signoff/slice.toml

build/slice/slice.gds: layout/slice.py
	$(PYTHON_EXE) layout/slice.py $@

doc/slice_layout.png: build/slice/slice.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
