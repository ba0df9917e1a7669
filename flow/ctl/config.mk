# nowsar_ctrl on ihp-sg13g2 through the stock OpenROAD-flow-scripts flow. Run by tools/ctl_flow.sh
# (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/ctl_flow).
# Settings for this kit from signoff's notes on closing (`signoff help closing`).
NOWSAR_CTL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
NOWSAR_ROOT    := $(abspath $(NOWSAR_CTL_DIR)/../..)

export DESIGN_NAME     = nowsar_ctrl
export DESIGN_NICKNAME = nowsar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NOWSAR_ROOT)/rtl/nowsar_ctrl.sv
export SDC_FILE      = $(NOWSAR_CTL_DIR)/constraint.sdc

# The flow repairs at both Liberty corners, not one: slow 1.08 V 125 C and fast 1.32 V -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The period (153.8 ns) leaves slack of whole nanoseconds: map for area, which also lowers leakage
# (synthesis gave 571 cells for speed, 477 for area).
export ABC_AREA = 1

# 72 flip-flops and about 400 gates: a small core, loosely placed.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of at most 8, and buffers every
# 50 um so that the root does not drive all the leaf buffers itself (at 100 um it drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Decap cells break M1.b in this kit: plain fill cells only.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Tracks on the cells' grid and a global-routing adjustment of 0.3 (routing in a third of the time).
export MAKE_TRACKS   = $(NOWSAR_CTL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NOWSAR_CTL_DIR)/fastroute.tcl
