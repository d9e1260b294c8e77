* comp_delay: decision time, overload recovery and the metastable case (doc/benches.md)

.include ../spice/comparator.spice

.param tper=7.142857n
* supplies and sources
vsup vsup 0 {vdd}
rsup vsup vddc 0.2
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clkp 50
ib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
* TRACK, high until F2
vtrk trks 0 pwl(0 {vdd} {2.5*tper} {vdd} {2.5*tper+50p} 0)
rtrk trks track 50
* differential input, 50 ohm into 5.4 pF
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

* logic input inverters
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* defined SR state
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
* recovery margin: bisect R7, -2..0 LSB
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
* metastable case: bisect R8 to 1 nV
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
