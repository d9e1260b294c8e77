* sar_adc: opampfreesar, the whole converter (included by the benches)
* Two bootstrapped switches sample VINP/VINN onto the CDAC's top plates, the comparator compares
* them on each rising edge of CLK, and the SAR logic (d_cosim) steps the bottom plates on the falling
* edges. DOUT and EOC are registered at the end of each 14-clock conversion (doc/datasheet.md).
.include bootsw.spice
.include cdac.spice
.include comparator.spice
.include sar_logic.spice
.subckt sar_adc vinp vinn clk rst_n vref ibias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ eoc vdda vssa
xswp vinp topp track vdda vssa bootsw
xswn vinn topn track vdda vssa bootsw
xdac topp topn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17
+ ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33 ctl34 ctl35
+ eq vref vdda vssa cdac
xcmp topp topn clk ibias track cmp cmpb vdda vssa comparator
* estimated wiring to the logic's pin
xwcmp cmp vssa cparasitic c=5f
xwcmpb cmpb vssa cparasitic c=5f
xlog clk rst_n cmp track eq ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15
+ ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33
+ ctl34 ctl35 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc sar_logic
.ends sar_adc
