# Stock OpenROAD flow on alcub_cal, ihp-sg13g2
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = alcub_cal
export DESIGN_NICKNAME = alcub_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/../rtl/alcub_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/alcub_cal_fast.sdc

# repair at both Liberty corners of the platform
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's power ring needs a core of about 100 um, far more than the logic.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Liberty limits fanout to 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so they are made on the cells' pitches.
export MAKE_TRACKS = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill
export USE_FILL = 1

export NUM_CORES = 2
export OR_SEED = 7

# worst paths at each corner, for alcub/flow_report.py
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/corner_slack.tcl
