# ============================================================================
# sequencer.sdc  Timing constraints of the frame sequencer
# ============================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Every output is taken as 50 fF, enough for an analog block's control
# inverter or a pad driver's input and the wire to either.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# ---------------------------------------------------------------- ports
set reset [get_ports rst_n]
set controls {}
foreach port [all_inputs -no_clocks] {
    if {[get_property $port name] ne "rst_n"} { lappend controls $port }
}

# The control inputs are launched by the chip's control logic on the rising
# edge of the same clock, and settle within a fifth of a period. The outputs
# drive the analog blocks' switch inverters and the pad drivers of the ADC
# strobes, which together may take a tenth of a period. The minimum delays
# assume at least one clock-to-output delay of a register in the driving
# logic and no hold demand at the loads.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 200.0 $controls
set_input_delay  {*}$outside -min 0.2   $controls
set_output_delay {*}$outside -max 100.0 [all_outputs]
set_output_delay {*}$outside -min 0.0   [all_outputs]

# rst_n is asserted and released at any time and reaches only the two
# flip-flops of the reset synchroniser, so its recovery check is replaced by
# a bound on the wire and its removal check is dropped.
set_max_delay 20.0 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
