# JARRO build and verification

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := jarro_bias jarro_mirror jarro_ladder jarro_caps jarro_comparator jarro_latch
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist osc test clean

all: osc

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. HOME/.xschem must exist or xschem can exit with no netlist.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

clean:
	rm -rf build
