# SLACK AT EACH CORNER
# report_worst_slack takes no corner, so the routed design's worst slack is written per corner here
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_slack_ns hold_slack_ns"
foreach corner $::env(CORNERS) {
  puts $report [format "%s %.4f %.4f" $corner [worst_slack -max -scene $corner] [worst_slack -min -scene $corner]]
}
close $report
