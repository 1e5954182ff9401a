MADIR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MADIR_ROOT := $(abspath $(MADIR_FLOW)/..)

# DESIGN
export DESIGN_NAME        = madir_logic
export DESIGN_NICKNAME    = madir_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(MADIR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MADIR_FLOW)/madir_logic.sdc

# CORNERS
# Timing repair sees both kit corners in one session, so one run closes setup and hold at both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' pin grid.
export MAKE_TRACKS   = $(MADIR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MADIR_FLOW)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE AND FINISH
# Plain fillers only, without the platform's decap cells.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(MADIR_FLOW)/corner_report.tcl
