# Cuylo logic on sky130hd

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = cuylo_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/,$(shell cat $(FLOW_ROOT)/rtl/files.f))
export SDC_FILE      = $(FLOW_ROOT)/flow/cuylo_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Time the slow and fast corners together, and synthesise on the typical Liberty
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair timing after the tree with propagated clocks, from the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# The flow unsets SDC_FILE before this step, so the path goes under a name of its own
export CUYLO_SDC = $(SDC_FILE)
