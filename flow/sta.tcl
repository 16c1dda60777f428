read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(KAPMOD_ROOT)/flow/calibration.sdc
set_propagated_clock [all_clocks]

check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# worst slacks come back in seconds
puts "corner $::env(CORNER) setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}] hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
