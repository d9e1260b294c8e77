* comp_delay: decision time, overload recovery and the metastable case (doc/benches.md)

.include ../spice/comparator.spice
* the frame, its sources and the decision time; shared with comp_delay_tdec.sp
.include benches/comp_delay_frame.inc

.control
* the frame's transient (comp_delay_frame.inc) is the current plot
let tp = 7.142857e-9
let vs = v(vsup)[0]
let hv = vs/2
* sentinels: a measure that does not run leaves them negative
let qrec = -1
let isup = 1
let vb = -1
let vrec = 1
let r7 = 7*tp + 0.05e-9
let c7 = 7.5*tp + 0.05e-9
let a0 = 0.5*tp + 0.05e-9
let a14 = 14.5*tp + 0.05e-9
meas tran qrec find v(q) at=$&c7
meas tran isup avg i(vsup) from=$&a0 to=$&a14
meas tran vb avg v(ibias) from=$&a0 to=$&a14
let vdo = v(xdut.outp) - v(xdut.outn)
meas tran vrec find vdo at=$&r7
let ok = (qrec gt -0.5) & (isup lt 0) & (vb gt 0) & (vrec lt 0.9)
if ok
  let recovery_ok = qrec lt hv
  let power_uw = (-isup*vs + vb*10e-6)*1e6
  echo "recovery_ok = $&recovery_ok"
  let recovery_out_mv = vrec*1e3
  echo "recovery_out_mv = $&recovery_out_mv"
  echo "power_uw = $&power_uw"
else
  echo "ERROR: a measure of comp_delay did not run"
end
* The frame's own R7 (-1/4 LSB) and R8 (0 V) decisions are the first trials of the searches
* below: R7 at -1/4 LSB is the recovery search's third (after -1 and -1/2 LSB, both right when
* -1/4 LSB is), R8 at 0 V the metastable search's first. Each starts from them; the end a frame
* decision sets must still be moved by a trial of the search, else the search fails.
let q8 = -1
let c8 = 8.5*tp + 0.05e-9
meas tran q8 find v(q) at=$&c8
let rec_right = 0
if ok
  let rec_right = qrec lt hv
end
let side8 = 0
if q8 gt -0.5
  let side8 = 1 + (q8 gt hv)
else
  echo "ERROR: the frame's decision at R8 was not measured"
end
* shell variables outlive the frame's plot
set rec_right = $&rec_right
set side8 = $&side8
destroy all
* recovery margin: bisect R7, -2..0 LSB, to 2/1024 LSB
let lsbv = 1.81e-3
let lo = 0
let hi = 2
let movedlo = 0
let movedhi = 0
let n = 0
if $rec_right
* the frame decided -1/4 LSB right: -1, -1/2 and -1/4 LSB are taken, 7 halvings remain
  let hi = 0.25
  let n = 3
end
let tc7 = 7.5*7.142857e-9 + 0.05e-9
* a trial ends 20 ps after its reading instant F7 (was 0.2 ns): q is the SR latch's, held
let tend7 = tc7 + 20e-12
while n lt 10
  let mid = (lo + hi)/2
  let dm = -mid*lsbv
  alterparam d7 = $&dm
  reset
  save v(q) v(vsup)
* step limit 20 ps (was 10): 5, 10 and 20 ps give the same window; 50 ps already moves it
  tran 10p $&tend7 0 20p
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
  echo "ERROR: the recovery margin search did not close inside -2..0 LSB (from -1/4 LSB when the frame decided it right)"
end
* metastable case: bisect R8 to 1 nV
let d7v = -0.25*1.81e-3
alterparam d7 = $&d7v
let lo = -2e-3
let hi = 2e-3
let movedlo = 0
let movedhi = 0
let n = 0
* the frame's R8 at 0 V is the first halving: side8 2 (q high) puts the switching input below 0
if $side8 eq 2
  let hi = 0
  let n = 1
end
if $side8 eq 1
  let lo = 0
  let n = 1
end
let tc8 = 8.5*7.142857e-9 + 0.05e-9
* a trial ends 20 ps after its reading instant F8 (was 0.2 ns)
let tend8 = tc8 + 20e-12
while n lt 22
  let mid = (lo + hi)/2
  alterparam d8 = $&mid
  reset
  save v(q) v(vsup)
* step limit 50 ps: zero_defined as at 10 ps. At 100 ps the 17th trial at ff_hot (about 30 nV, the
* latch balanced 0.84 ns after the clock) stopped on "timestep too small" at vddc, voiding the run
  tran 10p $&tend8 0 50p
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
* step limit 50 ps, as the search's trials
  tran 10p $&tend8 0 50p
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
  echo "ERROR: the metastable search did not close inside -2..+2 mV (from the frame's R8 decision at 0 V)"
end
.endc
.end
