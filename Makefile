# Boadex build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all xschem logic routed probes layout test system signoff crossings cross-logs pictures plots \
    plot-pulse plot-held plot-enc plot-wakeup plot-misid area clean

all: xschem logic routed probes layout

# netlist each leaf cell as a subcircuit
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# synthesise the sequencer and the held-channel latch and write them as kit cells
LOGIC_TOPS := boadex_seq boadex_held
logic: $(patsubst %,build/logic/%.spice,$(LOGIC_TOPS))

.SECONDARY: $(patsubst %,build/logic/%.json,$(LOGIC_TOPS))

build/logic/%.json: logic/%.sv logic/synth.tcl
	@mkdir -p build/logic
	TOP=$* OUT=build/logic TMPDIR=/tmp yosys -q -c logic/synth.tcl -l build/logic/$*.synth.log

build/logic/%.spice: build/logic/%.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) $@ --top $*

# route the sequencer with the stock OpenROAD flow and write it with its wire loads
ROUTED := build/flow/results/sky130hd/boadex_seq/base
TT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := clk,en,rst_csa,rst_amp,unmask,ready
routed: build/logic/boadex_seq_routed.spice

$(ROUTED)/6_final.spef: logic/boadex_seq.sv flow/config.mk flow/constraint.sdc scripts/flow.sh
	@mkdir -p build
	bash scripts/flow.sh > build/flow.log 2>&1 || { tail -n 40 build/flow.log; exit 1; }
	@tail -n 1 build/flow.log
	@test -s $(ROUTED)/6_final.v && test -s $@

build/logic/boadex_seq_routed.json: $(ROUTED)/6_final.spef
	@mkdir -p build/logic
	yosys -q -p "read_liberty -lib $(TT_LIBERTY); read_verilog $(ROUTED)/6_final.v; \
	    hierarchy -check -top boadex_seq; write_json $@"

build/logic/boadex_seq_routed.spice: build/logic/boadex_seq_routed.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) $@ --top boadex_seq \
	    --spef $(ROUTED)/6_final.spef --ports $(SEQ_PORTS)

# loop-probe copies for the stability bench
PROBES := build/probe/probe_csa.spice build/probe/probe_shaper.spice build/probe/probe_amp.spice \
    build/probe/analog_top.inc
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

# bias buffers, level shifter and hold reference, probed inside the analog top
build/probe/probe_bias.spice: build/xschem/boadex_bias.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_bias --name probe_bias \
	    --move XMBLI2=vbl_gate --move XMVSI2=vref_s_gate --move XMPF2=vgmf_gate

build/probe/probe_pdh.spice: build/xschem/boadex_pdh.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_pdh --name probe_pdh \
	    --move XMR2=ref_gate --expose vbuf

# the dummy's amplifier is probed through the channel amplifier's probe copy
ANALOG_PROBES := build/probe/probe_bias.spice build/probe/probe_amp.spice build/probe/probe_pdh.spice

build/probe/probe_analog.spice: spice/boadex_analog.spice $(ANALOG_PROBES) scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --cell boadex_analog --name probe_analog \
	    --swap xbias=build/probe/probe_bias.spice --swap xdummy=build/probe/probe_amp.spice \
	    --swap xpdh=build/probe/probe_pdh.spice --expose vbl --expose vref_s --expose vgmf

build/probe/analog_top.inc: benches/analog_top.inc build/probe/probe_analog.spice scripts/probe_cell.py
	@mkdir -p build/probe
	$(PYTHON) scripts/probe_cell.py $< $@ --swap xdut=build/probe/probe_analog.spice

# draw the winner-take-all core with the kit's generators
layout: build/layout/boadex_wta_core.mag

build/layout/boadex_wta_core.mag: layout/boadex_wta_core.py
	$(PYTHON) layout/boadex_wta_core.py build/layout

# run the unit tests
test: all
	$(PYTHON) -m pytest -q tests

# run the whole macro at typical
system: all
	@echo "system: whole-macro testbench at tt, about 12 minutes on one core"
	@signoff sim signoff/boadex.toml system --corner tt --out build/system; status=$$?; \
	awk -F' = ' '/^(winner|held_code|peak_out_mv|hold_rise_mv)_event[0-9]+ = / { \
	    name = $$1; event = name; sub(/.*_event/, "", event); sub(/_event[0-9]+$$/, "", name); \
	    value[event, name] = $$2; if (event + 1 > count) count = event + 1 } \
	    END { for (e = 0; e < count; e++) printf "event %d: winner %s, held %s, peak_out %s mV, hold rise %s mV\n", \
	    e, value[e, "winner"], value[e, "held_code"], value[e, "peak_out_mv"], value[e, "hold_rise_mv"] }' \
	    build/system/spec/system/tt/run.log; exit $$status

# sign off every configuration
signoff: all
	signoff run signoff/boadex.toml

clean:
	rm -rf build

# run each block's shortest bench at the crossing corners, outside CI
# (make -j 4 crossings CROSS_JOBS=2 keeps eight ngspice runs going)
CROSS_CORNERS := ss_hot ff_cold ff_hot_low ss_rc_low ff_rc_high ss_in_high ff_in_low
CROSS_BENCHES := peaking stability hold switch idle threshold bias supply
CROSS_JOBS ?= 1
CROSS_LOGS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) cross-logs
	$(PYTHON) scripts/crossings_table.py build/crossings/*@*.log --out doc/crossings.rst \
	    --run "make crossings on revision $$(git rev-parse --short HEAD)"

cross-logs: $(CROSS_LOGS)

$(CROSS_LOGS): build/crossings/%.log:
	@mkdir -p build/crossings
	@echo "crossings: $*"
	signoff sim crossings/boadex_crossings.toml $(firstword $(subst @, ,$*)) \
	    --corner $(lastword $(subst @, ,$*)) -j $(CROSS_JOBS) --out build/crossings/$* > $@ 2>&1 || true

# draw the layout picture for the documents
pictures: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/boadex_wta_core.mag doc/img/wta_core_layout.png --width 1400

# draw the datasheet's plots from fresh runs, outside CI
# (one testbench at a time, PLOT_JOBS corners at once; -k draws what it can)
PLOT_JOBS ?= 2
PLOT_CONFIG := plots/boadex_plots.toml
PLOT_CORNERS := tt,slow,fast
PLOTTER := $(PYTHON) scripts/datasheet_plots.py

plots: all
	$(MAKE) -k plot-pulse plot-held plot-enc plot-wakeup plot-misid

plot-pulse:
	@mkdir -p build/plots
	rm -f build/plots/pulse_*.dat
	signoff sim $(PLOT_CONFIG) pulse --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out build/plots/pulse
	$(PLOTTER) pulse build/plots --out doc/img/pulse.png

plot-held:
	signoff sim signoff/boadex.toml linearity --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out build/plots/linearity
	$(PLOTTER) held $(foreach corner,tt slow fast,build/plots/linearity/spec/linearity/$(corner)/run.log) \
	    --out doc/img/held_peak.png

plot-enc:
	signoff sim signoff/boadex.toml noise --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out build/plots/noise
	$(PLOTTER) enc build/plots/noise/spec/values.csv --out doc/img/enc.png

plot-wakeup:
	@mkdir -p build/plots
	rm -f build/plots/wakeup.dat
	signoff sim $(PLOT_CONFIG) wakeup --corner tt --out build/plots/wakeup
	$(PLOTTER) wakeup build/plots/wakeup.dat --out doc/img/wakeup.png

# model_agreement is judged at tt alone in sign-off, but signoff sim judges it at every corner
plot-misid:
	signoff sim signoff/boadex.toml model --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out build/plots/model || \
	    echo "plot-misid: a row of the model missed at some corner, see build/plots/model/spec/table.md"
	$(PLOTTER) misid $(foreach corner,tt slow fast,build/plots/model/spec/model/$(corner)/command.log) \
	    --out doc/img/misid.png

# estimate the area block by block from the build's netlists
area: all
	$(PYTHON) scripts/area_estimate.py --levels spice/*.spice \
	    --cells build/xschem/*.spice build/logic/boadex_seq.spice build/logic/boadex_held.spice \
	    --lef $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	    --layout boadex_wta_core=build/layout/boadex_wta_core.mag
