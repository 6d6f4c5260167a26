# Stage logic on ihp-sg13g2

export DESIGN_NAME = ingaro_logic
export DESIGN_NICKNAME = ingaro_logic
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(wildcard $(FLOW_DIR)../rtl/*.sv)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# time both library corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree, so keep the leaf clusters at 8 and give
# the root a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break detailed routing on this platform, so fill with filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cell grid, so route on the pitches of the cells.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# worst slack of each library corner on the extracted final layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
