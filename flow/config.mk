# ----------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for the sequencer
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG, see flow/run.sh.
# The flow's lvs target fails as installed, so flow/run.sh stops at finish.

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs every corner that it is given, not only the typical one,
# and hold repair aims at 0.1 ns above zero.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The core is set by the power grid, not by the 520 um2 of cells. The
# platform's TopMetal1 straps need about 54 um of core width.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock nets too, so leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The ports are timed from the clock's source edge, not from the tree's
# mean arrival, so the SDC needs no second reading after the tree and the
# flow's own repair after clock tree synthesis stays on.
export SKIP_CTS_REPAIR_TIMING = 0

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# The platform's list has decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
