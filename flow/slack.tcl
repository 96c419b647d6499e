# ============================================================================
# slack.tcl  Routed sequencer timed at one corner
# ============================================================================

set results $::env(FLOW_RESULTS)

foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_verilog $results/6_final.v
link_design sequencer
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# ---------------------------------------------------------------- checks
# An unconstrained endpoint would drop out of the worst slack unseen.
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
    -loops -generated_clocks

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# ---------------------------------------------------------------- figures
puts "setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
