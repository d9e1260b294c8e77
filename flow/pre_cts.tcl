# Before the tree: clk_cmp's port buffer becomes a plain sink of the tree.
# The stock tree builder skips a clock net that drives a buffer of source TIMING (CTS-0105), as
# buffer_ports leaves the one before clk_cmp; marked as netlist, it is an ordinary sink.
set port_net [[[ord::get_db_block] findBTerm clk_cmp] getNet]
foreach it [$port_net getITerms] {
  if {[$it isOutputSignal]} { [$it getInst] setSourceType NETLIST }
}
