# Centroid logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = centroid
export PLATFORM = sky130hd

# Read the SystemVerilog with slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/centroid.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/centroid.sdc

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die for about 150 cells
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Repair timing once the tree is built
# The flow unsets SDC_FILE before the clock tree, so the hook reads the constraints from its own variable.
export SKIP_CTS_REPAIR_TIMING = 1
export CENTROID_SDC = $(FLOW_DIR)/centroid.sdc
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
