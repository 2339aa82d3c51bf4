# partrim_logic: the routed block timed at one Liberty corner with its extracted parasitics, 5% derate.
# env: FLOW_RESULTS (ORFS results), FLOW_LIB (Liberty), FLOW_SDC, FLOW_REPORT (report file)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# the SDC's loads: parasitics again
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose]} { error "check_setup: the constraints leave paths out" }
set rpt $::env(FLOW_REPORT)
set fields {-format full_clock_expanded -fields {slew cap fanout} -digits 3 -group_path_count 5}
report_checks -path_delay max {*}$fields > $rpt
report_checks -path_delay min {*}$fields >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose >> $rpt
puts "worst_max_slack_ns = [format %.4f [worst_slack -max]]"
puts "worst_min_slack_ns = [format %.4f [worst_slack -min]]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
check_antennas
