# firn-hold

CORNER ?= typical
TEMP ?=
SAMPLES ?= 200
CONFIG := signoff/firn_hold.toml
LEAVES := sampling_core amplifier bias level_shifter test_network
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all netlist rtl sim mc testmode check test layout model datasheet clean

all: netlist rtl

# leaf netlists
netlist: $(LEAVES:%=build/%.spice)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# sequencer for d_cosim and as kit gates
rtl: build/sequencer.vvp build/sequencer_gates.spice

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $< $(STDCELL)/verilog/sg13g2_stdcell.v

build/sequencer_gates.spice: rtl/sequencer.sv rtl/synth.ys rtl/gates_to_spice.py
	@mkdir -p build
	yosys -q -s rtl/synth.ys
	python3 rtl/gates_to_spice.py build/sequencer_gates.v $(STDCELL)/spice/sg13g2_stdcell.spice $@

# one bench at one corner
sim: netlist rtl
	signoff sim $(CONFIG) sim --corner $(CORNER) $(AT)

mc: netlist rtl
	signoff sim $(CONFIG) pedestal --corner typical --samples $(SAMPLES)

testmode: netlist rtl
	signoff sim $(CONFIG) testmode --corner $(CORNER) $(AT)

test:
	python3 -m pytest -q tests

check: netlist rtl test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
