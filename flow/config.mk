# ---------------------------------------------------------------------------
# config.mk -- sequencer design for the OpenROAD flow scripts
# ---------------------------------------------------------------------------

# The flow runs from $(FLOW_HOME), so every path counts from this folder.
CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(CONFIG_DIR)/../rtl/sequencer.sv)
export SDC_FILE           = $(CONFIG_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# Floorplan
# The core is 75 um square, so that the platform's TopMetal straps at their
# 75.6 um pitch fit (pdngen stops on a 53 um core). The cells fill about a
# fifth of it.
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 17.5 17.5 92.5 92.5
export PLACE_DENSITY      = 0.60

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so leaf
# clusters stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
# The platform's tracks are off the cells' pin grid. These follow it, and
# global routing holds back 30 % of each layer, which shortens detailed
# routing.
export MAKE_TRACKS        = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(CONFIG_DIR)/fastroute.tcl

# Decap cells are clean only when placed ahead of detailed routing, so the
# filler step after it gets plain fill cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
