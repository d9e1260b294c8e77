* cdac_settle: a full-scale step from 50 ohm sources, sampled in one 14.3 ns track, read as the
* comparator will see it (review R11). The two switches sample onto the CDAC, the comparator (preamp +
* latch, its own TRACK and CLK, IBIAS from a real source, the logic's input inverter on its outputs)
* sits on the top plates as in the converter. The timing is the logic's: CLK 140 MHz, TRACK, EQ and
* the bottom-plate controls change 0.526 ns after a falling CLK edge (F0, F1, ...). The comparator's
* TRACK (ctrk, the preamp's cut-off) is the switches' TRACK except in C (below).
*   A  F0-F2:   track -FS (vinp 0.1 V, vinn 1.1 V); hold; EQ F13-F14 (the last clock, DONE)
*   B  F14-F16: the sources step to +FS as TRACK rises (100 ps edges); TRACK falls at F16, 14.3 ns
*               later; hold; EQ F27-F28
*   C  F28-F40: a long track (12 clocks, 86 ns) of the switches at the same +FS level, the reference
*               of settled plates; the preamp is cut off only for its last two clocks (ctrk F38-F40),
*               as in B and in every conversion, so that the comparator's state at the read is B's;
*               hold; EQ F51-F52
*   D  F52-F64: C again with the preamp cut off for the whole long track (ctrk = TRACK): the
*               comparator's memory of how long its preamp was off, printed apart (cmp_memory_lsb).
*               The preamp's tail mirror loses its drain while cut off and kicks the IBIAS node,
*               which recovers over some 10 ns; the converter's tracks all last 14.3 ns, so there
*               it is the same in every conversion, but the first conversion after a long track
*               (a paused clock) carries it.
*   F24-F26:    in B's hold, P's LSB unit (ctl16) steps from VREF to ground and back: 1 LSB of the
*               code, measured here as the change of the top plates' difference averaged over the
*               clock before (F23-F24) and the clock after (F25-F26) the step, less the drift of the
*               held difference (from the clock F22-F23 to F23-F24, times two). The preamp has
*               settled there: the held difference moves by about 1 mV over the first 40 ns of a hold
*               as the preamp settles after turning on, and within each clock by the latch's
*               kickback, so one instant early in a hold would not do. Where a plate sits above VDD
*               (ff, 1.08 V, 105 C: +FS puts TOPP at 1.1 V) the equalizer's PMOS leaks between the
*               plates and the held difference drifts; hold_drift_mv_ns prints it.
* Power-up: every node starts at 0 V (uic); supplies, reference, inputs and the logic levels that are
* high ramp up over 10 ns, and F0 is at 30 ns (the boot capacitors charge within 10 ns of the supply,
* bootsw_stress boot_start_v). An operating point of the floating top plates, the boot latches and
* the SR latch does not always converge (x_sf: "timestep too small").
* The held differential top-plate voltage is read 2.9 ns after TRACK falls: the switches have opened
* (about 0.3 ns after TRACK), the preamp is on, and the first compare's CLK edge is 3.05 ns after TRACK.
* Figures (LSB = the measured step of ctl16, differential):
*   err_lsb        |held after B - held after C|: what the 14.3 ns track left of the step (row
*                  cdac_settling); the comparator's history is the same at both reads
*   cmp_memory_lsb held after D - held after C, signed: what the comparator adds to the held sample
*                  after a 86 ns cut-off against a 14.3 ns one (not settling; no row)
*   pedestal_lsb   held after C - tracked after C (the tracked value as TRACK crosses VDD/2 falling,
*                  just before the switch opens), signed: what opening the switch and turning the
*                  preamp on add to the sample
*   err_half_lsb   |tracked halfway through B (7.1 ns after the step) - tracked after C|, a margin
*   tau_ns         settling time constant of B from 3 and 5 ns after the step (TRACK rising), against tracked after C
*   lsb_mv         1 LSB at the top plates
*   hold_drift_mv_ns  drift of the held +FS difference late in B's hold (F22-F24), mV/ns
.include ../spice/bootsw.spice
.include ../spice/cdac.spice
.include ../spice/comparator.spice

.param tclk=7.142857n
* first falling CLK edge F0 (50 %) and the logic's CLK-fall to output time
.param tf0=30n
.param tco=0.526n
.param fs=1.0

* Supply and reference through their source impedances
vdd vdds 0 pwl(0 0 10n {vdd})
rdd vdds vdd 0.2
vref vrefs 0 pwl(0 0 10n {vref})
rref vrefs vref 50
* IBIAS: 10 uA into the pin from a current source with 1 Mohm || 1 pF
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p

* CLK 140 MHz, 0..VDD, 100 ps edges, through 50 ohm; falling edges (50 %) at tf0 + n*tclk
vclk clks 0 pulse(0 {vdd} {tf0-tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50

* Inputs: -FS, then +FS from TRACK's rise at F14, 100 ps edge, through 50 ohm each
.param tstep={tf0+14*tclk+tco-25p}
vinp vps 0 pwl(0 0 10n {vcm-fs/2} {tstep} {vcm-fs/2} {tstep+100p} {vcm+fs/2})
vinn vns 0 pwl(0 0 10n {vcm+fs/2} {tstep} {vcm+fs/2} {tstep+100p} {vcm-fs/2})
rinp vps vinp 50
rinn vns vinn 50

* Logic levels (0/VDD, 50 ps edges, through 50 ohm), each edge's 50 % at F(n) + tco
.param ta0={tf0+tco-25p}
vtrk trks 0 pwl(0 0 {ta0} 0 {ta0+50p} {vdd} {ta0+2*tclk} {vdd} {ta0+2*tclk+50p} 0
+ {ta0+14*tclk} 0 {ta0+14*tclk+50p} {vdd} {ta0+16*tclk} {vdd} {ta0+16*tclk+50p} 0
+ {ta0+28*tclk} 0 {ta0+28*tclk+50p} {vdd} {ta0+40*tclk} {vdd} {ta0+40*tclk+50p} 0
+ {ta0+52*tclk} 0 {ta0+52*tclk+50p} {vdd} {ta0+64*tclk} {vdd} {ta0+64*tclk+50p} 0)
rtrk trks track 50
* the comparator's TRACK: as TRACK, but in C high only from F38 (the last two clocks of the track)
vctk ctks 0 pwl(0 0 {ta0} 0 {ta0+50p} {vdd} {ta0+2*tclk} {vdd} {ta0+2*tclk+50p} 0
+ {ta0+14*tclk} 0 {ta0+14*tclk+50p} {vdd} {ta0+16*tclk} {vdd} {ta0+16*tclk+50p} 0
+ {ta0+38*tclk} 0 {ta0+38*tclk+50p} {vdd} {ta0+40*tclk} {vdd} {ta0+40*tclk+50p} 0
+ {ta0+52*tclk} 0 {ta0+52*tclk+50p} {vdd} {ta0+64*tclk} {vdd} {ta0+64*tclk+50p} 0)
rctk ctks ctrk 50
veq eqs 0 pwl(0 0 {ta0+13*tclk} 0 {ta0+13*tclk+50p} {vdd} {ta0+14*tclk} {vdd} {ta0+14*tclk+50p} 0
+ {ta0+27*tclk} 0 {ta0+27*tclk+50p} {vdd} {ta0+28*tclk} {vdd} {ta0+28*tclk+50p} 0
+ {ta0+51*tclk} 0 {ta0+51*tclk+50p} {vdd} {ta0+52*tclk} {vdd} {ta0+52*tclk+50p} 0)
req eqs eq 50
* Bottom plates in the start state: a halves and LSB units at VREF (ctl high), b halves and RS at
* ground; P's LSB unit (ctl16) has its own source, low from F24 to F26, to measure the LSB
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
* the logic's input: one inverter on each comparator output
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
save topp topn track ctrk clk
tran 0.05n 497n 0 0.05n uic
let vtd = v(topp) - v(topn)
let vh = vecmax(v(clk))/2
let tclk = 7.142857e-9
let tf0 = 30e-9
let tco = 0.526e-9
* sentinels: a measure that finds nothing leaves them, and the figures are then not printed
let trb = -1
let tb = -1
let tc = -1
let td = -1
let tcc = -1
meas tran trb when v(track)=$&vh rise=2
meas tran tb when v(track)=$&vh fall=2
meas tran tc when v(track)=$&vh fall=3
meas tran td when v(track)=$&vh fall=4
meas tran tcc when v(ctrk)=$&vh rise=3
let ok = (abs(trb - (tf0 + 14*tclk + tco)) lt 0.2e-9) & (tb gt trb) & (tb lt (tf0 + 16*tclk + 1e-9)) & (abs(tc - (tf0 + 40*tclk + tco)) lt 0.2e-9) & (abs(td - (tf0 + 64*tclk + tco)) lt 0.2e-9) & (abs(tcc - (tf0 + 38*tclk + tco)) lt 0.2e-9)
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
  meas tran hd find vtd at=$&tdh
  meas tran kc find vtd at=$&tc
  meas tran vm find vtd at=$&tbm
  meas tran v3 find vtd at=$&tb3
  meas tran v5 find vtd at=$&tb5
  meas tran lp avg vtd from=$&tlp to=$&tl0
  meas tran lb avg vtd from=$&tl0 to=$&tl1
  meas tran la avg vtd from=$&tl2 to=$&tl3
  let found = (hb lt 1e8) & (hc lt 1e8) & (hd lt 1e8) & (kc lt 1e8) & (vm lt 1e8) & (v3 lt 1e8) & (v5 lt 1e8) & (lb lt 1e8) & (la lt 1e8) & (lp lt 1e8)
  let drift = lb - lp
  let lsb = lb - la + 2*drift
  if found & (lsb gt 1e-3) & (lsb lt 3e-3)
    let lsb_mv = lsb*1e3
    let err_lsb = abs(hb - hc)/lsb
    let pedestal_lsb = (hc - kc)/lsb
    let cmp_memory_lsb = (hd - hc)/lsb
    let err_half_lsb = abs(vm - kc)/lsb
    let held_b_v = hb
    let held_c_v = hc
    echo "lsb_mv = $&lsb_mv"
    echo "err_lsb = $&err_lsb"
    echo "pedestal_lsb = $&pedestal_lsb"
    echo "cmp_memory_lsb = $&cmp_memory_lsb"
    echo "err_half_lsb = $&err_half_lsb"
    echo "held_b_v = $&held_b_v"
    echo "held_c_v = $&held_c_v"
    let hold_drift_mv_ns = drift*1e3/(tclk*1e9)
    echo "hold_drift_mv_ns = $&hold_drift_mv_ns"
*   the time constant only where the track still approaches its level from below at 3 and 5 ns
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
