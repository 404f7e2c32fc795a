# CORNER REPORTS
# The stock final report gives the worst path over both corners, so each corner is
# reported again here, in the same session on the extracted routed design.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set report_file [open $corner_report w]
close $report_file

foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    report_checks -path_delay $path_delay -scenes $corner -group_path_count 3 \
      -format full -digits 4 >> $corner_report
  }
}
