# ============================================================================
# logic.mk  Icarus testbench and reset tests of the sequencer
# ============================================================================

LOGIC_DIR   ?= build/logic
LOGIC_CELLS := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_FLAGS := -g2012 -Wall
MODEL_SEED  := 1

# The reset test runs on the RTL and on the synthesised netlist with the
# kit's cell models. The netlist comes from `make sequencer` and is not
# rebuilt here, so a missing one stops the run.
.PHONY: logic
logic:
	@mkdir -p $(LOGIC_DIR)
	iverilog $(LOGIC_FLAGS) -s sequencer_tb -o $(LOGIC_DIR)/sequencer_tb.vvp \
	  rtl/sequencer.sv model/bilclamp_channel.sv bench/logic/sequencer_tb.sv
	vvp -n $(LOGIC_DIR)/sequencer_tb.vvp +model_seed=$(MODEL_SEED)
	iverilog $(LOGIC_FLAGS) -s reset_tb -o $(LOGIC_DIR)/reset_rtl.vvp \
	  rtl/sequencer.sv bench/logic/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_rtl.vvp
	iverilog $(LOGIC_FLAGS) -Wno-timescale -DGATE_NETLIST -DFUNCTIONAL -DUNIT_DELAY=#1 \
	  -s reset_tb -o $(LOGIC_DIR)/reset_gates.vvp \
	  $(LOGIC_CELLS)/primitives.v $(LOGIC_CELLS)/sky130_fd_sc_hd.v \
	  build/sequencer/sequencer_syn.v bench/logic/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_gates.vvp
