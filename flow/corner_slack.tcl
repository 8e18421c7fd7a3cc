set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]

foreach corner $::env(CORNERS) {
  puts $stream "=========================================================================="
  puts $stream "finish corner $corner"
  puts $stream "--------------------------------------------------------------------------"
  foreach min_max {max min} {
    set slack [sta::worst_slack -corner $corner -$min_max]
    puts $stream [format "worst slack %s %.4f" $min_max $slack]
  }
}

close $stream
