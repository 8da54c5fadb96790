# JARRO build and verification

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := jarro_bias jarro_mirror jarro_ladder jarro_caps jarro_comparator jarro_latch
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
# Run at most four simulations at once. With every core busy each ngspice run took about
# a third more CPU time, which the CI budget counts.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout layout-png osc blocks model logic-bench flow test measure-test signoff \
	review-runs crossings mismatch brownout-sweep line-breakdown bench-times jitter datasheet-plots datasheet-table clean

all: osc

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. HOME/.xschem must exist or xschem can exit with no netlist.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Draw the charging mirror in Magic and extract it with its parallel units merged
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/jarro_mirror.spice

build/layout/jarro_mirror.gds: layout/jarro_mirror.tcl
	@mkdir -p $(@D)
	@rm -f $@ build/layout/jarro_mirror.mag
	@echo "draw jarro_mirror"
	@$(MAGIC) $< < /dev/null > build/layout/draw.log 2>&1; grep '^jarro_mirror:' build/layout/draw.log; \
		test -s $@ || { cat build/layout/draw.log; exit 1; }

build/layout/jarro_mirror.spice: build/layout/jarro_mirror.gds layout/extract.tcl
	@rm -f $@
	@echo "extract jarro_mirror"
	@$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1; grep '^jarro_mirror:' build/layout/extract.log; \
		grep -q '^\.subckt jarro_mirror ' $@ || { cat build/layout/extract.log; exit 1; }

# Picture of the drawn core for the documents
layout-png: build/layout/jarro_mirror.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/jarro_mirror.gds doc/jarro_mirror_layout.png

# Compare the merged netlist net by net with signoff's own device-a-unit extraction
.PHONY: extract-check
extract-check: netlist layout
	$(PYTHON) -m pytest -v tests/test_extract.py

# Run the main job: the whole oscillator at mid code at tt
osc: netlist layout
	signoff sim signoff/jarro.toml osc --corner tt

# Run the block testbenches at tt from a configuration that adds them to the sign-off one
BLOCK_BENCHES := bias_tb ladder_tb mirror_tb caps_tb comparator_tb latch_tb
blocks: netlist layout
	@mkdir -p build
	@cp signoff/jarro.toml build/blocks.toml
	@for bench in $(BLOCK_BENCHES); do \
		printf '\n[[bench]]\nname = "%s"\ndeck = "benches/blocks/%s.sp"\n' $$bench $$bench >> build/blocks.toml; \
	done
	@for bench in $(BLOCK_BENCHES); do signoff sim build/blocks.toml $$bench --corner tt || exit 1; done

# Run the model against the whole circuit at tt, the logic bench and the logic's flow
model: netlist layout
	signoff sim signoff/jarro.toml model --corner tt

logic-bench:
	bash tools/logic_bench.sh

flow:
	bash tools/flow.sh

measure-test:
	$(PYTHON) -m pytest -v tests

# Run every sign-off configuration whole
signoff: netlist layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: netlist layout measure-test signoff

# Record the runs that the design review asks for beyond sign-off
review-runs: netlist layout
	bash tools/review_runs.sh > doc/review-runs.txt

# Record the crossings, mismatch and brownout sweeps outside sign-off

crossings: netlist layout
	bash tools/crossings.sh

mismatch: netlist layout
	bash tools/mismatch.sh

brownout-sweep: netlist layout
	bash tools/brownout_sweep.sh

# Split the line figure into its contributors at the three corners
BREAKDOWN := build/line/breakdown

line-breakdown: netlist layout
	@mkdir -p build/line
	@cp signoff/jarro.toml build/line/breakdown.toml
	@printf '\n[[bench]]\nname = "line_breakdown"\ndeck = "benches/line_breakdown.sp"\npost = "python3 tools/line_breakdown.py measure"\n' >> build/line/breakdown.toml
	signoff sim build/line/breakdown.toml line_breakdown --corner tt,ss_cold,ff_hot -j 3 --out $(BREAKDOWN)
	$(PYTHON) tools/line_breakdown.py report $(foreach corner,tt ss_cold ff_hot,$(corner)=$(BREAKDOWN)/spec/line_breakdown/$(corner)) > build/line/line-breakdown.txt
	@mv build/line/line-breakdown.txt doc/line-breakdown.txt
	@echo "wrote doc/line-breakdown.txt"

# Record the CPU time of each sign-off bench
bench-times: netlist layout
	bash tools/bench_times.sh > build/bench-times.txt
	@mv build/bench-times.txt doc/bench-times.txt
	@echo "wrote doc/bench-times.txt"

# Estimate period jitter from .noise runs, each res_high_po's 4kTR added by hand. The noise
# bench runs from a configuration outside signoff/ because the sign-off one selects KLU.
JITTER := build/jitter
JITTER_CELLS := "jarro_bias", "jarro_mirror", "jarro_ladder", "jarro_comparator"

jitter: netlist layout
	@mkdir -p $(JITTER)
	@printf 'include = "signoff/jarro.toml"\n\n[[bench]]\nname = "jitter_noise"\ncommand = "python3 tools/jitter.py measure"\ncell = [%s]\n' '$(JITTER_CELLS)' > $(JITTER)/jitter.toml
	signoff sim $(JITTER)/jitter.toml jitter_noise --corner tt,ss_cold,ff_hot -j 2 --out $(JITTER)/noise
	signoff sim signoff/jarro.toml comparator --corner tt,ss_cold,ff_hot -j 2 --out $(JITTER)/comparator
	$(PYTHON) tools/jitter.py report $(foreach corner,tt ss_cold ff_hot,$(corner)=$(JITTER)/noise/spec/jitter_noise/$(corner),$(JITTER)/comparator/spec/comparator/$(corner)) > $(JITTER)/jitter.txt
	@mv $(JITTER)/jitter.txt doc/jitter.txt
	@echo "wrote doc/jitter.txt"

# Draw the datasheet's curves from the model, line, drift, range-switch and start-up benches
# (needs matplotlib), one simulation at a time
PLOTS := build/plots

datasheet-plots: netlist layout
	@mkdir -p $(PLOTS)
	@printf 'include = "signoff/jarro.toml"\n\n[[bench]]\nname = "startup_wave"\ndeck = "benches/startup_wave.sp"\n' > $(PLOTS)/plots.toml
	signoff sim signoff/jarro.toml model --corner tt,ss_cold,ff_hot -j 1 --out $(PLOTS)/model
	signoff sim signoff/jarro.toml line --corner tt,ss_cold,ff_hot --at range=0,1 -j 1 --out $(PLOTS)/line
	signoff sim signoff/jarro.toml drift --corner tt,ss_cold,ff_hot --at range=0,1 -j 1 --out $(PLOTS)/drift
	signoff sim signoff/jarro.toml range_switch --corner tt -j 1 --out $(PLOTS)/range
	signoff sim $(PLOTS)/plots.toml startup_wave --corner tt -j 1 --out $(PLOTS)/startup
	$(PYTHON) tools/datasheet_plots.py $(PLOTS)/model/spec/model $(PLOTS)/line/spec/line $(PLOTS)/drift/spec/drift \
		$(PLOTS)/range/spec/range_switch/tt $(PLOTS)/startup/spec/startup_wave/tt doc

# Write the characteristics tables of the datasheet from a sign-off run's values. Rows that
# the run has no value of fail, unless NOT_MEASURED names them, and then read "not measured".
RUN ?= build/signoff/jarro
COMMIT ?= $(shell git rev-parse --short HEAD)
NOT_MEASURED ?=

datasheet-table:
	$(PYTHON) tools/datasheet_table.py $(RUN) $(COMMIT) $(foreach row,$(NOT_MEASURED),--not-measured $(row))

clean:
	rm -rf build
