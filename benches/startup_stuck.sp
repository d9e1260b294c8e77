* startup_stuck: the whole converter from the switches' second hold state (doc/benches.md)
.include ../spice/sar_adc.spice

.param lva=0.80 lvb=-0.41
.param tclk=7.142857n

* supply and reference
vdd vdds 0 {vdd}
rdd vdds vdda 0.2
vref vrefs 0 {vref}
rref vrefs vref 50
* IBIAS
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p

* CLK
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
* reset released at 20 ns
vrst rsts 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rsts rst_n 50

* inputs A B A B: conversions 1 and 2 each judged against a later one of their level
vinp vps 0 pwl(0 {vcm+lva/2} 95.05n {vcm+lva/2} 96.05n {vcm+lvb/2} 195.05n {vcm+lvb/2} 196.05n {vcm+lva/2}
+ 295.05n {vcm+lva/2} 296.05n {vcm+lvb/2})
vinn vns 0 pwl(0 {vcm-lva/2} 95.05n {vcm-lva/2} 96.05n {vcm-lvb/2} 195.05n {vcm-lvb/2} 196.05n {vcm-lva/2}
+ 295.05n {vcm-lva/2} 296.05n {vcm-lvb/2})
rinp vps vinp 50
rinn vns vinn 50

xadc vinp vinn clk rst_n vref ibias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdda 0
+ sar_adc

* both switches in the second hold state
* rshunt lets gmin stepping hold the .ic values; the transient fallback would not. 1e12 failed at
* tt with the switch of 7d25b45 (gmin and source stepping; the fallback then started g at 0 V with
* trtol 1, at 0.6 V with trtol 7); 1e11 (10 pA/V) converges at every corner. The run is void unless
* both gates start at 0.6 V (below).
.option rshunt=1e11
.ic v(xadc.xswp.g)=0.6 v(xadc.xswp.cbp)=0.66 v(xadc.xswp.p)=0.01 v(xadc.xswp.cbn)=0
+ v(xadc.xswp.tb)={vdd} v(xadc.xswp.t)=0 v(xadc.xswp.k)={vdd} v(xadc.xswp.d1)={vdd}
+ v(xadc.xswp.td)=0 v(xadc.xswp.hl)={vdd} v(xadc.xswp.n1)=0 v(xadc.xswp.n2)=0
+ v(xadc.xswn.g)=0.6 v(xadc.xswn.cbp)=0.66 v(xadc.xswn.p)=0.01 v(xadc.xswn.cbn)=0
+ v(xadc.xswn.tb)={vdd} v(xadc.xswn.t)=0 v(xadc.xswn.k)={vdd} v(xadc.xswn.d1)={vdd}
+ v(xadc.xswn.td)=0 v(xadc.xswn.hl)={vdd} v(xadc.xswn.n1)=0 v(xadc.xswn.n2)=0

.control
set num_threads=1
save eoc dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda vps vns
+ xadc.xswp.g xadc.xswp.cbp xadc.xswn.g xadc.xswn.cbp xadc.track
* trtol 7, SPICE's default and that of every bench without logic: ngspice lowers it to 1 for the
* whole circuit once an XSPICE device (the d_cosim logic) is in it, which took 1.5 times the steps
* and moved no held residue by over 5 uV (doc/design_notes.md, "CI's cost")
set xtrtol=7
* to the fourth conversion's code (EOC 418.4 ns, read 2 ns later)
tran 0.1n 427n
let vin = v(vps) - v(vns)
* gates at the start, boot plates before the first track
let gp0 = -1
let gn0 = -1
let cbp0 = -1
let cbn0 = -1
let cbpp = -1
let cbpn = -1
meas tran gp0 find v(xadc.xswp.g) at=0
meas tran gn0 find v(xadc.xswn.g) at=0
meas tran cbp0 find v(xadc.xswp.cbp) at=0
meas tran cbn0 find v(xadc.xswn.cbp) at=0
meas tran cbpp find v(xadc.xswp.cbp) at=24n
meas tran cbpn find v(xadc.xswn.cbp) at=24n
echo "g_start_p_v = $&gp0"
echo "g_start_n_v = $&gn0"
echo "cbp_first_track_p_v = $&cbpp"
echo "cbp_first_track_n_v = $&cbpn"
* The state under test: both switches at t = 0 as the .ic gives them, or no wave (and no figure)
let held = (abs(gp0 - 0.6) lt 0.02) & (abs(gn0 - 0.6) lt 0.02) & (abs(cbp0 - 0.66) lt 0.02) & (abs(cbn0 - 0.66) lt 0.02)
if held
  wrdata startup_wave.txt v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdda) vin
else
  echo "ERROR: the switches did not start in their second hold state (g, cbp at t = 0 above)"
end
.endc
.end
