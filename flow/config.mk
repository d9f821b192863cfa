# Sequencer through the stock flow, platform ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# Core corners sit on the 0.48 x 0.42 track grid so that every pin lands on a track.
export DIE_AREA  = 0 0 115.2 113.4
export CORE_AREA = 19.2 18.9 96.0 94.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
