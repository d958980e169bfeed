# one corner of the routed design, appended to the slack report of final_slack.tcl
set corner $::env(SLACK_CORNER)
define_corners $corner
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty -corner $corner $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
foreach delay {max min} {
  set out [open $report a]
  puts $out "== corner $corner $delay"
  close $out
  report_checks -path_delay $delay -group_path_count 1 -format full_clock_expanded >> $report
}
