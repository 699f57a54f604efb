# worst slack and worst paths of each corner, after the stock final report
proc corner_report_section { filename title } {
  set channel [open $filename a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# The stock report gives one worst over all corners, so each corner gets its own section here.
set corner_file $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_file w]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]

  corner_report_section $corner_file "finish $corner report_worst_slack"
  set channel [open $corner_file a]
  puts $channel "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $channel "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  close $channel

  corner_report_section $corner_file "finish $corner report_checks -path_delay min"
  report_checks -scenes $corner -path_delay min -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $corner_file

  corner_report_section $corner_file "finish $corner report_checks -path_delay max"
  report_checks -scenes $corner -path_delay max -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $corner_file
}
