* conv7: seven DC levels through the whole converter on transistors (doc/benches.md)
.include ../spice/sar_adc.spice

* Differential input levels (V): lv0 is the over-range warm-up; lv1..lv7 spread over +-0.85 V, one within
* 2 mV of mid-scale, not symmetric, each at least 10 codes inside the range at a gain of 1.15 x 512 codes/V.
.param lv0=-0.95 lv1=-0.850 lv2=-0.517 lv3=-0.211 lv4=0.0013 lv5=0.263 lv6=0.589 lv7=0.843
.param tclk=7.142857n

* 1 Tohm from every node to ground (1 pA/V, nothing to any node here, the held top plates included):
* with the switches and the comparator extracted the operating point failed in gmin stepping, source
* stepping and the transient fallback alike ("timestep too small", tt); with it gmin stepping
* converges (as in startup_stuck). The reset and the warm-up conversion make the codes independent
* of the state the operating point leaves.
.option rshunt=1e12

* Supply, reference and bias, each through its source impedance
vdd vdds 0 {vdd}
rdd vdds vdda 0.2
vref vrefs 0 {vref}
rref vrefs vref 50
* IBIAS: 10 uA into the pin from a current source with 1 Mohm || 1 pF
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p

* CLK 140 MHz, 0..VDD, 100 ps edges, through 50 ohm; first falling edge at 3.62 ns
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
* Reset released at 5 ns; the first falling edge after it (10.76 ns) starts conversion 0
vrst rsts 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rsts rst_n 50

* Inputs through 50 ohm each, common mode vcm; each level changes 30 ns before its conversion starts
* (conversion n starts at 10.76 + 100 n ns; its track ends 14.3 ns later), with 1 ns edges.
vinp vps 0 pwl(0 {vcm+lv0/2} 80.76n {vcm+lv0/2} 81.76n {vcm+lv1/2} 180.76n {vcm+lv1/2} 181.76n {vcm+lv2/2}
+ 280.76n {vcm+lv2/2} 281.76n {vcm+lv3/2} 380.76n {vcm+lv3/2} 381.76n {vcm+lv4/2} 480.76n {vcm+lv4/2}
+ 481.76n {vcm+lv5/2} 580.76n {vcm+lv5/2} 581.76n {vcm+lv6/2} 680.76n {vcm+lv6/2} 681.76n {vcm+lv7/2})
vinn vns 0 pwl(0 {vcm-lv0/2} 80.76n {vcm-lv0/2} 81.76n {vcm-lv1/2} 180.76n {vcm-lv1/2} 181.76n {vcm-lv2/2}
+ 280.76n {vcm-lv2/2} 281.76n {vcm-lv3/2} 380.76n {vcm-lv3/2} 381.76n {vcm-lv4/2} 480.76n {vcm-lv4/2}
+ 481.76n {vcm-lv5/2} 580.76n {vcm-lv5/2} 581.76n {vcm-lv6/2} 680.76n {vcm-lv6/2} 681.76n {vcm-lv7/2})
rinp vps vinp 50
rinn vns vinn 50

xadc vinp vinn clk rst_n vref ibias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdda 0
+ sar_adc

* At t = 0 the switches are off and the SR latch is unresolved, so the top plates, the boot nodes and
* the latch float: ngspice reaches the operating point by its transient fallback. The reset and the
* warm-up conversion make the seven codes independent of that state (power-up from discharged
* nodes is the bench startup's).
.control
save eoc dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda vps vns vref ibias vdd#branch vref#branch
+ xadc.topp xadc.topn xadc.cmp xadc.track xadc.eq clk
* trtol 7, SPICE's default and that of every bench without logic: ngspice lowers it to 1 for the
* whole circuit once an XSPICE device (the d_cosim logic) is in it, which took 1.5 times the steps
* and moved no held residue by over 5 uV (doc/design_notes.md, "CI's cost")
set xtrtol=7
tran 0.1n 812n
* Analog supply power over conversions 1..7 (110.76 .. 810.76 ns), at the pins: VDDA, VREF and IBIAS
let pvdd = -v(vdda)*vdd#branch
let pvref = -v(vref)*vref#branch
let pbias = v(ibias)*(10u - v(ibias)/1meg)
meas tran pvdd_avg avg pvdd from=110.76n to=810.76n
meas tran pvref_avg avg pvref from=110.76n to=810.76n
meas tran pbias_avg avg pbias from=110.76n to=810.76n
let power_mw = (pvdd_avg + pvref_avg + pbias_avg)*1e3
echo "power_mw = $&power_mw"
* the same by pin, for the datasheet's breakdown
let pvdda_mw = pvdd_avg*1e3
let pvref_mw = pvref_avg*1e3
let pbias_mw = pbias_avg*1e3
echo "pvdda_mw = $&pvdda_mw"
echo "pvref_mw = $&pvref_mw"
echo "pbias_mw = $&pbias_mw"
* The codes and levels for the fit: benches/conv7_fit.py reads this file
let vin = v(vps) - v(vns)
wrdata conv7_wave.txt v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdda) vin
* Top plates, decision, TRACK, EQ and CLK, for the datasheet's plot (doc/plot_conv7.py)
wrdata conv7_residue.txt v(xadc.topp) v(xadc.topn) v(xadc.cmp) v(xadc.track) v(xadc.eq) v(clk) v(vref)
.endc
.end
