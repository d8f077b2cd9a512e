# Worst setup path at the slow corner and worst hold path at the fast one, on the extracted parasitics

set report $::env(REPORTS_DIR)/6_corners.rpt
set divider [string repeat = 74]

set stream [open $report w]
puts $stream "$divider\nsetup slow\n$divider"
close $stream
report_checks -corner slow -path_delay max -format full_clock_expanded -digits 3 >> $report

set stream [open $report a]
puts $stream "\n$divider\nhold fast\n$divider"
close $stream
report_checks -corner fast -path_delay min -format full_clock_expanded -digits 3 >> $report
