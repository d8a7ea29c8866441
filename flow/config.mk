# ORFS configuration of the test-mode controller (tm_ctrl) on sky130hd.
# Run: make flow (mk/logic.mk), or benches/flow.sh; both call
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<dir under build/>
export DESIGN_NAME = tm_ctrl
export PLATFORM    = sky130hd

# This file's folder; the project root is its parent.
SIKA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SIKA_ROOT     := $(abspath $(SIKA_FLOW_DIR)/..)

# SystemVerilog through yosys-slang (built into Yosys).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SIKA_ROOT)/rtl/tm_ctrl.sv
export SDC_FILE      = $(SIKA_FLOW_DIR)/constraint.sdc

# Timing at the kit's slow and fast corners, which bound the chip's
# 1.71-1.89 V, -40..85 C range (sky130hd sign-off pair: ss 100 C 1.60 V,
# ff -40 C 1.95 V). The platform's tt Liberty stays for synthesis.
SIKA_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SIKA_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SIKA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 65 cells (850 um2, synth/tm_ctrl.tcl): a 40% core leaves room for
# taps, the clock tree, hold buffers and routing.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
# Repair hold with 0.1 ns to spare, so that the routed slack stays positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
