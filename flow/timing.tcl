# One library corner on the routed logic: slack with the 5 % derate, electrical rule violators
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# the check's own derate, whatever the written SDC kept
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ps = [worst_slack -max]"
puts "hold_slack_ps = [worst_slack -min]"
puts "setup_violating_endpoints = [sta::endpoint_violation_count max]"
puts "hold_violating_endpoints = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
check_setup -verbose -unconstrained_endpoints -no_clock -loops

report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
