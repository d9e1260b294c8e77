# Power of the routed block at typical with the activity of the logic bench's conversions.
define_corners typ
read_liberty -corner typ $::env(SAR_LIB)
read_db $::env(SAR_RESULTS)/6_final.odb
read_spef $::env(SAR_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_vcd -scope tb_sar_logic/dut $::env(SAR_VCD)
report_activity_annotation
report_power
# design_power: internal, switching, leakage, total (W), then the same by group
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_power_uw = %.2f" [expr {$total * 1e6}]]
