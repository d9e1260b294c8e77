# Sign-off timing of the routed block at one corner (SAR_CORNER), in a session of its own.
define_corners $::env(SAR_CORNER)
read_liberty -corner $::env(SAR_CORNER) $::env(SAR_LIB)
read_db $::env(SAR_RESULTS)/6_final.odb
read_spef $::env(SAR_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
source $::env(SAR_CLOCK_ARRIVAL)
source $::env(SAR_FLOW)/balance.tcl

# Every endpoint constrained
check_setup -verbose -unconstrained_endpoints

# Worst slacks; numbers copied out before the next query
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set step_path [lindex [find_timing_paths -to [get_ports {ctl[*] track eq}] -path_delay max -group_path_count 1] 0]
if {$step_path eq ""} { error "no timed path to ctl, track or eq" }
set step_slack [get_property $step_path slack]
set skew [sar_clk_cmp_skew $::env(SAR_CORNER)]

report_checks -to [get_ports {ctl[*] track eq}] -path_delay max -format full_clock_expanded
report_checks -path_delay max
report_checks -path_delay min
foreach {name value} [list setup_slack $setup hold_slack $hold step_slack $step_slack clk_cmp_skew $skew] {
  puts [format "%s_%s_ns = %.4f" $name $::env(SAR_CORNER) $value]
}
