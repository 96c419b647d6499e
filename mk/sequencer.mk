# ============================================================================
# sequencer.mk  Sequencer gate netlist, SPICE subcircuit and Icarus image
# ============================================================================

SEQUENCER_DIR     := build/sequencer
SEQUENCER_GATES   := $(SEQUENCER_DIR)/sequencer_syn.v
SEQUENCER_SPICE   := $(SEQUENCER_DIR)/sequencer.spice
SEQUENCER_VVP     := $(SEQUENCER_DIR)/sequencer.vvp
SEQUENCER_SOURCES := rtl/sequencer.sv scripts/synth_sequencer.tcl
SEQUENCER_PDK     ?= $(or $(PDK_ROOT),/opt/pdk)

.PHONY: sequencer
sequencer: $(SEQUENCER_SPICE) $(SEQUENCER_VVP)

$(SEQUENCER_GATES): $(SEQUENCER_SOURCES)
	@mkdir -p $(SEQUENCER_DIR)
	PDK_ROOT=$(SEQUENCER_PDK) TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_GATES) scripts/netlist_spice.py
	PDK_ROOT=$(SEQUENCER_PDK) python3 scripts/netlist_spice.py $< $@

# image that the channel benches co-simulate through d_cosim
$(SEQUENCER_VVP): rtl/sequencer.sv bench/lib/sequencer_drive.sv
	@mkdir -p $(SEQUENCER_DIR)
	iverilog -g2012 -s sequencer_drive -o $@ $^
