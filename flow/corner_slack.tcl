# Worst slack per corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

# Write setup and hold for each corner
# report_worst_slack takes no -corner in this OpenROAD, so the worst path of
# each corner is found and its slack written in the same form.
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach delay {max min} {
    set worst ""
    foreach path [find_timing_paths -corner $corner -path_delay $delay \
                    -group_path_count 1 -sort_by_slack] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      close $report
      error "no $delay path at the $corner corner"
    }
    puts $report [format "worst slack %s %.3f" $delay $worst]
  }
}

close $report
