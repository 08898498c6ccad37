# each corner's slack and d's paths, in the final report
set report $::env(REPORTS_DIR)/6_finish.rpt

proc finish_section { report title } {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file "finish $title"
  puts $file "--------------------------------------------------------------------------"
  close $file
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    finish_section $report "report_checks -path_delay $delay -corner $corner"
    report_checks -path_delay $delay -corner $corner -digits 3 >> $report
    finish_section $report "report_checks -path_delay $delay -from d -corner $corner"
    report_checks -path_delay $delay -from [get_ports {d[*]}] -corner $corner -digits 3 >> $report
  }
}
