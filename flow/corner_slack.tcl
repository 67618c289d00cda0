# Worst setup, hold and pulse width slack at each corner, on the extracted final design

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"

  # OpenSTA gives the worst pulse width check only as a report
  set width_file $::env(REPORTS_DIR)/6_corner_width_$corner.rpt
  report_check_types -min_pulse_width -corner $corner -format end -digits 3 > $width_file
  set stream [open $width_file]
  set width_text [read $stream]
  close $stream
  if { [regexp -line {^\S+ \((?:high|low)\)\s+\S+\s+\S+\s+(-?[0-9.]+)} $width_text -> width] } {
    puts $report "$corner width $width"
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}

# SDF of the slow corner for the gate-level testbenches
write_sdf -corner slow -no_timestamp -no_version $::env(RESULTS_DIR)/6_final_slow.sdf
