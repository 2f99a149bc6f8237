# Layout of the switch driver and the bias (Magic), their LVS schematics and the bias picture

layout: build/layout/driver.gds build/layout/driver.spice build/layout/driver_pex.spice
layout: build/layout/bias.gds build/layout/bias.spice build/layout/bias_pex.spice

# Leave out couplings under 0.1 fF, which are inside the block and sum to under 0.5 fF on any net.
# With them and the extracted tiles, KLU took seven times the Newton iterations on a whole-circuit
# transient, which ran over 40 times longer; Sparse did not.
build/layout/driver_pex.spice build/layout/bias_pex.spice: CTHRESH := 0.1

build/layout/driver.gds build/layout/bias.gds: build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl

build/layout/driver.spice build/layout/bias.spice: build/layout/%.spice: build/xschem/%.spice
	@mkdir -p build/layout
	grep -v '^\.end$$' $< > $@

.PHONY: bias_png
bias_png: doc/bias_layout.png

doc/bias_layout.png: build/layout/bias.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/bias.gds $@
