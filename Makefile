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

.PHONY: all netlists sch placed rtl synth views test signoff check bench regulation clean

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

# ------------------------------------------------------------------------------
# Benches, tests and sign-off
# ------------------------------------------------------------------------------

# One bench at one corner, e.g. make bench BENCH=zcd_trim CORNER=ss
bench: views
	signoff sim signoff/hebo.toml $(BENCH) --corner $(CORNER)

regulation: views
	signoff sim signoff/hebo.toml regulation --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off; SIGNOFF OPEN passes only because every open item is listed
signoff: views
	@mkdir -p build
	signoff run signoff/hebo.toml 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

check: test signoff

clean:
	rm -rf build
