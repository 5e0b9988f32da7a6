# ----------------------------------------------------------------------------
# Makefile -- netlists, tests and runs of the KEIVA follower
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CORE_GDS := $(BUILD)/layout/keiva_ncore.gds $(BUILD)/layout/keiva_pcore.gds
LOOP_GDS := $(BUILD)/layout/keiva_inloop.gds
LAYOUTS  := $(CORE_GDS) $(LOOP_GDS)

.PHONY: all netlist layout cosim rules test run logic flow signoff blocks plots replot clean

all: netlist

# Leaf netlists from xschem
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# Drawn cells from their Magic scripts
layout: $(LAYOUTS)

$(CORE_GDS) &: layout/keiva_core.tcl layout/keiva_draw.tcl
	rm -f $(CORE_GDS)
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/keiva_core.tcl < /dev/null
	@for gds in $(CORE_GDS); do test -s $$gds || { echo "no $$gds"; exit 1; }; done

$(LOOP_GDS): layout/keiva_inloop.tcl layout/keiva_draw.tcl layout/extblock.py
	rm -f $(LOOP_GDS)
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/keiva_inloop.tcl < /dev/null
	@test -s $@ || { echo "no $@"; exit 1; }
	python3 layout/extblock.py $@

$(HOME)/.xschem:
	mkdir -p $@

# Self-test sequencer for d_cosim in the selftest bench. ivlng advances the
# RTL in whole time units, 1 s when no timescale is given, so 1 ns goes first.
cosim: $(BUILD)/cosim/keiva_selftest.vvp

$(BUILD)/cosim/keiva_selftest.vvp: rtl/keiva_selftest.sv | $(BUILD)/cosim
	printf '`timescale 1ns/1ps\n' > $(BUILD)/cosim/timescale.v
	iverilog -g2012 -s keiva_selftest -o $@ $(BUILD)/cosim/timescale.v $<

$(BUILD)/cosim:
	mkdir -p $@

# LU.b and wide-metal spacing on the built cells, which must exist
rules:
	python3 -m keiva.kitrules $(LAYOUTS)

# Unit tests of the measurement code
test: netlist
	python3 -m pytest -q tests

# Whole follower at typical, every figure
run: netlist cosim
	for bench in function thd input gain compliance wakeup inhold supply stability startup ramp window selftest model; do \
	  signoff sim signoff/keiva.toml $$bench --corner tt || exit 1; \
	done

# Sequencer bench and reset test in Icarus, run in build/logic
logic:
	python3 -m keiva.seqtb

# Sequencer through the stock flow, kit DRC and timing, in build/flow
flow:
	flow/run.sh

# Every check of every configuration
signoff: netlist layout cosim
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# Block testbenches at tt, each in build/blocks
blocks: netlist
	mkdir -p $(BUILD)/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/blocks/
	for deck in benches/blocks/*.sp; do \
	  (cd $(BUILD)/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$(basename $$deck .sp).log 2>&1) || exit 1; \
	done

# Sweeps outside CI, each written to doc/sweeps/TARGET.rst
crossings mismatch sensorcap powerdown centre ramps: netlist layout
	python3 -m keiva.sweep $@

# Datasheet plots in doc/plots: their runs one at a time in build/plots, then the drawing
plots: netlist layout
	python3 -m keiva.plots --run

# Plots redrawn from the runs already in build/plots
replot:
	python3 -m keiva.plots

clean:
	rm -rf $(BUILD)
