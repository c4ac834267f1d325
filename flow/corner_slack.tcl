# worst setup and hold paths at each corner, one section each, after the final report
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "=========================================================================="
    puts $channel "$corner $check report_checks -path_delay $delay"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -digits 4 -format full_clock_expanded >> $report
  }
}
