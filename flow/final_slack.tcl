# Worst path of every group at each corner, after the final report's extraction. Each
# corner is timed in an openroad session of its own, because with both corners loaded
# clk_core's latency up to its divider flop takes the other corner's delays.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  set ::env(SLACK_CORNER) $corner
  exec $::env(OPENROAD_EXE) -exit -no_init -no_splash -threads 1 \
    [file join [file dirname [info script]] corner_slack.tcl] >@ stdout 2>@ stderr
}
