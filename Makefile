# firn-hold

CORNER ?= typical
TEMP ?=
SAMPLES ?= 200
JOBS ?= 2
CONFIG := signoff/firn_hold.toml
LEAVES := sampling_core amplifier bias level_shifter test_network
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlist rtl sequencer-test sim mc pairs testmode check test layout model datasheet clean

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
sim: netlist rtl
	signoff sim $(CONFIG) sim --corner $(CORNER) $(AT)

mc: netlist rtl
	signoff sim $(CONFIG) pedestal --corner typical --samples $(SAMPLES) -j $(JOBS)

# kit pair mismatch for sizing matched devices
pairs:
	python3 benches/pair_mismatch.py --seeds 200 --jobs $(JOBS)

testmode: netlist rtl
	signoff sim $(CONFIG) testmode --corner $(CORNER) $(AT)

test:
	python3 -m pytest -q tests

check: netlist rtl test sequencer-test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
