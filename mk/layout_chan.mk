# Channel tiles (Magic), their LVS reference and picture

# Unit counts of each tile: Cint BP, Cint LP, K2 to K5. They must match the tile's subcircuit in
# spice/chan.spice, which LVS compares with the drawing.
TILE_chan1 := CINT1=368 CINT2=366 K2=9 K3=1.625 K4=1.79 K5=9
TILE_chan2 := CINT1=286 CINT2=286 K2=14 K3=2.61 K4=2.794 K5=14
TILE_chan3 := CINT1=287 CINT2=287 K2=28 K3=5.41 K4=5.59 K5=28
TILE_chan4 := CINT1=283 CINT2=283 K2=55 K3=10.72 K4=10.9 K5=55
TILES := chan1 chan2 chan3 chan4

.PHONY: layout_chan_png
layout: $(foreach t,$(TILES),build/layout/$(t).gds build/layout/$(t).spice build/layout/$(t)_pex.spice)

$(TILES:%=build/layout/%.gds): build/layout/%.gds: layout/chan.tcl layout/draw.tcl mk/layout_chan.mk build/layout/driver.gds
	@mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=. TILE=$* $(TILE_$*) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/chan.tcl

# The parameterised chan of the simulations stays out, since Netgen cannot read its expressions
$(TILES:%=build/layout/%.spice): build/layout/%.spice: spice/chan.spice $(addprefix build/xschem/,tgate.spice tgate_lvt.spice driver.spice)
	@mkdir -p build/layout
	{ sed '/^\.subckt chan /,/^\.ends chan$$/d' spice/chan.spice; cat $(filter build/xschem/%,$^); } | grep -v '^\.end$$' > $@

layout_chan_png: build/layout/chan4.gds
	$(PYTHON_EXE) layout/picture.py build/layout/chan4.gds doc/chan_layout.png
