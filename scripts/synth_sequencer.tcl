# ============================================================================
# synth_sequencer.tcl  Yosys synthesis of the sequencer to sky130_fd_sc_hd
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/sequencer

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/sequencer_syn.v
