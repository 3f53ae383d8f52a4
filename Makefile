# ------------------------------------------------------------------------------
# Makefile  HEBO views, benches and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt

CELLS := hebo_power hebo_driver hebo_isense hebo_ctrl \
         hebo_zcd_comp hebo_trim_dac hebo_zcd_latch \
         hebo_vcomp hebo_divider hebo_bias

NETLISTS := $(CELLS:%=build/netlist/%.spice)
PLACED   := $(CELLS:%=build/sch/%.sch)

.PHONY: all netlists sch placed rtl synth views test clean

all: views

views: netlists placed rtl synth

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

# Place a leaf's SPICE entry as its schematic (run by the designer, then committed)
sch:
	@test -n "$(CELL)" || { echo "usage: make sch CELL=name"; exit 2; }
	$(PYTHON) tools/spice2sch.py xschem/src/$(CELL).spice xschem/$(CELL).sch
	$(MAKE) build/netlist/$(CELL).spice

# Placement again from the entries, compared with the committed schematics
placed: $(PLACED)

build/sch/%.sch: xschem/src/%.spice tools/spice2sch.py
	@mkdir -p $(@D)
	$(PYTHON) tools/spice2sch.py $< $@

netlists: $(NETLISTS)

# xschem leaves the top .subckt commented out unless told otherwise, so the
# wrapper lines are uncommented here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< >$@.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit"; exit 1; }

clean:
	rm -rf build
