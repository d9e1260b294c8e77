* comp_offset: comparator offset by bisection, one mismatch sample (doc/benches.md)

.include ../spice/comparator.spice

.param tper=7.142857n
.param vd=0
* supplies and sources
vsup vsup 0 {vdd}
rsup vsup vddc 0.2
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clkp 50
ib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
vtrk trks 0 pwl(0 {vdd} {0.5*tper} {vdd} {0.5*tper+50p} 0)
rtrk trks track 50
* the trial's vd/2 on each side in sources of its own, which the search alters (no reset)
vinp inpc 0 dc {vcm}
vinn innc 0 dc {vcm}
vdp inps inpc dc {vd/2}
vdn inns innc dc {-vd/2}
rinp inps inp 50
rinn inns inn 50
xctp inp 0 cap_cmim w=60u l=60u
xctn inn 0 cap_cmim w=60u l=60u

* comparator and logic input inverters
xdut inp inn clkp ibias track q qb vddc 0 comparator
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* defined SR state
.ic v(q)=0 v(qb)={vdd}

.control
* bisect -20..+20 mV to 5 uV (4.88 uV: 13 halvings)
* Each trial alters the two vd/2 sources and runs a new transient, with its own operating point
* from the .ic state; no alterparam and reset: those re-expanded and re-parsed the netlist with the
* kit's model cards for every trial (about 0.5 s of a 3 s trial). The sample's mismatch is drawn once.
let lo = -20e-3
let hi = 20e-3
let movedlo = 0
let movedhi = 0
let n = 0
let tcap = 2.5*7.142857e-9 + 0.05e-9
* a trial ends 20 ps after its reading instant (was 18.5 ns, 0.59 ns after it): q is the SR
* latch's, held through the latch's reset that starts at F2
let tend = tcap + 20e-12
while n lt 13
  let mid = (lo + hi)/2
  let hp = mid/2
  let hn = -mid/2
  alter vdp dc = $&hp
  alter vdn dc = $&hn
  save v(q) v(vsup)
* step limit 200 ps, not 10 ps: half the time; each switching input within 20 uV (doc/benches.md)
  tran 10p $&tend 0 200p
  let qd = -1
  meas tran qd find v(q) at=$&tcap
  let hv = v(vsup)[0]/2
  if qd lt -0.5
    echo "ERROR: the decision of a trial was not measured"
    break
  end
  if qd gt hv
    let hi = mid
    let movedhi = 1
  else
    let lo = mid
    let movedlo = 1
  end
  destroy all
  let n = n + 1
end
if (n eq 13) & movedlo & movedhi
  let vos_mv = (lo + hi)/2*1e3
  echo "vos_mv = $&vos_mv"
else
  echo "ERROR: the offset search did not close inside -20..+20 mV"
end
.endc
.end
