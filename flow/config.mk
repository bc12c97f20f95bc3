# LECTRO control logic through ORFS on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lectro_ctrl
export PLATFORM = sky130hd

# Yosys's own reader takes the range flops' set and clear as a $dffsr (sky130_fd_sc_hd__dfbbp_1).
# read_slang refuses them ("multiple asynchronous loads unsupported"), so SYNTH_HDL_FRONTEND
# stays unset.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lectro_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/lectro_ctrl.sdc

# corners
# The SDC's port delays count from the pins, not from the clock tree, so it is read once and
# the flow's own repair after CTS is kept (SKIP_CTS_REPAIR_TIMING stays 0).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# 141 cells after synthesis fill a third of the core, and 74 pins need the edge.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# Two threads, because the flow shares CI with long simulations.
export NUM_CORES = 2
