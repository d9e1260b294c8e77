* sar_logic: the SAR logic (rtl/sar_logic.sv) in ngspice, d_cosim running Icarus, with its bridges.
* Needs .param vdd and build/sar_logic.vvp (make build/sar_logic.vvp); signoff replaces $ROOT.
* The logic's clk_cmp has no pin here: the clock tree is ideal in simulation, so the comparator
* takes CLK as the logic does. The routed block balances clk_cmp with its registers, and d_cosim's
* 0.5 ns delay below is the clock-to-output that the flow holds against clk_cmp's edge (doc/logic.md).
* Hazards: a vvp file that cannot be loaded leaves every output at 0 with no ngspice error (a bench
* checks that track toggles); every output is 0 until 0.5 ns (runs start with rst_n low).

.subckt sar_logic clk rst_n cmp track eq
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32
+ ctl33 ctl34 ctl35
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ eoc

* analog -> digital: one threshold at vdd/2, so an unresolved decision still gives a bit; 1 ps
ain [rst_n cmp clk] [d_rst_n d_cmp d_clk] sar_logic_in
.model sar_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* logic: inputs {rst_n, cmp, clk}, outputs {eoc, dout, ctl, eq, track}, MSB first
* delay 0.5 ns, not in Icarus: a delay there runs it ahead of ngspice's accepted time
alogic [d_rst_n d_cmp d_clk]
+ [d_eoc d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ctl35
+ d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25 d_ctl24 d_ctl23
+ d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15 d_ctl14 d_ctl13 d_ctl12 d_ctl11
+ d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0 d_eq d_track ]
+ sar_logic_cosim
.model sar_logic_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"] delay=0.5n)

* digital -> analog: 0 / vdd, 50 ps edges, each into an inverter of the receiving block
* every XSPICE default (1 ns delays and edges) is overridden
aout
+ [d_eoc d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ctl35
+ d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25 d_ctl24 d_ctl23
+ d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15 d_ctl14 d_ctl13 d_ctl12 d_ctl11
+ d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0 d_eq d_track ]
+ [eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ctl35 ctl34 ctl33 ctl32 ctl31
+ ctl30 ctl29 ctl28 ctl27 ctl26 ctl25 ctl24 ctl23 ctl22 ctl21 ctl20 ctl19 ctl18 ctl17 ctl16 ctl15
+ ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 eq track ]
+ sar_logic_out
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

.ends sar_logic
