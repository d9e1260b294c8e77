# After the tree: the SDC with clk_cmp's generated clock, unbuffered step outputs, clk_cmp balanced,
# then the stock timing repair.
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
source $::env(SAR_CLOCK_ARRIVAL)

# Step outputs: the port buffers go (0.13 ns of the 0.5 ns clock-to-output at slow)
set port_bufs {}
foreach port [get_ports {ctl[*] track eq}] {
  foreach it [[[sta::sta_to_db_port $port] getNet] getITerms] {
    set inst [$it getInst]
    if {[$it isOutputSignal] && [string match sg13g2_buf_* [[$inst getMaster] getName]]} {
      lappend port_bufs [$inst getName]
    }
  }
}
# remove_buffers takes names as separate words; one list word matches nothing and it then
# removes every buffer of the design
if {[llength $port_bufs] == 0} { error "no port buffers found before ctl, track and eq" }
remove_buffers {*}$port_bufs
estimate_parasitics -placement

source $::env(SAR_FLOW)/balance.tcl
sar_balance_clk_cmp slow

repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
puts "clk_cmp skew after repair, slow: [format %.4f [sar_clk_cmp_skew slow driver]] ns"
