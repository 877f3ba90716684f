# PALCAP worst slack at each corner

# Write the routed block's worst slacks, one block per corner
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $report [format "%s %.4f" $check $slack]
  }
}
close $report
