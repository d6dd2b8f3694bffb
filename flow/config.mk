# Controller place and route on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hipsi_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/hipsi_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read the RTL with slang, which elaborates SystemVerilog to the standard.
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small core at low density
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# Corner slacks and antenna check after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
