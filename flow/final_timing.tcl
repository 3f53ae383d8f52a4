# ------------------------------------------------------------------------------
# final_timing.tcl  routed trim logic timed at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_RESULTS)/6_final.odb
read_spef    $::env(TIMING_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# Slack
set setup [worst_slack -max]
set hold  [worst_slack -min]

# Report
set report [open $::env(TIMING_OUT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
