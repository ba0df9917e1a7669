NOWSAR_CTL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
NOWSAR_ROOT    := $(abspath $(NOWSAR_CTL_DIR)/../..)

export DESIGN_NAME     = nowsar_ctrl
export DESIGN_NICKNAME = nowsar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NOWSAR_ROOT)/rtl/nowsar_ctrl.sv
export SDC_FILE      = $(NOWSAR_CTL_DIR)/constraint.sdc

# repair at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Map for area, because the slack is whole nanoseconds and fewer cells leak less (477 against 571).
export ABC_AREA = 1

# small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The clock is gated cell by cell in the RTL. Build a tree only for sum_clk and code_clk, the gated
# clocks with more than eight registers, from the smallest buffers and with leaves of at most eight,
# because Liberty's fanout limit binds the clock too.
export CTS_ARGS = -clk_nets "sum_clk code_clk" -buf_list sg13g2_buf_1 -no_insertion_delay \
                  -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 50

# no port buffers: each output drives one analog input inverter
export DONT_BUFFER_PORTS = 1

# Use plain fill cells only, because decap cells break M1.b in this kit.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# tracks and routing adjustment from `signoff help closing`
export MAKE_TRACKS   = $(NOWSAR_CTL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NOWSAR_CTL_DIR)/fastroute.tcl
