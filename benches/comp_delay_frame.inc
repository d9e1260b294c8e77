* comp_delay_frame: the comparator's conversion-like frame and its decision time (doc/benches.md)
* Included by comp_delay.sp (every figure) and comp_delay_tdec.sp (the decision time alone), which
* include the comparator first. Leaves the frame's transient as the current plot.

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
* step limit 10 ps: t_dec within 0.2 ps of a 2 ps limit's (5 ps: 0.1 ps; 20 ps: 3.6 ps short)
tran 5p 104.4n 0 10p
let tp = 7.142857e-9
let vs = v(vsup)[0]
let hv = vs/2
* sentinels: a measure that does not run leaves them negative
let tpos = -1
let tneg = -1
let w4 = 4*tp - 1e-9
let w5 = 5*tp - 1e-9
meas tran tpos trig v(clkp) val=$&hv td=$&w4 rise=1 targ v(q) val=$&hv td=$&w4 rise=1
meas tran tneg trig v(clkp) val=$&hv td=$&w5 rise=1 targ v(q) val=$&hv td=$&w5 fall=1
if (tpos gt 0) & (tneg gt 0)
  let worst = tpos
  if tneg gt tpos
    let worst = tneg
  end
  let t_dec_ns = worst*1e9
  let t_pos_ns = tpos*1e9
  let t_neg_ns = tneg*1e9
  echo "t_dec_ns = $&t_dec_ns"
  echo "t_pos_ns = $&t_pos_ns"
  echo "t_neg_ns = $&t_neg_ns"
else
  echo "ERROR: a decision-time measure of comp_delay did not run"
end
.endc
