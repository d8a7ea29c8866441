# Test-mode controller (tm_ctrl): gate netlist, Icarus benches, ORFS flow.
# Included by the top Makefile (-include mk/*.mk); run from the project root.
#   make logic        build/tm_ctrl/tm_ctrl.spice (Yosys, then synth/spice_writer.py)
#   make logic-test   both Icarus benches on the RTL (benches/logic.sh)
#   make logic-test-gates  both benches on the Yosys gate netlist, with the kit's
#                     Verilog models of the cells (functional, unit delay)
#   make flow         the kit's stock OpenROAD flow into build/flow (benches/flow.sh)
#   make logic-png    doc/tm_ctrl_layout.png from the flow's GDS (after make flow)
PDK_ROOT ?= /opt/pdk
HD_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TT    := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
HD_VLOG  := $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v

.PHONY: logic logic-test logic-test-gates flow logic-png

logic: build/tm_ctrl/tm_ctrl.spice

# One Yosys run writes tm_ctrl.json, tm_ctrl.v and tm_ctrl.stat.
build/tm_ctrl/tm_ctrl.json build/tm_ctrl/tm_ctrl.v &: rtl/tm_ctrl.sv synth/tm_ctrl.tcl
	@mkdir -p build/tm_ctrl
	LIB=$(HD_TT) OUT=build/tm_ctrl yosys -q -l build/tm_ctrl/yosys.log -c synth/tm_ctrl.tcl

build/tm_ctrl/tm_ctrl.spice: build/tm_ctrl/tm_ctrl.json synth/spice_writer.py
	python3 synth/spice_writer.py $< $(HD_SPICE) tm_ctrl $@

logic-test:
	SIGNOFF_DIR= benches/logic.sh

logic-test-gates: build/tm_ctrl/tm_ctrl.v
	@mkdir -p build/logic
	@for tb in tm_ctrl_tb tm_ctrl_reset_tb; do \
	  iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/$$tb.gates.vvp \
	    $(HD_VLOG) build/tm_ctrl/tm_ctrl.v tb/$$tb.sv || exit 1; \
	  vvp -n build/logic/$$tb.gates.vvp > build/logic/$$tb.gates.log || exit 1; \
	  grep -E '^(failures|unknown_outputs) = ' build/logic/$$tb.gates.log || exit 1; \
	done

flow:
	SIGNOFF_DIR= benches/flow.sh

logic-png:
	$(or $(PYTHON_EXE),python3) flow/layout_png.py build/flow/results/sky130hd/tm_ctrl/base/6_final.gds doc/tm_ctrl_layout.png
