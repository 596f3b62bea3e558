# Slack by corner after routing

set report [open $::env(REPORTS_DIR)/flow_slack.rpt w]
puts $report "# worst slack by corner and check, ns, routed, extracted parasitics"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
