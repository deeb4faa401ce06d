# Slice and reference buffer layouts

PYTHON_EXE ?= python3

.PHONY: slice refbuf

# draw the slice and its picture, and sign it off as a drawn block
slice: build/slice/slice.gds doc/slice_layout.png
	$(SIGNOFF) run signoff/slice.toml

build/slice/slice.gds: layout/slice.py
	$(PYTHON_EXE) layout/slice.py $@

doc/slice_layout.png: build/slice/slice.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# draw the reference buffer and its picture, and sign it off as a drawn block
refbuf: build/refbuf/refbuf.gds doc/refbuf_layout.png
	$(SIGNOFF) run signoff/refbuf.toml

build/refbuf/refbuf.gds: layout/refbuf.py
	$(PYTHON_EXE) layout/refbuf.py $@

doc/refbuf_layout.png: build/refbuf/refbuf.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
