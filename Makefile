# fercal build, benches and sign-off

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIG := signoff/fercal.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNERS := typ slow_cold fast_hot
VVP := build/rtl/fercal_seq_cosim.vvp

.PHONY: all deps rtl stimulus typ corners edges mc crossings test pytest signoff clean
.PHONY: layout layout-picture extract flow model sndr datasheet

all: rtl

# Python packages that fercal imports, installed when missing
# ngspice lowercases the co-simulation file name, so a path with capitals can't be opened
deps:
	@case "$(CURDIR)" in *[A-Z]*) echo "fercal: $(CURDIR) holds capital letters, which ngspice's co-simulation can't open; use a lower-case path" >&2; exit 1;; esac
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

# sequencer for ngspice, built from source
rtl: $(VVP)

$(VVP): rtl/fercal_seq.sv rtl/fercal_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/fercal_seq_cosim.sv rtl/fercal_seq.sv

# generated bench files, committed with their generators
stimulus: benches/convert_stimulus.inc benches/edges_stimulus.inc benches/switches.sp

benches/convert_stimulus.inc: fercal/stimulus.py
	$(PYTHON) -m fercal.stimulus convert $@

benches/edges_stimulus.inc: fercal/stimulus.py
	$(PYTHON) -m fercal.stimulus edges $@

benches/switches.sp: benches/switches_gen.py
	$(PYTHON) benches/switches_gen.py $@

# whole circuit at typical: staircase and sine, raw decisions in the run folder
typ: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner typ
	@echo "raw decisions: build/signoff/fercal.sim.convert/spec/convert/typ/decisions.txt"

# staircase at every corner, comparator mismatch
corners: deps rtl layout
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) convert --corner $$corner || exit 1; \
	done

# inputs near both ends, near zero and beyond full scale at every corner, two corners at a time
edges: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) edges --corner typ,slow_cold,fast_hot -j 2

# comparator and capacitor-set mismatch, 30 fixed-seed samples; capmatch also at fast_hot,
# which its CI row leaves out
mc: deps layout
	$(SIGNOFF) sim $(CONFIG) comp_offset --samples 30
	$(SIGNOFF) sim $(CONFIG) capmatch --corner typ,slow_cold,fast_hot --samples 30

# each block's shortest bench at the crossings of the supply and temperature ranges, once and
# outside CI; a subfolder of signoff/ keeps the configuration out of CONFIGS
CROSSINGS := signoff/crossings/fercal_crossings.toml
CROSSING_BENCHES := switches comp_offset loops bias_start residue
CROSSING_CORNERS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSINGS) | paste -sd, -)
CROSSING_INPUTS := $(CROSSINGS) signoff/fercal.toml signoff/fercal.limits.toml \
	$(wildcard cells/*.spice) benches/fercal_supplies.inc benches/fercal_tb.inc \
	fercal/residue_bench.py fercal/stimulus.py fercal/fit.py fercal/decisions.py

build/crossings/residue.status: $(VVP)

crossings: $(CROSSING_BENCHES:%=build/crossings/%.status)
	$(PYTHON) -m fercal.crossings $(CROSSINGS) build/crossings doc/crossings.md $(CROSSING_BENCHES)

# Make and signoff both stay at two ngspice runs. A failed bench is recorded, not fatal,
# because the document has to show it.
.NOTPARALLEL: crossings
build/crossings/%.status: benches/%.sp $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@{ echo "command: $(SIGNOFF) sim $(CROSSINGS) $* --corner $(CROSSING_CORNERS) -j 2 $(if $(filter comp_offset,$*),--samples 0 )--out build/crossings/$*"; \
	   echo "commit: $$(git rev-parse HEAD)"; \
	   echo "deck: benches/$*.sp $$(git hash-object benches/$*.sp)"; \
	   echo "changed: $$(git status --porcelain -- cells benches signoff fercal | grep -v dev_ | tr '\n' ' ')"; \
	   echo "started: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; } > $@.part
	-$(SIGNOFF) sim $(CROSSINGS) $* --corner $(CROSSING_CORNERS) -j 2 $(if $(filter comp_offset,$*),--samples 0) \
	    --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	    echo "exit: $$?" >> $@.part
	@echo "finished: $$(date -u +%Y-%m-%dT%H:%M:%SZ)" >> $@.part
	@mv $@.part $@

# unit tests, then sign-off of every configuration
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl layout
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# residue stage drawn by Magic from the kit's generators
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/fercal_stage.tcl < /dev/null
	test -s build/layout/fercal_stage.gds

# the layout picture committed in doc/
layout-picture: layout
	klayout -b -r layout/render_png.py -rd gds=build/layout/fercal_stage.gds -rd png=doc/fercal_stage_layout.png

# DRC (KLayout and Magic), netgen LVS, extraction and the extracted stage's bench
extract: layout
	$(SIGNOFF) extract signoff/fercal_stage.toml fercal_stage
	$(SIGNOFF) run signoff/fercal_stage.toml -j 3

# logic through the stock OpenROAD flow, then each Liberty corner alone (build/flow)
flow: deps
	$(PYTHON) -m fercal.flow_bench --work build/flow

# parts not built yet, listed in signoff/pending
model sndr datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2
	@exit 1

clean:
	rm -rf build
