# zammuxbank build

CELLS := ota cmfb tgate tgate_lvt driver bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export TMPDIR := /tmp

.PHONY: all netlists test check step signoff pending clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN ?= build/signoff

all: netlists seq layout

netlists: $(NETLISTS)

# Netlist one schematic at a time, because xschem runs started together can lose their output.
build/xschem/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile ../../cells/xschemrc --tcl 'set undo_type memory' -o . -N $*.spice ../../cells/$*.sch
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -i 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

# Export the OTA schematic for the datasheet; xschem writes SVG without a display.
doc/ota_schematic.png: cells/ota.sch cells/xschemrc
	@mkdir -p $(HOME)/.xschem build
	xschem -q -x --rcfile cells/xschemrc --tcl 'set dark_colorscheme 0' --svg --plotfile build/ota_schematic.svg cells/ota.sch
	rsvg-convert -b white -w 2000 build/ota_schematic.svg -o $@

# Redraw the datasheet curves from a signoff run (needs matplotlib)
.PHONY: plots
plots:
	python3 -m zammux.plots curves --run $(RUN)
	python3 -m zammux.plots step doc/step_tt.png --table $(RUN)/filterbank/spec/step/tt/step.txt \
		--title "Step response at tt, extracted core (step bench of the signoff run)"

# Write the README's results table and the datasheet's characteristics table from a signoff run
.PHONY: tables
tables:
	python3 -m zammux.tables --run $(RUN)

include mk/seq.mk $(wildcard mk/layout_*.mk)

test: all
	python3 -m pytest -q tests

step: all
	signoff sim signoff/filterbank.toml step --corner tt

# Time each run with the kernel's accounting of signoff and every process that it waited for
TIME_FORMAT := user %U\nsystem %S\nelapsed %e

signoff: all
	@mkdir -p build/signoff; status=0; for config in $(CONFIGS); do \
		timing=build/signoff/$$(basename $$config .toml).time; rm -f $$timing; \
		echo "signoff run $$config"; /usr/bin/time -f "$(TIME_FORMAT)" -o $$timing signoff run $$config || status=1; \
	done; exit $$status

# Print the open rows whatever the verdict, then give the verdict.
check: test
	@status=0; $(MAKE) -s signoff || status=1; \
	echo "minutes of each bench on the clock:"; python3 -m zammux.minutes build/signoff/filterbank || status=1; \
	echo "CPU minutes of each configuration:"; python3 -m zammux.cpu_time build/signoff $(CONFIGS) || status=1; \
	echo "open rows (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# Run the 37-frame whole-circuit carryover deck at one corner, outside CI (over 100 minutes)
CORNER ?= tt
.PHONY: carryover_full
carryover_full: all
	signoff sim mk/carryover_full.toml carryover_full --corner $(CORNER) --out build/signoff/carryover_full_$(CORNER)

clean:
	rm -rf build

# Layout of ota_core (Magic), its LVS schematic and picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout_png
layout: build/layout/ota_core.gds build/layout/ota_core.spice build/layout/ota_core_pex.spice

build/layout/ota_core.gds: layout/ota_core.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota_core.tcl

build/layout/ota_core.spice: spice/ota_core.spice $(addprefix build/xschem/,ota.spice cmfb.spice tgate.spice tgate_lvt.spice)
	@mkdir -p build/layout
	cat $^ | grep -v '^\.end$$' > $@

CTHRESH ?= 0

# Extract a drawn block for the benches (Magic, fingers merged). ngspice's m multiplies a device, and
# the kit's mult scales its mismatch, so a merged device gets both.
build/layout/%_pex.spice: layout/extract.tcl build/layout/%.gds build/layout/%.spice
	@mkdir -p build/layout/extract_$*
	cd build/layout/extract_$* && LAYOUT_DIR=.. BLOCK=$* CTHRESH=$(CTHRESH) magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl
	sed -E 's/ M=([0-9]+)$$/ m=\1 mult=\1/' build/layout/$*_merged.spice > $@

layout_png: build/layout/ota_core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/ota_core.gds doc/ota_core_layout.png
