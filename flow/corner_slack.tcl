# Worst slack at each corner
# The bounds of the SDC's set_max_delay hold only the signals that cross between the clocks or
# come from rst_n and lockwin, so their slack is reported apart from the synchronous paths.
proc worst_of {ends bounds} {
  foreach end $ends {
    if {[$end is_path_delay] == $bounds} {
      return [sta::format_time [$end slack] 4]
    }
  }
  return none
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach {check side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -corner $corner -sort_by_slack \
                -group_path_count 100000 -endpoint_path_count 8]
    puts $report "worst $check slack [worst_of $ends 0]"
    if {$check eq "setup"} {
      set crossing [worst_of $ends 1]
    }
  }
  puts $report "worst crossing slack $crossing"
}
close $report
