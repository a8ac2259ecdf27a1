# Worst slack of each path group at each corner, after the finish stage's extraction. The flow's own
# metrics give only the worst over all corners.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
set fh [open $filename w]
close $fh

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fh [open $filename a]
    puts $fh "\n=========================================================================="
    puts $fh "finish report_checks -path_delay $delay -scenes $corner"
    puts $fh "--------------------------------------------------------------------------"
    close $fh
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $filename
  }
}
