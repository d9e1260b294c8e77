# clk_cmp's balance: its port's rising edge against the registers' mean clock-pin latency.

# Skew, ns: clk_cmp's rising edge minus the registers' mean active-edge latency, both midway
# between early and late, at one corner; needs signoff's clock_arrival helpers. at = port: the edge
# of the generated clock clk_cmp at the port, right only with one corner loaded (with several, its
# latency mixes them); at = driver: clk's edge at the pin that drives the port, right in any
# session, which leaves out the last wire (a few ps).
proc sar_clk_cmp_skew {corner {at port}} {
  # first: it brings the timing up to date
  set regs [mean_clock_arrival clk $corner]
  if {$regs == 0.0} { error "no clock tree to the registers" }
  if {$at eq "port"} {
    set pin [sta::get_port_pin [get_ports clk_cmp]]
    set clock clk_cmp
  } else {
    set driver [[[sta::sta_to_db_port [get_ports clk_cmp]] getNet] getFirstOutput]
    set pin [get_pins [[$driver getInst] getName]/[[$driver getMTerm] getName]]
    set clock clk
  }
  set arrival [::clock_arrival::at_vertex [lindex [$pin vertices] 0] rise 1]
  if {![dict exists $arrival $clock $corner]} { error "no rising edge of $clock at [get_full_name $pin] ($corner)" }
  return [expr {[sta::time_sta_ui [dict get $arrival $clock $corner]] - $regs}]
}

# Buffers before the port until its rising edge is no longer early by more than 0.03 ns, then the
# cells of all of them chosen together for the smallest skew; more than 0.03 ns off fails.
proc sar_balance_clk_cmp {corner} {
  set cells {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16
             sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1}
  set skew [sar_clk_cmp_skew $corner driver]
  puts [format "clk_cmp skew before balancing, %s: %.4f ns" $corner $skew]
  set chain {}
  while {$skew < -0.03} {
    if {[llength $chain] == 3} { error [format "clk_cmp early by %.4f ns after 3 buffers" $skew] }
    set n [llength $chain]
    set net [[sta::sta_to_db_port [get_ports clk_cmp]] getNet]
    insert_buffer -buffer_cell sg13g2_buf_1 -net [get_nets [$net getName]] \
      -buffer_name clk_cmp_bal$n -net_name clk_cmp_bal$n
    set driver [[[sta::sta_to_db_port [get_ports clk_cmp]] getNet] getFirstOutput]
    lappend chain [get_cells [[$driver getInst] getName]]
    set skew [sar_balance_cells $chain $cells $corner]
    puts [format "clk_cmp with %d buffer(s): skew %.4f ns" [llength $chain] $skew]
  }
  if {abs($skew) > 0.03} { error [format "clk_cmp not balanced: skew %.4f ns at %s" $skew $corner] }
  return $skew
}

# Every choice of cells for the chain; leaves the best one in place and returns its skew.
proc sar_balance_cells {chain cells corner} {
  set choices {{}}
  foreach inst $chain {
    set longer {}
    foreach c $choices { foreach cell $cells { lappend longer [concat $c [list $cell]] } }
    set choices $longer
  }
  set best ""
  foreach choice $choices {
    foreach inst $chain cell $choice { replace_cell $inst $cell }
    estimate_parasitics -placement
    set s [sar_clk_cmp_skew $corner driver]
    if {$best eq "" || abs($s) < abs($best_skew)} { set best $choice; set best_skew $s }
  }
  foreach inst $chain cell $best { replace_cell $inst $cell }
  estimate_parasitics -placement
  puts "clk_cmp chain: $best"
  return [sar_clk_cmp_skew $corner driver]
}
