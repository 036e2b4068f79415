# ==============================================================================
# corner_slack.tcl -- worst slack of the routed sequencer at one corner
# ==============================================================================
# Environment: LIBERTY, ODB, SPEF, SDC.
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Every setup, hold, recovery and removal check counts.
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "setup_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "hold_ns = %.4f" [expr {$hold * 1e9}]]
