# ============================================================================
# sta.tcl -- derated timing of the routed decimator at one corner
# ============================================================================
# Run by run_flow.sh with LIBERTY, ODB, SDC and SPEF set in the environment.
foreach name {LIBERTY ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts stderr "sta.tcl: $name is not set or its file is missing"
    exit 1
  }
}

# ---------------------------------------------------------------- design
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
read_spef    $::env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
