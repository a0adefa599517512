# worst slack of each corner for the bench, because the flow's own metrics give only the worst of all
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    # a corner without a timed path reads as infinite
    if { $slack > 1e10 } {
      puts $report "$corner $check none"
    } else {
      puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
    }
  }
}
close $report
