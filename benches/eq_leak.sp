* eq_leak: charge the CDAC's equalizer moves between the held top plates, sampling to MSB step (doc/benches.md)
.include ../spice/bootsw.spice
.include ../spice/cdac.spice
.include ../spice/comparator.spice

.param tclk=7.142857n
* F0 and clock-to-output
.param tf0=30n
.param tco=0.526n
.param fs=1.0

* supply and reference
vdd vdds 0 pwl(0 0 10n {vdd})
rdd vdds vdd 0.2
vref vrefs 0 pwl(0 0 10n {vref})
rref vrefs vref 50
* IBIAS
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p

* CLK, falling at tf0 + n*tclk
vclk clks 0 pulse(0 {vdd} {tf0-tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50

* inputs at the nominal +FS: TOPP 1.10 V, TOPN 0.10 V
vinp vps 0 pwl(0 0 10n {vcm+fs/2})
vinn vns 0 pwl(0 0 10n {vcm-fs/2})
rinp vps vinp 50
rinn vns vinn 50

* logic levels at F(n) + tco, as the logic gives them: EQ F0-F1, TRACK F1-F3 (sampling at F3),
* the comparator's TRACK with it; the bottoms stay in the start state (no MSB step is taken)
.param ta0={tf0+tco-25p}
veq eqs 0 pwl(0 0 {ta0} 0 {ta0+50p} {vdd} {ta0+tclk} {vdd} {ta0+tclk+50p} 0)
req eqs eq 50
vtrk trks 0 pwl(0 0 {ta0+tclk} 0 {ta0+tclk+50p} {vdd} {ta0+3*tclk} {vdd} {ta0+3*tclk+50p} 0)
rtrk trks track 50
vca cas 0 pwl(0 0 10n {vdd})
rca cas ctla 50
vcb cbs 0 0
rcb cbs ctlb 50

xswp vinp topp track vdd 0 bootsw
xswn vinn topn track vdd 0 bootsw
xdac topp topn ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb
+ ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb eq vref vdd 0 cdac
xcmp topp topn clk ibias track q qb vdd 0 comparator
* logic input inverters
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* the code's unit of charge, VREF * Cu: one unit capacitor of the kit, charged to {vref} through 50 ohm
vcu cus 0 pwl(0 0 {tf0} 0 {tf0+100p} {vref})
rcu cus cu 50
xcu cu 0 cap_cmim w=2.5u l=2.5u

.control
set num_threads=1
* The equalizer's channel current, TOPP (drain) to TOPN (source). A device added to the equalizer
* in spice/gen_cdac.py needs its current here.
save topp topn track i(vcu) @n.xdac.xeqn.nsg13_lv_nmos[ids]
tran 0.05n 62n 0 0.05n uic
let vh = vecmax(v(track))/2
let ts = -1
let qu = 0
meas tran ts when v(track)=vh fall=1
* exposure: from the sampling edge to the MSB step, one clock and the logic's 0.5 ns
let te = ts + 7.142857e-9 + 0.5e-9
meas tran q integ @n.xdac.xeqn.nsg13_lv_nmos[ids] from=$&ts to=$&te
meas tran qu integ i(vcu) from=25e-9 to=40e-9
meas tran vp find v(topp) at=$&te
meas tran vn find v(topn) at=$&te
* The held charge difference moves by twice the charge moved; one code is VREF * Cu of it.
let qu = -qu
let eq_leak_lsb = 2 * abs(q) / qu
let eq_leak_na = abs(q) / (te - ts) * 1e9
let lsb_charge_fc = qu * 1e15
let held_diff_v = vp - vn
if ts lt 0
  echo "ERROR: TRACK never fell"
else
  if (held_diff_v lt 0.9) | (lsb_charge_fc lt 5) | (lsb_charge_fc gt 15)
    echo "ERROR: plates not at +FS ($&held_diff_v V) or no unit charge ($&lsb_charge_fc fC)"
  else
    echo "eq_leak_lsb = $&eq_leak_lsb"
    echo "eq_leak_na = $&eq_leak_na"
    echo "lsb_charge_fc = $&lsb_charge_fc"
    echo "held_diff_v = $&held_diff_v"
  end
end
.endc
.end
