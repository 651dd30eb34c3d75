# Worst setup and hold slack at each corner, in the final report's session (POST_FINAL_REPORT_TCL),
# which holds the routed block, both corners' Liberty, the SDC and the extracted parasitics. The
# flow's own metrics give the worst over the corners only.
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $report [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $report
