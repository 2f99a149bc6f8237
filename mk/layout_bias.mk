# Layout of the switch driver and the bias (Magic) and their LVS schematics

layout: build/layout/driver.gds build/layout/driver.spice build/layout/driver_pex.spice

build/layout/driver.gds: build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl

build/layout/driver.spice: build/layout/%.spice: build/xschem/%.spice
	@mkdir -p build/layout
	grep -v '^\.end$$' $< > $@
