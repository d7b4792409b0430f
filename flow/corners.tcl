# worst setup and hold slack of each corner, in ns
# The timer holds a latch's data to its opening edge and reports zero once the
# latch borrows. A latch is judged at its closing edge instead, by adding the
# borrow it has left to the reported slack.

proc borrow_left { corner pin } {
  sta::redirect_string_begin
  report_checks -path_delay max -scenes $corner -to [get_pins $pin]
  set text [sta::redirect_string_end]
  if {
    ![regexp {max time borrow\s+(-?[0-9.]+)} $text -> limit]
    || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> borrowed]
  } {
    error "no time borrowing figures for $pin at $corner"
  }
  return [expr { $limit - $borrowed }]
}

proc worst_slack_at { corner min_max } {
  # read every path end before reporting again, which frees them
  set ends {}
  foreach path_end [find_timing_paths -path_delay $min_max -scenes $corner \
                      -group_path_count 10000 -endpoint_path_count 1] {
    lappend ends [list [sta::time_sta_ui [$path_end slack]] [$path_end is_latch_check] \
                    [get_full_name [$path_end pin]]]
  }
  if { $ends == {} } {
    error "no timed $min_max paths at $corner"
  }

  set worst ""
  foreach end $ends {
    lassign $end slack latch pin
    if { $min_max == "max" && $latch } {
      set slack [expr { $slack + [borrow_left $corner $pin] }]
    }
    if { $worst == "" || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack_at $corner max]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack_at $corner min]]
}
close $report
