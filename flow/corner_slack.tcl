# Worst setup and hold slack at each corner, on the extracted final design

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}

foreach corner $::env(CORNERS) {
  report_check_types -min_pulse_width -corner $corner -format end -digits 3 \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
