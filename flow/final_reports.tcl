# WORST SLACK AT EACH CORNER
set corners $::env(REPORTS_DIR)/6_corners.rpt
set file [open $corners w]
foreach corner $::env(CORNERS) {
  puts $file "Corner: $corner"
  puts $file [format "worst slack max %.3f" [worst_slack -max -corner $corner]]
  puts $file [format "worst slack min %.3f" [worst_slack -min -corner $corner]]
}
close $file

# CLOCK TO TRK AND TRK_R
# The gates open on clk's fall (the hold edge): the routed clk-to-port paths at the slow corner.
set outputs $::env(REPORTS_DIR)/6_clock_outputs.rpt
close [open $outputs w]
foreach port {trk trk_r} {
  report_checks -unconstrained -corner slow -path_delay max -fall_from [get_ports clk] \
    -to [get_ports $port] -format full_clock_expanded -digits 3 >> $outputs
}
