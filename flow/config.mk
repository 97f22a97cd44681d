# halsh_ctrl on sg13g2_stdcell

export DESIGN_NAME = halsh_ctrl
export DESIGN_NICKNAME = halsh_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/halsh_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Make the core about 64 um wide, because the platform's power grid needs 54 um for its TopMetal1 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# Keep the clock tree's leaves within Liberty's fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
