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

# counts from the checks check_setup reports, which prints nothing for a clean check
proc check_count {name no_clock unconstrained loops} {
  set errors [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained $loops 0]
  set count 0
  foreach error $errors {
    if {![regexp {There (?:is|are) (\d+) } [lindex $error 0] -> found]} {
      error "unread check_setup line: [lindex $error 0]"
    }
    incr count $found
  }
  puts "$name = $count"
}
check_count unconstrained_endpoints 0 1 0
check_count unclocked_registers 1 0 0
check_count combinational_loops 0 0 1

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -loops
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
