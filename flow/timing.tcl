set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set corner $::env(CORNER)
if { ![dict exists $libraries $corner] } {
  error "no liberty for corner $corner"
}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc [file dirname [info script]]/weldo_seq.sdc
set_propagated_clock [all_clocks]

# set here as well, so that the verdict does not rest on the constraints file
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# parasitics from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set report [open $::env(REPORT) w]
puts $report "corner = $corner"
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $report
