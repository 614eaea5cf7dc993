# Final timing and electrical figures of the routed sequencer
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $::env(CORNERS) {
  puts "figure setup_slack_$corner [worst_slack -corner $corner -max]"
  puts "figure hold_slack_$corner [worst_slack -corner $corner -min]"
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure cap_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
puts "figure antenna_violations [check_antennas]"
