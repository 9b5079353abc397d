# Per-corner flow reports
# Write each corner's worst setup and hold paths and its slew, capacitance and fanout violators
# (POST_FINAL_REPORT_TCL: routed, extracted, clocks propagated) to 6_corners.rpt, a section each
# under a "=== CORNER WHAT" line, closed by "=== end", for flow/read_reports.py.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set fh [open $rpt w]
puts $fh "beglo_ctrl: per-corner figures after the final report (flow/corners.tcl)"
close $fh
foreach corner $::env(CORNERS) {
  set fh [open $rpt a]
  puts $fh "=== $corner setup"
  close $fh
  report_checks -path_delay max -scenes $corner -group_path_count 1 >> $rpt
  set fh [open $rpt a]
  puts $fh "=== $corner hold"
  close $fh
  report_checks -path_delay min -scenes $corner -group_path_count 1 >> $rpt
  set fh [open $rpt a]
  puts $fh "=== $corner electrical"
  close $fh
  report_check_types -max_slew -max_capacitance -max_fanout -violators -no_line_splits \
    -scenes $corner >> $rpt
}
set fh [open $rpt a]
puts $fh "=== end"
close $fh
