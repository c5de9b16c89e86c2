# Worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach {check side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -corner $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $report "worst $check slack none"
    } else {
      puts $report "worst $check slack [sta::format_time [[lindex $ends 0] slack] 4]"
    }
  }
}
close $report
