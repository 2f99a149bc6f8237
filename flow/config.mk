# Sequencer flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

# Read the RTL through slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# Map for area, because the 244 ns clock leaves every path slack.
# The flow reads the SDC's period as picoseconds, so give ABC its own.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 244141

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with the port budgets measured on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
