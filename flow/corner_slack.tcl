# Worst slack at each library corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach kind {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $kind]
    puts $report "$corner $kind [sta::format_time $slack 4]"
  }
}
close $report
