# Slack of pw_corr by corner
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "== $corner $check"
    close $f
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
  }
}
# DOUT's paths (DR7)
set rpt $::env(REPORTS_DIR)/6_dout_paths.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  report_checks -from [get_ports d] -path_delay min_max -scenes $corner \
    -format full_clock_expanded -digits 3 >> $rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(REPORTS_DIR)/6_electrical.rpt
