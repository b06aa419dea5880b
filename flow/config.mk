export DESIGN_NAME     = rh_cal
export DESIGN_NICKNAME = rh_cal
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_DIR)../rtl/rh_cal.sv
export SDC_FILE           = $(FLOW_DIR)rh_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 125000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Repair after the tree is built, with the output budgets re-read against the mean register arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export RH_CAL_SDC             = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_reports.tcl

export OR_SEED = 1
