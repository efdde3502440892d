# Worst paths at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_fujin_corners.rpt]
file delete $corner_report

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 1 -digits 4 >> $corner_report
  report_checks -scenes $corner -path_delay min -group_path_count 1 -digits 4 >> $corner_report
}
