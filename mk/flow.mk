# ============================================================================
# flow.mk  Sequencer through the stock OpenROAD flow
# ============================================================================

FLOW_WORK   := build/flow
FLOW_GDS    := $(FLOW_WORK)/results/sky130hd/sequencer/base/6_final.gds
FLOW_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: flow flow-plot
flow:
	bash flow/run.sh $(FLOW_WORK)

# picture of the routed sequencer from the last `make flow`
flow-plot:
	$(FLOW_PYTHON) layout/plot.py $(FLOW_GDS) doc/plots/sequencer_layout.png 640
