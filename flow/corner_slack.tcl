# worst slack of each corner, in ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    puts $report [format "%s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $report
