# Figures of the routed ctrl (flow/run.sh): worst slack at each Liberty corner apart, routing and antenna
# violations. Reads the flow's 6_final.odb and 6_final.spef, the source SDC (with its 5% derate) and the
# corners' Liberty files; environment: RESULTS_DIR, REPORTS_DIR, SDC_FILE, SLOW_LIB_FILES, FAST_LIB_FILES.
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst of setup and hold (recovery and removal of the clears among them), one corner at a time
foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts [format "setup_%s_ns = %.4f" $corner $setup]
  puts [format "hold_%s_ns = %.4f" $corner $hold]
  puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -corner slow
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -corner fast

# violations left by the detailed router (its report: one "violation type" line each) and antennas
set drc 0
set f [open $::env(REPORTS_DIR)/5_route_drc.rpt]
foreach line [split [read $f] "\n"] {
  if {[string match "*violation type*" $line]} { incr drc }
}
close $f
set ant [check_antennas]
puts "drc_violations = $drc"
puts "antenna_violations = $ant"
puts "route_violations = [expr {$drc + $ant}]"
