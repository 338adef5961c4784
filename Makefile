# fercal build, benches and sign-off

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIG := signoff/fercal.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNERS := typ slow_cold fast_hot
VVP := build/rtl/fercal_seq_cosim.vvp
LOGIC := rtl/fercal_pkg.sv rtl/fercal_mul.sv rtl/fercal_seq.sv rtl/fercal_filter.sv \
	rtl/fercal_lms.sv rtl/fercal_regs.sv rtl/fercal_digital.sv
MODEL ?= model/fercal_model.sv
MODEL_PARAMS ?= tests/cases/fercal_model_typ.params

.PHONY: all deps rtl multiplier stimulus typ corners mc crossings test pytest signoff clean
.PHONY: layout layout-picture extract flow model sndr datasheet

all: rtl

# Python packages that fercal imports, installed when missing
# ngspice lowercases the co-simulation file name, so a path with capitals can't be opened
deps:
	@case "$(CURDIR)" in *[A-Z]*) echo "fercal: $(CURDIR) holds capital letters, which ngspice's co-simulation can't open; use a lower-case path" >&2; exit 1;; esac
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

# sequencer for ngspice, the logic through Yosys, and the logic's testbenches
rtl: $(VVP) build/rtl/synth.log build/rtl/reset.vvp build/rtl/lms.vvp build/rtl/bench.vvp

$(VVP): rtl/fercal_seq.sv rtl/fercal_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/fercal_seq_cosim.sv rtl/fercal_seq.sv

build/rtl/synth.log: $(LOGIC)
	@mkdir -p $(dir $@)
	yosys -q -p "read_slang $(LOGIC); synth -top fercal_digital; tee -q -o $@.part stat"
	@mv $@.part $@

build/rtl/reset.vvp: $(LOGIC) benches/fercal_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC) benches/fercal_reset_tb.sv

build/rtl/lms.vvp: $(LOGIC) benches/fercal_lms_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/fercal_pkg.sv benches/fercal_lms_tb.sv rtl/fercal_mul.sv \
	    rtl/fercal_filter.sv rtl/fercal_lms.sv

# multiply-add trees, generated and committed
multiplier:
	$(PYTHON) rtl/fercal_mul_gen.py rtl/fercal_mul.sv

# the testbench around the real-number model, which the rtl bench of the sign-off rebuilds
build/rtl/bench.vvp: $(LOGIC) $(MODEL) $(MODEL_PARAMS) benches/fercal_digital_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFERCAL_MODEL_PARAMS='"$(MODEL_PARAMS)"' -o $@ $(LOGIC) $(MODEL) \
	    benches/fercal_digital_tb.sv

# generated bench files, committed with their generators
stimulus: benches/convert_stimulus.inc benches/switches.sp

benches/convert_stimulus.inc: fercal/stimulus.py
	$(PYTHON) -m fercal.stimulus convert $@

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

# model parameters fitted at every corner; the typical set is committed for the logic's testbench
MODEL_CONFIG := signoff/model/fercal_model.toml
MODEL_RUN := build/signoff/fercal_model.sim.model/spec/model
model: deps layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner typ,slow_cold,fast_hot -j 2
	{ echo "# Generated by make model (fercal/model_fit.py at the typical corner), do not edit"; \
	  tail -n +2 $(MODEL_RUN)/typ/fercal_model.params; } > tests/cases/fercal_model_typ.params

# the -1 dBFS sine on the model at every corner, each with its own fit and training
sndr: deps layout
	$(SIGNOFF) sim $(CONFIG) sndr --corner typ,slow_cold,fast_hot -j 2

# datasheet from the last `make signoff` (or CI) run of signoff/fercal.toml in this tree
DATASHEET_RUN ?= signoff run signoff/fercal.toml on commit $(shell git rev-parse --short HEAD)
datasheet: deps
	$(PYTHON) -m fercal.datasheet build/signoff/fercal/spec/values.csv $(CONFIG) \
	    "$(DATASHEET_RUN)" doc/datasheet.md

clean:
	rm -rf build
