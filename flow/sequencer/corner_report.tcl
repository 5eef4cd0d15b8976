# Worst slack of each path group at each corner
# report_worst_slack takes no corner, so report_checks lists them instead.

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set channel [open $corner_report a]
    puts $channel "corner $corner $side"
    close $channel
    report_checks -path_delay $side -corner $corner -format slack_only -digits 3 >> $corner_report
  }
}
