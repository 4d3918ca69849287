# yelmon test counter on the stock flow

export DESIGN_NAME = yelmon_counter
export DESIGN_NICKNAME = yelmon_counter
export PLATFORM = ihp-sg13g2

COUNTER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Sources and constraints
export VERILOG_FILES = $(abspath $(COUNTER_FLOW_DIR)/../../logic/yelmon_counter.sv)
export SDC_FILE = $(COUNTER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, for a shorter route
export MAKE_TRACKS = $(COUNTER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
