* comp_delay: comparator decision time at +-1 mV, overload recovery and its margin (R5, R12), the
* metastable case (R8, R13), power
*
* The comparator runs one conversion-like frame of 14 clocks (140 MHz, T = 7.142857 ns): TRACK high
* from the start to F2 (falling edge 2, preamp cut off), then compares on rising edges R3..R13 with
* the input changed on the falling edges before them, as the SAR logic does. Rising edge k is at
* k*T + 0.05 ns (50 %), falling edge k at k*T + T/2 + 0.05 ns.
*   R3  -10 mV      sets q = 0 (a defined state before the first timed compare)
*   R4  +1 mV       t_pos: CLK (50 % at the clk pin) to q rising through VDD/2
*   R5  -1 mV       t_neg: CLK to q falling through VDD/2 (q is the output the logic reads; qb
*                   rises one NAND delay earlier)   -> t_dec_ns = max(t_pos, t_neg)
*   R6  +128 LSB    +0.232 V differential (1 LSB = 1.81 mV, cdac_weights lsb_mv): preamp and latch in overload
*   R7  -1/4 LSB    -0.45 mV, the step starts 3.0 ns before R7 (0.3 ns ramp into the 50 ohm and
*                   5.4 pF input RC, 0.27 ns): recovery_ok = 1 if q < VDD/2 at F7 (the capture edge);
*                   recovery_out_mv: the preamp's differential output at R7 (gain times -0.45 mV
*                   when fully recovered, about -2 mV; a positive value is overload left over)
*   R8  0 V         (the metastable case below moves it)
*   R9..R13         +-4 mV, as late bits, so that the frame's supply current is a conversion's
* power_uw: VDD supply and IBIAS pin power averaged over F0..F14 (100 ns, one conversion at 10 MS/s).
*
* Margin of the overload recovery (review R12): the R7 residue is bisected, frame by frame
* (alterparam and reset; a mismatch sample keeps its draw across them; frames cut after the capture
* edge, 10 ps steps as in comp_offset), over -2..0 LSB in ten
* halvings (0.002 LSB). recovery_min_lsb is the smallest residue, in LSB, that is still decided
* right (q < VDD/2 at F7) 3.0 ns after the +128 LSB residue: the upper end of the last window. If
* either end of the window is never moved the search did not close and no figure is printed.
* Metastable case (review R13): the R8 input (after the R7 decision left q = 0) is bisected over
* -2..+2 mV in 22 halvings, to 1 nV, below which the simulator's own tolerances (vntol 1 uV on
* nodes of 1 V, reltol 1e-4) decide; the frame is then run at the middle of the last window, and
* zero_defined = 1 if q at F8 (the capture edge) lies more than 0.1*VDD from VDD/2, the threshold
* of the logic's single-threshold bridge; q_meta_v is that level, meta_in_uv the input.

.include ../spice/comparator.spice

.param tper=7.142857n
* supplies and sources (real source impedances)
vsup vsup 0 {vdd}
rsup vsup vddc 0.2
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clkp 50
ib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
* TRACK from the logic's bridge: high until F2, 50 ps edges
vtrk trks 0 pwl(0 {vdd} {2.5*tper} {vdd} {2.5*tper+50p} 0)
rtrk trks track 50
* differential input vd(t) around vcm, each side through 50 ohm into 5.4 pF (the CDAC top plate)
.param lsb=1.81m
.param d3=-10m d4=1m d5=-1m d6={128*lsb} d7={-0.25*lsb} d8=0 d9=4m d10=-4m d11=4m d12=-4m d13=4m
.param e=50p
.param f2={2.5*tper} f3={3.5*tper} f4={4.5*tper} f5={5.5*tper} s7={7*tper+50p-3n}
.param f7={7.5*tper} f8={8.5*tper} f9={9.5*tper} f10={10.5*tper} f11={11.5*tper} f12={12.5*tper}
vinp inps 0 pwl(0 {vcm+d3/2} {f3} {vcm+d3/2} {f3+e} {vcm+d4/2} {f4} {vcm+d4/2} {f4+e} {vcm+d5/2}
+ {f5} {vcm+d5/2} {f5+e} {vcm+d6/2} {s7} {vcm+d6/2} {s7+300p} {vcm+d7/2} {f7} {vcm+d7/2} {f7+e} {vcm+d8/2}
+ {f8} {vcm+d8/2} {f8+e} {vcm+d9/2} {f9} {vcm+d9/2} {f9+e} {vcm+d10/2} {f10} {vcm+d10/2} {f10+e} {vcm+d11/2}
+ {f11} {vcm+d11/2} {f11+e} {vcm+d12/2} {f12} {vcm+d12/2} {f12+e} {vcm+d13/2})
vinn inns 0 pwl(0 {vcm-d3/2} {f3} {vcm-d3/2} {f3+e} {vcm-d4/2} {f4} {vcm-d4/2} {f4+e} {vcm-d5/2}
+ {f5} {vcm-d5/2} {f5+e} {vcm-d6/2} {s7} {vcm-d6/2} {s7+300p} {vcm-d7/2} {f7} {vcm-d7/2} {f7+e} {vcm-d8/2}
+ {f8} {vcm-d8/2} {f8+e} {vcm-d9/2} {f9} {vcm-d9/2} {f9+e} {vcm-d10/2} {f10} {vcm-d10/2} {f10+e} {vcm-d11/2}
+ {f11} {vcm-d11/2} {f11+e} {vcm-d12/2} {f12} {vcm-d12/2} {f12+e} {vcm-d13/2})
rinp inps inp 50
rinn inns inn 50
xctp inp 0 cap_cmim w=60u l=60u
xctn inn 0 cap_cmim w=60u l=60u

xdut inp inn clkp ibias track q qb vddc 0 comparator

* the logic's input on each output: one small inverter
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* the SR latch starts from a defined state
.ic v(q)=0 v(qb)={vdd}

.control
save v(clkp) v(q) v(qb) v(vsup) v(ibias) i(vsup) v(xdut.outp) v(xdut.outn)
tran 5p 104.4n
let tp = 7.142857e-9
let vs = v(vsup)[0]
let hv = vs/2
* sentinels: a measure that does not run leaves them negative
let tpos = -1
let tneg = -1
let qrec = -1
let isup = 1
let vb = -1
let vrec = 1
let r7 = 7*tp + 0.05e-9
let w4 = 4*tp - 1e-9
let w5 = 5*tp - 1e-9
let c7 = 7.5*tp + 0.05e-9
let a0 = 0.5*tp + 0.05e-9
let a14 = 14.5*tp + 0.05e-9
meas tran tpos trig v(clkp) val=$&hv td=$&w4 rise=1 targ v(q) val=$&hv td=$&w4 rise=1
meas tran tneg trig v(clkp) val=$&hv td=$&w5 rise=1 targ v(q) val=$&hv td=$&w5 fall=1
meas tran qrec find v(q) at=$&c7
meas tran isup avg i(vsup) from=$&a0 to=$&a14
meas tran vb avg v(ibias) from=$&a0 to=$&a14
let vdo = v(xdut.outp) - v(xdut.outn)
meas tran vrec find vdo at=$&r7
let ok = (tpos gt 0) & (tneg gt 0) & (qrec gt -0.5) & (isup lt 0) & (vb gt 0) & (vrec lt 0.9)
if ok
  let worst = tpos
  if tneg gt tpos
    let worst = tneg
  end
  let t_dec_ns = worst*1e9
  let t_pos_ns = tpos*1e9
  let t_neg_ns = tneg*1e9
  let recovery_ok = qrec lt hv
  let power_uw = (-isup*vs + vb*10e-6)*1e6
  echo "t_dec_ns = $&t_dec_ns"
  echo "t_pos_ns = $&t_pos_ns"
  echo "t_neg_ns = $&t_neg_ns"
  echo "recovery_ok = $&recovery_ok"
  let recovery_out_mv = vrec*1e3
  echo "recovery_out_mv = $&recovery_out_mv"
  echo "power_uw = $&power_uw"
else
  echo "ERROR: a measure of comp_delay did not run"
end
destroy all
* --- margin of the overload recovery: bisect the R7 residue, -2..0 LSB (frames cut after F7)
let lsbv = 1.81e-3
let lo = 0
let hi = 2
let movedlo = 0
let movedhi = 0
let n = 0
let tc7 = 7.5*7.142857e-9 + 0.05e-9
let tend7 = tc7 + 0.2e-9
while n lt 10
  let mid = (lo + hi)/2
  let dm = -mid*lsbv
  alterparam d7 = $&dm
  reset
  save v(q) v(vsup)
  tran 10p $&tend7
  let qd = -1
  meas tran qd find v(q) at=$&tc7
  let hvt = v(vsup)[0]/2
  if qd lt -0.5
    echo "ERROR: a trial of the recovery margin was not measured"
    break
  end
  if qd lt hvt
    let hi = mid
    let movedhi = 1
  else
    let lo = mid
    let movedlo = 1
  end
  destroy all
  let n = n + 1
end
if (n eq 10) & movedlo & movedhi
  let recovery_min_lsb = hi
  echo "recovery_min_lsb = $&recovery_min_lsb"
else
  echo "ERROR: the recovery margin search did not close inside -2..0 LSB"
end
* --- metastable case: bisect the R8 input, -2..+2 mV, to 1 nV (R7 back at -1/4 LSB)
let d7v = -0.25*1.81e-3
alterparam d7 = $&d7v
let lo = -2e-3
let hi = 2e-3
let movedlo = 0
let movedhi = 0
let n = 0
let tc8 = 8.5*7.142857e-9 + 0.05e-9
let tend8 = tc8 + 0.2e-9
while n lt 22
  let mid = (lo + hi)/2
  alterparam d8 = $&mid
  reset
  save v(q) v(vsup)
  tran 10p $&tend8
  let qd = -1
  meas tran qd find v(q) at=$&tc8
  let hvt = v(vsup)[0]/2
  if qd lt -0.5
    echo "ERROR: a trial of the metastable search was not measured"
    break
  end
  if qd gt hvt
    let hi = mid
    let movedhi = 1
  else
    let lo = mid
    let movedlo = 1
  end
  destroy all
  let n = n + 1
end
if (n eq 22) & movedlo & movedhi
  let dmeta = (lo + hi)/2
  alterparam d8 = $&dmeta
  reset
  save v(q) v(vsup)
  tran 10p $&tend8
  let qm = -1
  meas tran qm find v(q) at=$&tc8
  let hvt = v(vsup)[0]/2
  if qm lt -0.5
    echo "ERROR: the metastable frame was not measured"
  else
    let zero_defined = abs(qm - hvt) gt 0.2*hvt
    let meta_in_uv = dmeta*1e6
    echo "zero_defined = $&zero_defined"
    echo "q_meta_v = $&qm"
    echo "meta_in_uv = $&meta_in_uv"
  end
else
  echo "ERROR: the metastable search did not close inside -2..+2 mV"
end
.endc
.end
