# Sequencer flow settings

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SEQUENCER_FLOW := $(SEQUENCER_ROOT)/flow

# Design and constraints
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc

# Time both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Own power grid
export PDN_TCL = $(SEQUENCER_FLOW)/pdn.tcl

# Tracks on the cells' grid
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Clock tree
# The kit's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Netlist for the transistor benches
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_netlist.tcl

# Repeatable runs
export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
