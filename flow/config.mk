# Boadex sequencer flow

export DESIGN_NAME = boadex_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../logic/boadex_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# time both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# fix the floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Build a tree on the gated count clock only. The ungated clock toggles
# through power-down, and every buffer on it adds to the powered-down current.
export CTS_ARGS = -clk_nets gate.gated_clk -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -sink_clustering_enable -repair_clock_nets

export SKIP_LAST_GASP = 1
