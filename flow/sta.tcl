# ==============================================================================
# sta.tcl  Routed sequencer timed at one Liberty corner
# ==============================================================================

set sdc_corner $::env(STA_CORNER)
set results    $::env(STA_RESULTS)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "corner = $sdc_corner"
puts "worst_setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
