* preamp_qin: track-mode input charge of the preamp (doc/benches.md)

.include ../spice/comparator.spice

* supplies and sources
vsup vsup 0 {vdd}
rsup vsup vddc 0.2
vclk clks 0 0
rclk clks clkp 50
ib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
vtrk trks 0 {vdd}
rtrk trks track 50
* differential ramp 0.1-1.1 V in 1 us
vinp inps 0 pwl(0 0.1 50n 0.1 1.05u 1.1 1.1u 1.1)
vinn inns 0 pwl(0 {2*vcm-0.1} 50n {2*vcm-0.1} 1.05u {2*vcm-1.1} 1.1u {2*vcm-1.1})
rinp inps inp 50
rinn inns inn 50

* comparator and logic input inverters
xdut inp inn clkp ibias track q qb vddc 0 comparator
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* defined SR state
.ic v(q)=0 v(qb)={vdd}

.control
save v(inp) i(vinp)
tran 1n 1.1u 0 1n
linearize v(inp) i(vinp)
let qall = integ(-i(vinp))
* the ramp alone, 1 mV grid
let npt = length(time)
if npt lt 1100
  echo "ERROR: the ramp of preamp_qin has too few points"
else
  let x = v(inp)[51,1048]
  let y = qall[51,1048]
  let mx = mean(x)
  let my = mean(y)
  let sxy = mean((x - mx)*(y - my))
  let sxx = mean((x - mx)*(x - mx))
  let slope = sxy/sxx
  let res = y - my - slope*(x - mx)
  let qin_lin_ff = slope*1e15
  let qin_nl_lsb = vecmax(abs(res))/9.8e-15
  let span_v = x[997] - x[0]
  if (span_v gt 0.99) & (slope gt 0)
    echo "qin_lin_ff = $&qin_lin_ff"
    echo "qin_nl_lsb = $&qin_nl_lsb"
  else
    echo "ERROR: the input ramp of preamp_qin did not span 0.1..1.1 V"
  end
end
.endc
.end
