define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

if { ![design_is_routed] } {
  error "6_final.odb has unrouted nets"
}

# worst paths
set report $::env(REPORTS_DIR)/7_timing.rpt
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap} >> $report
}

# figures
foreach corner $::env(CORNERS) {
  puts "slack_ns $corner setup [worst_slack -corner $corner -max]"
  puts "slack_ns $corner hold [worst_slack -corner $corner -min]"
}
puts "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/7_antennas.log]"
