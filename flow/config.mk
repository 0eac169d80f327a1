PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/encoder.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The kit's full-adder cells take 1.2 to 1.4 ns each at the slow cold corner,
# so the count of the fine bits is left to gates.
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
