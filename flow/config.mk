# Band search on sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export FLOW_DIR := $(PROJECT_ROOT)/flow
export WORK_HOME := $(PROJECT_ROOT)/build/flow

export DESIGN_NAME = band_search
export PLATFORM = sky130hd

# Design files
BAND_SEARCH_RTL ?= $(PROJECT_ROOT)/rtl/band_search.sv
export VERILOG_FILES = $(BAND_SEARCH_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/band_search.sdc

# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the path is passed again under a name of its own
export BAND_SEARCH_SDC = $(SDC_FILE)

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair timing only once the SDC has been read again with the tree built,
# because the port delays must count from the propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Run
export NUM_CORES = 2
export OR_SEED = 7
