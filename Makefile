# Boadex build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all xschem logic probes layout test system signoff clean

all: xschem logic probes layout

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

# loop-probe copies for the stability bench
PROBES := build/probe/probe_csa.spice build/probe/probe_shaper.spice build/probe/probe_amp.spice
probes: $(PROBES)

build/probe/probe_csa.spice: build/xschem/boadex_csa.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_csa --name probe_csa --move XM1=gate

build/probe/probe_shaper.spice: build/xschem/boadex_shaper.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_shaper --name probe_shaper \
	    --move XMI1B=gate1 --move XMI3B=gate3

build/probe/probe_amp.spice: build/xschem/boadex_amp.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_amp --name probe_amp --move XM3=gate --expose n

# draw the winner-take-all core with the kit's generators
layout: build/layout/boadex_wta_core.mag

build/layout/boadex_wta_core.mag: layout/boadex_wta_core.py
	$(PYTHON) layout/boadex_wta_core.py build/layout

# run the unit tests
test: all
	$(PYTHON) -m pytest -q tests

# run the whole macro at typical
system: all
	signoff sim signoff/boadex.toml system --corner tt --out build/system

# sign off every configuration
signoff: all
	signoff run signoff/boadex.toml

clean:
	rm -rf build
