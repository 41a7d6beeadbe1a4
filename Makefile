# Boadex build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all xschem logic test signoff clean

all: xschem logic

# netlist each leaf cell as a subcircuit
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# synthesise the sequencer and write it as kit cells
logic: build/logic/boadex_seq.spice

build/logic/boadex_seq.json: logic/boadex_seq.sv logic/synth.tcl
	@mkdir -p build/logic
	OUT=build/logic TMPDIR=/tmp yosys -q -c logic/synth.tcl -l build/logic/synth.log

build/logic/boadex_seq.spice: build/logic/boadex_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) $@ --top boadex_seq

# run the unit tests
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
