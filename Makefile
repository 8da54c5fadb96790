# JARRO build and verification

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := jarro_bias jarro_mirror jarro_ladder jarro_caps jarro_comparator jarro_latch
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist osc blocks test measure-test signoff review-runs clean

all: osc

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. HOME/.xschem must exist or xschem can exit with no netlist.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Run the main job: the whole oscillator at mid code at tt
osc: netlist
	signoff sim signoff/jarro.toml osc --corner tt

# Run the block testbenches at tt from a configuration that adds them to the sign-off one
BLOCK_BENCHES := bias_tb ladder_tb mirror_tb caps_tb comparator_tb latch_tb
blocks: netlist
	@mkdir -p build
	@cp signoff/jarro.toml build/blocks.toml
	@for bench in $(BLOCK_BENCHES); do \
		printf '\n[[bench]]\nname = "%s"\ndeck = "benches/blocks/%s.sp"\n' $$bench $$bench >> build/blocks.toml; \
	done
	@for bench in $(BLOCK_BENCHES); do signoff sim build/blocks.toml $$bench --corner tt || exit 1; done

measure-test:
	$(PYTHON) -m pytest -v tests

# Run every sign-off configuration whole
signoff: netlist
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: netlist measure-test signoff

# Record the runs that the design review asks for beyond sign-off
review-runs: netlist
	bash tools/review_runs.sh > doc/review-runs.txt

clean:
	rm -rf build
