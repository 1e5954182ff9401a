# SLACK AT EACH CORNER
# The flow's own metrics hold only the worst of both corners.
set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $corner_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format end -digits 3 >> $corner_report
  }
}

# CONSTRAINTS AS TIMED
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_timed.sdc]
