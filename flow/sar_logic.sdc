# sar_logic at 140 MHz: the clock, clk_cmp as the comparator's clock, port budgets and loads.
set period [expr {1000.0 / 140.0}]
create_clock -name clk -period $period [get_ports clk]

# 5 % derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator clock
# Before the tree clk_cmp is clk itself; after it, a generated clock on the port, so that the
# budgets below count from clk_cmp's own edge (review R18).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 [get_ports clk_cmp]
  set cmp_clock clk_cmp
} else {
  set cmp_clock clk
}

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Comparator side: steps settle for T/2 - 0.5 ns before clk_cmp's next rise, and hold until
# the decision (1.5 ns); the decision arrives 1.5 ns after the rise
set steps [get_ports {ctl[*] track eq}]
set_output_delay -clock $cmp_clock -max [expr {$period / 2 - 0.5}] $steps
set_output_delay -clock $cmp_clock -min -1.5 $steps
set_input_delay -clock $cmp_clock -max 1.5 [get_ports cmp]
set_input_delay -clock $cmp_clock -min 0.0 [get_ports cmp]

# Outside the converter: code, end of conversion, reset (released mid high phase)
set_output_delay -clock clk -max 1.0 [get_ports {dout[*] eoc}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] eoc}]
set_input_delay -clock clk -max 2.5 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Loads: input inverters of the receiving blocks, 2.0 fF per um of gate width (an inverter of
# Wn 1 um, Wp 2 um, L 0.13 um takes 5.98 fF over a full swing: make flow-loads, ngspice, tt);
# the wires between the blocks are not counted
set cg 0.002
# ctl: spice/cdac.spice, input inverter of each group (Wn + Wp); bits 0-17 P side, 18-35 N side
set gate_um {1.8 1.8 1.2 1.2 0.9 0.9 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6}
for {set i 0} {$i < 36} {incr i} {
  set_load [expr {[lindex $gate_um [expr {$i % 18}]] * $cg}] [get_ports [format {ctl[%d]} $i]]
}
# eq: spice/cdac.spice xeqi1, xeqi2 (2 + 4 um)
set_load [expr {6.0 * $cg}] [get_ports eq]
# track: spice/bootsw.spice xi1n, xi1p (1 + 2 um) twice, spice/preamp.spice xmti, xmtp (1 + 2 um)
set_load [expr {9.0 * $cg}] [get_ports track]
# clk_cmp: spice/latch.spice xc1n, xc1p (4 + 8 um)
set_load [expr {12.0 * $cg}] [get_ports clk_cmp]
# dout, eoc: leave the converter; a buffer's input and some wire
set_load 0.010 [get_ports {dout[*] eoc}]
