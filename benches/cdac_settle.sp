* cdac_settle: full-scale step sampled in one 14.3 ns track (doc/benches.md)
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

* inputs: -FS, then +FS at F14
.param tstep={tf0+14*tclk+tco-25p}
vinp vps 0 pwl(0 0 10n {vcm-fs/2} {tstep} {vcm-fs/2} {tstep+100p} {vcm+fs/2})
vinn vns 0 pwl(0 0 10n {vcm+fs/2} {tstep} {vcm+fs/2} {tstep+100p} {vcm-fs/2})
rinp vps vinp 50
rinn vns vinn 50

* logic levels at F(n) + tco
.param ta0={tf0+tco-25p}
vtrk trks 0 pwl(0 0 {ta0} 0 {ta0+50p} {vdd} {ta0+2*tclk} {vdd} {ta0+2*tclk+50p} 0
+ {ta0+14*tclk} 0 {ta0+14*tclk+50p} {vdd} {ta0+16*tclk} {vdd} {ta0+16*tclk+50p} 0
+ {ta0+28*tclk} 0 {ta0+28*tclk+50p} {vdd} {ta0+40*tclk} {vdd} {ta0+40*tclk+50p} 0
+ {ta0+42*tclk} 0 {ta0+42*tclk+50p} {vdd} {ta0+54*tclk} {vdd} {ta0+54*tclk+50p} 0)
rtrk trks track 50
* comparator's TRACK: in C from F38 only; D follows C's read after one clock and an EQ clock (F41-F42)
vctk ctks 0 pwl(0 0 {ta0} 0 {ta0+50p} {vdd} {ta0+2*tclk} {vdd} {ta0+2*tclk+50p} 0
+ {ta0+14*tclk} 0 {ta0+14*tclk+50p} {vdd} {ta0+16*tclk} {vdd} {ta0+16*tclk+50p} 0
+ {ta0+38*tclk} 0 {ta0+38*tclk+50p} {vdd} {ta0+40*tclk} {vdd} {ta0+40*tclk+50p} 0
+ {ta0+42*tclk} 0 {ta0+42*tclk+50p} {vdd} {ta0+54*tclk} {vdd} {ta0+54*tclk+50p} 0)
rctk ctks ctrk 50
veq eqs 0 pwl(0 0 {ta0+13*tclk} 0 {ta0+13*tclk+50p} {vdd} {ta0+14*tclk} {vdd} {ta0+14*tclk+50p} 0
+ {ta0+27*tclk} 0 {ta0+27*tclk+50p} {vdd} {ta0+28*tclk} {vdd} {ta0+28*tclk+50p} 0
+ {ta0+41*tclk} 0 {ta0+41*tclk+50p} {vdd} {ta0+42*tclk} {vdd} {ta0+42*tclk+50p} 0)
req eqs eq 50
* bottom plates in the start state
* ctl16 steps low from F24 to F26: the LSB.
vca cas 0 pwl(0 0 10n {vdd})
rca cas ctla 50
vcb cbs 0 0
rcb cbs ctlb 50
vcl cls 0 pwl(0 0 10n {vdd} {ta0+24*tclk} {vdd} {ta0+24*tclk+50p} 0 {ta0+26*tclk} 0 {ta0+26*tclk+50p} {vdd})
rcl cls ctl16 50

xswp vinp topp track vdd 0 bootsw
xswn vinn topn track vdd 0 bootsw
xdac topp topn ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctl16 ctlb
+ ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb eq vref vdd 0 cdac
xcmp topp topn clk ibias ctrk q qb vdd 0 comparator
* logic input inverters
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
save topp topn track ctrk clk
* Phase D, the comparator's memory, runs unless a deck that includes this one set cdac_settle_no_d
* (benches/cdac_settle_err.sp, for signoff/bootsw.toml's one row): C's read is at 319.1 ns.
if $?cdac_settle_no_d
  let cs_d = 0
  let cs_end = 322e-9
else
  let cs_d = 1
  let cs_end = 425.6e-9
end
tran 0.05n $&cs_end 0 0.05n uic
let vtd = v(topp) - v(topn)
let vh = vecmax(v(clk))/2
let tclk = 7.142857e-9
let tf0 = 30e-9
let tco = 0.526e-9
* sentinels
let trb = -1
let tb = -1
let tc = -1
let td = -1
let tcc = -1
meas tran trb when v(track)=$&vh rise=2
meas tran tb when v(track)=$&vh fall=2
meas tran tc when v(track)=$&vh fall=3
if cs_d
  meas tran td when v(track)=$&vh fall=4
end
meas tran tcc when v(ctrk)=$&vh rise=3
let ok = (abs(trb - (tf0 + 14*tclk + tco)) lt 0.2e-9) & (tb gt trb) & (tb lt (tf0 + 16*tclk + 1e-9)) & (abs(tc - (tf0 + 40*tclk + tco)) lt 0.2e-9) & ((cs_d eq 0) | (abs(td - (tf0 + 54*tclk + tco)) lt 0.2e-9)) & (abs(tcc - (tf0 + 38*tclk + tco)) lt 0.2e-9)
if ok
  let tbh = tb + 2.9e-9
  let tch = tc + 2.9e-9
  let tdh = td + 2.9e-9
  let tb3 = trb + 3e-9
  let tb5 = trb + 5e-9
  let tbm = trb + tclk
  let tlp = tf0 + 22*tclk
  let tl0 = tf0 + 23*tclk
  let tl1 = tf0 + 24*tclk
  let tl2 = tf0 + 25*tclk
  let tl3 = tf0 + 26*tclk
  let hb = 1e9
  let hc = 1e9
  let hd = 1e9
  let kc = 1e9
  let vm = 1e9
  let v3 = 1e9
  let v5 = 1e9
  let lp = 1e9
  let lb = 1e9
  let la = 1e9
  meas tran hb find vtd at=$&tbh
  meas tran hc find vtd at=$&tch
  if cs_d
    meas tran hd find vtd at=$&tdh
  end
  meas tran kc find vtd at=$&tc
  meas tran vm find vtd at=$&tbm
  meas tran v3 find vtd at=$&tb3
  meas tran v5 find vtd at=$&tb5
  meas tran lp avg vtd from=$&tlp to=$&tl0
  meas tran lb avg vtd from=$&tl0 to=$&tl1
  meas tran la avg vtd from=$&tl2 to=$&tl3
  let found = (hb lt 1e8) & (hc lt 1e8) & ((cs_d eq 0) | (hd lt 1e8)) & (kc lt 1e8) & (vm lt 1e8) & (v3 lt 1e8) & (v5 lt 1e8) & (lb lt 1e8) & (la lt 1e8) & (lp lt 1e8)
  let drift = lb - lp
  let lsb = lb - la + 2*drift
  if found & (lsb gt 1e-3) & (lsb lt 3e-3)
    let lsb_mv = lsb*1e3
    let err_lsb = abs(hb - hc)/lsb
    let pedestal_lsb = (hc - kc)/lsb
    let cmp_memory_lsb = abs(hd - hc)/lsb
    let err_half_lsb = abs(vm - kc)/lsb
    let held_b_v = hb
    let held_c_v = hc
    echo "lsb_mv = $&lsb_mv"
    echo "err_lsb = $&err_lsb"
    echo "pedestal_lsb = $&pedestal_lsb"
    if cs_d
      echo "cmp_memory_lsb = $&cmp_memory_lsb"
    end
    echo "err_half_lsb = $&err_half_lsb"
    echo "held_b_v = $&held_b_v"
    echo "held_c_v = $&held_c_v"
    let hold_drift_mv_ns = drift*1e3/(tclk*1e9)
    echo "hold_drift_mv_ns = $&hold_drift_mv_ns"
*   tau only while still approaching
    if ((kc - v3) gt 0) & ((kc - v5) gt 0) & (v3 lt v5)
      let tau_ns = 2/ln((kc - v3)/(kc - v5))
      echo "tau_ns = $&tau_ns"
    else
      echo "note: the track was not still approaching its level at 3 and 5 ns, so no tau_ns"
    end
  else
    echo "ERROR: cdac_settle: a measure found nothing, or the LSB step is not 1-3 mV"
  end
else
  echo "ERROR: cdac_settle: TRACK (or the comparator's TRACK) did not rise and fall where the bench drives it"
end
.endc
.end
