# firn-hold

CORNER ?= typical
TEMP ?=
SAMPLES ?= 200
JOBS ?= 2
CONFIG := signoff/firn_hold.toml
LEAVES := sampling_core amplifier bias level_shifter test_network vddl_detector
DRAWN := sampling_core amplifier bias level_shifter test_network vddl_detector
MERGED := amplifier bias vddl_detector
STAGE_LAYOUT = $(DRAWN:%=build/%.gds) $(MERGED:%=build/merged/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlist rtl sequencer-test sim mc pairs testmode crossings check test layout layout-png
.PHONY: model model-records model-temperature datasheet clean

all: netlist rtl

# leaf netlists
netlist: $(LEAVES:%=build/%.spice)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# sequencer for d_cosim and as kit gates
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

rtl: build/sequencer.vvp build/sequencer_gates.spice

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -s sequencer -o $@ rtl/sequencer.sv $(CELL_MODELS)

build/sequencer_gates.json: rtl/sequencer.sv rtl/synth.ys rtl/synth.tcl
	@mkdir -p build
	yosys -q -l build/sequencer_yosys.log -s rtl/synth.ys

build/sequencer_gates.spice: build/sequencer_gates.json rtl/gates_to_spice.py
	python3 rtl/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# sequencer testbench on the RTL and on the synthesised gates
build/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -s sequencer_tb -o $@ tb/sequencer_tb.sv rtl/sequencer.sv $(CELL_MODELS)

build/sequencer_gates_tb.vvp: tb/sequencer_tb.sv build/sequencer_gates.json
	iverilog -g2012 -s sequencer_tb -o $@ tb/sequencer_tb.sv build/sequencer_gates.v $(CELL_MODELS)

sequencer-test: build/sequencer_tb.vvp build/sequencer_gates_tb.vvp
	vvp -n build/sequencer_tb.vvp
	vvp -n build/sequencer_gates_tb.vvp

# one bench at one corner
sim: netlist rtl $(STAGE_LAYOUT)
	@echo "$(CORNER) $(TEMP)" > build/sim_corner
	signoff sim $(CONFIG) sim --corner $(CORNER) $(AT)

# pedestal mismatch record, doc/records/pedestal_mc.csv at typical and pedestal_mc_CORNER.csv
# elsewhere (make mc CORNER=fast SAMPLES=30)
MC_RECORD = doc/records/pedestal_mc$(if $(filter-out typical,$(CORNER)),_$(CORNER)).csv
UNDRAWN = $(filter-out $(DRAWN),$(LEAVES))
STAGE_NETLISTS = $(if $(UNDRAWN),$(DRAWN) extracted and $(UNDRAWN) on their schematics,every analog leaf extracted)

mc: netlist rtl $(STAGE_LAYOUT)
	signoff sim $(CONFIG) pedestal --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/signoff/mc_$(CORNER)
	python3 -m measure.mc_record build/signoff/mc_$(CORNER) $(MC_RECORD) --samples $(SAMPLES) \
	  --corner $(CORNER) --netlists "$(STAGE_NETLISTS)"

# kit pair mismatch for sizing matched devices
pairs:
	python3 benches/pair_mismatch.py --seeds 200 --jobs $(JOBS)

testmode: netlist rtl $(STAGE_LAYOUT)
	signoff sim $(CONFIG) testmode --corner $(CORNER) $(AT)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := fast_hot_low,fast_cold_high,typical_cold,typical_hot,slow_bcs,fast_wcs
CROSSING_BENCHES := stability level_shifter vddl_detector startup sim

crossings: netlist rtl $(STAGE_LAYOUT)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --out build/signoff/crossings $(if $(JOBS),-j $(JOBS))

test:
	python3 -m pytest -q tests

# drawn leaves, each by its own script with the PDK's Magic device generators
build/%.gds: layout/%.tcl layout/helpers/draw.tcl
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The detector's script adds the rhigh implant layers that Magic leaves out.
build/vddl_detector.gds: layout/rhigh_layers.py

# each drawn leaf's DRC, LVS, extraction and row, then the stage on the extracted leaves
layout: netlist rtl $(STAGE_LAYOUT)
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff sim $(CONFIG) sim --corner $(CORNER) $(AT)

# pictures of the built layouts for the docs
layout-png: $(DRAWN:%=build/%.gds)
	for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r doc/layout_png.py || exit 1; done

# drawn leaves with their parallel fingers merged into one device each
# Each group is written as one finger with m, because a summed w and ng raised the drain
# capacitance 2 to 3% through the kit's gate resistance, which grows with ng. With m every
# figure of a test cell matched its per-finger netlist.
MERGE_CONFIG = signoff/$*.toml
MERGE_OPTIONS ?= --multiplier

# Magic extracts each rhigh body as a node of its own, tied only by capacitors, and such
# nodes stopped the detector bench with timestep too small, so they are dropped there.
build/merged/vddl_detector.spice: MERGE_OPTIONS = --multiplier --drop-floating

build/merged/%.spice: build/%.gds build/%.spice layout/merge_fingers.py
	rm -f build/extracted/$*.spice
	signoff extract -D merged= $(MERGE_CONFIG) $*
	@test -s build/extracted/$*.spice || { echo "signoff extract wrote no build/extracted/$*.spice"; exit 1; }
	python3 layout/merge_fingers.py $(MERGE_OPTIONS) build/extracted/$*.spice $@

# The leaf configurations are short and run beside the stage's, two cores each at the
# lowest priority, so that they take the cores that the stage's last long runs leave idle;
# their logs are printed in turn once all have ended.
LEAF_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

check: netlist rtl $(STAGE_LAYOUT) test sequencer-test
	@status=0; mkdir -p build/check; for config in $(LEAF_CONFIGS); do \
	  log=build/check/$$(basename $$config .toml); rm -f $$log.log $$log.status; \
	  { nice -n 19 signoff run -j 2 $$config > $$log.log 2>&1; echo $$? > $$log.status; } & done; \
	echo "== signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; wait; \
	for config in $(LEAF_CONFIGS); do log=build/check/$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $$log.log; \
	  test "$$(cat $$log.status)" = 0 || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

# sequencer bench and stock OpenROAD flow, as signoff runs them
.PHONY: sequencer-bench flow

sequencer-bench:
	python3 -m measure.sequencer

flow:
	flow/run.sh

# Python model at the corner and temperature of the last make sim
model: netlist rtl $(STAGE_LAYOUT)
	@test -s build/sim_corner || { echo "make model: run make sim first"; exit 1; }
	@set -e; read corner temp < build/sim_corner; \
	  signoff sim $(CONFIG) model --corner $$corner $${temp:+--at temp=$$temp} --out build/signoff/model; \
	  python3 -m model.records show build/signoff/model

# model records at the CI corners and over temperature, outside CI
MODEL_TEMPERATURES := -20,0,27,55,85

model-records: netlist rtl $(STAGE_LAYOUT)
	signoff sim $(CONFIG) model --corner typical,slow,slow_hot,fast --out build/signoff/model_records -j $(JOBS)
	python3 -m model.records corners build/signoff/model_records --netlists "$(STAGE_NETLISTS)"

model-temperature: netlist rtl $(STAGE_LAYOUT)
	signoff sim benches/model_records.toml model_blocks --corner typical,slow,fast \
	  --at temp=$(MODEL_TEMPERATURES) --out build/signoff/model_temperature -j $(JOBS)
	python3 -m model.records temperature build/signoff/model_temperature --netlists "$(STAGE_NETLISTS)"

# datasheet from the last signoff run and the records in doc/records
SIGNOFF_RUN ?= build/signoff/firn_hold

datasheet:
	python3 doc/datasheet.py $(SIGNOFF_RUN)

clean:
	rm -rf build
