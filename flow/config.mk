# ============================================================================
# config.mk  OpenROAD flow settings of the sequencer
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQUENCER_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# The SDC's period is written as a number in ns, which the flow would
# otherwise hand to ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.45

# ---------------------------------------------------------------- corners
# The kit's libraries have no 0 C or 70 C views. At -40 C the ss view at
# 1.60 V is slower than the one at 100 C, and the ff view at 1.95 V faster,
# so both slow and fast are taken at -40 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the clock tree's mean arrival, so timing is
# repaired after the tree is built and the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
