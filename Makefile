# ------------------------------------------------------------------------------
# Makefile  HEBO views, benches and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt

CELLS := hebo_power hebo_driver hebo_isense hebo_ctrl hebo_cold \
         hebo_zcd_comp hebo_trim_dac hebo_zcd_latch \
         hebo_vcomp hebo_divider hebo_bias

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl synth logic views layout layout-plot test signoff check bench regulation step-check clean \
        crossings crossing-blocks crossing-passives flow wakeup-hand plots

all: views

views: netlists rtl synth layout

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem leaves the top .subckt commented out unless told otherwise, so the
# wrapper lines are uncommented here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< >$@.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit"; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES       := hebo_zcd_comp hebo_trim_dac hebo_zcd_latch
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/hebo_zcd.gds

# Magic leaves its exit status at zero after a script error, so each rule
# removes its outputs first and checks that they came back
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@:.gds=.mag)
	$(MAGIC) $< >$(@:.gds=.log) 2>&1 </dev/null
	@test -s $@ -a -s $(@:.gds=.mag) || { echo "$<: no layout, see $(@:.gds=.log)"; exit 1; }

build/layout/hebo_zcd.gds: $(LEAVES:%=build/layout/%.gds)

layout-plot: doc/zcd_core_layout.png

doc/zcd_core_layout.png: build/layout/hebo_zcd.gds tools/layout_png.py
	$(KLAYOUT_PY) tools/layout_png.py $< $@

# ------------------------------------------------------------------------------
# Benches, tests and sign-off
# ------------------------------------------------------------------------------

# One bench at one corner, e.g. make bench BENCH=zcd_trim CORNER=ss
bench: views
	signoff sim signoff/hebo.toml $(BENCH) --corner $(CORNER)

# The main job, both outputs at 1 mA
regulation: views
	signoff sim signoff/hebo.toml regulation --corner $(CORNER) \
	  --at iload_3v3=1e-3 --at iload_5v0=1e-3 --out build/regulation

# First ten pulses at the bench's own step against a fixed 0.1 ns step
step-check: views
	-signoff sim signoff/hebo.toml step_check --corner tt --at maxstep=2e-8,1e-10 --out build/step_check
	$(PYTHON) tools/compare_steps.py build/step_check/spec/step_check/*2e-08/step_check.txt \
	  build/step_check/spec/step_check/*1e-10/step_check.txt

test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off, the converter and its drawn ZCD core; SIGNOFF OPEN
# passes only because every open item is listed
SIGNOFF_CONFIGS := hebo hebo_zcd

signoff: views
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$config.toml 2>&1 | tee build/signoff-$$config.log; done
	@echo "---- signoff/pending ----"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "$$config: $$(tail -n 1 build/signoff-$$config.log)"; \
	  tail -n 1 build/signoff-$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; done; \
	  [ $$status = 0 ] || { echo "sign-off failed"; exit 1; }

check: test signoff

# A whole wake-up by hand, outside CI (37 to 52 CPU-minutes). The copy of the
# configuration raises the wake-up bench's time limit, the only one at 15.
wakeup-hand: views
	sed -e 's/^minutes = 15$$/minutes = 90/' signoff/hebo.toml > build/hebo_hand.toml
	signoff sim build/hebo_hand.toml wakeup --corner $(CORNER) --at points=300000 \
	  --out build/wakeup-$(CORNER)

# Datasheet plots from the last whole sign-off (make signoff), the hand
# wake-up at tt and the model bench's tt run; PLOT_SOURCE names those runs.
# They need the packages of tools/requirements-plots.txt, which CI does not
# install.
PLOT_SOURCE ?= local runs
plots:
	$(PYTHON) tools/plots.py --spec build/signoff/hebo/spec \
	  --model build/signoff/hebo/spec/model/tt/model_arguments.txt \
	  --wakeup build/wakeup-tt/spec/wakeup/tt_points_300000.0/wakeup.txt \
	  --source "$(PLOT_SOURCE)"

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------

# Outside CI. Each run keeps its log and folder under build/crossings, and the
# summary lists every miss and every run that failed. make -j2 crossings runs
# the two groups side by side.
CROSSINGS        := crossings/hebo_crossings.toml
CROSSING_CORNERS := slow_cold slow_cold_high fast_hot_low
CROSSING_BENCHES := bias vcomp zcd_delay zcd_trim single_pulse
PASSIVE_CORNERS  := ss ff
PASSIVE_FACTORS  := 1:1 0.8:0.8 1.2:1.2 0.8:1 1.2:1 1:0.8 1:1.2

crossings: crossing-blocks crossing-passives
	$(PYTHON) crossings/summary.py build/crossings/logs build/crossings/runs build/crossings/summary.md

crossing-blocks: views
	@mkdir -p build/crossings/logs
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  run=$$bench-$$corner; echo "crossing $$run"; rm -rf build/crossings/runs/$$run; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
	    --out build/crossings/runs/$$run >build/crossings/logs/$$run.log 2>&1; \
	  echo "exit = $$?" >>build/crossings/logs/$$run.log; \
	done; done

# Inductance and output capacitance factors, as L:C
crossing-passives: views
	@mkdir -p build/crossings/logs
	@for corner in $(PASSIVE_CORNERS); do for factors in $(PASSIVE_FACTORS); do \
	  inductance=$${factors%:*}; capacitance=$${factors#*:}; \
	  run=single_pulse-$$corner-L$$inductance-C$$capacitance; echo "crossing $$run"; \
	  rm -rf build/crossings/runs/$$run; \
	  signoff sim $(CROSSINGS) single_pulse --corner $$corner --samples 0 \
	    --at lscale=$$inductance --at cscale=$$capacitance \
	    --out build/crossings/runs/$$run >build/crossings/logs/$$run.log 2>&1; \
	  echo "exit = $$?" >>build/crossings/logs/$$run.log; \
	done; done

# ------------------------------------------------------------------------------
# Trim logic
# ------------------------------------------------------------------------------

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL         := rtl/hebo_trim_top.sv rtl/hebo_trim.sv
TRIM_PORTS  := vin vss clk pd cmp3v3 cmp5v0 cal ready \
               trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0

rtl: build/hebo_trim.vvp

# Icarus image for d_cosim, with the kit's model of the clock gate
build/hebo_trim.vvp: rtl/hebo_trim_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hebo_trim_cosim -o $@ $^ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

synth: build/synth/hebo_trim_cells.spice

build/synth/hebo_trim.json: flow/synth.ys $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -s flow/synth.ys

build/synth/hebo_trim_cells.spice: build/synth/hebo_trim.json tools/synth_netlist_to_spice.py
	$(PYTHON) tools/synth_netlist_to_spice.py $< $@ --top hebo_trim_top --name hebo_trim_logic \
	  --ports "$(TRIM_PORTS)"

# Trim search testbench and reset test, on the RTL and the gate-level netlist
logic: synth
	bash tests/logic/run.sh

# Routed layout from the OpenROAD flow, outputs under build/flow
flow:
	flow/run_flow.sh

clean:
	rm -rf build
