* comp_noise: comparator input noise, an estimate from .noise (doc/benches.md)

.include ../spice/comparator.spice

* supplies and sources
vsup vsup 0 {vdd}
rsup vsup vddc 0.2
vclk clks 0 dc 0
rclk clks clkp 50
ib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
vtrk trks 0 dc 0
rtrk trks track 50
* inputs; the source's noise belongs to kT/C
vinp inps 0 dc {vcm} ac 1
vinn inns 0 dc {vcm}
rinp inps inp 50 noisy=0
rinn inns inn 50 noisy=0
xctp inp 0 cap_cmim w=60u l=60u
xctn inn 0 cap_cmim w=60u l=60u
* input current meters
vmp inp inpd dc 0
vmn inn innd dc 0
* supply current meter
vsd vddc vddd dc 0
* comparator and logic input inverters
xdut inpd innd clkp ibias track q qb vddd 0 comparator
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* latch frozen while integrating
vlp lp 0 dc 0.9 ac 1
vln ln 0 dc 0.9
vck2 ck2 0 dc {vdd}
vhp xl2.op vddc dc 0
vhn xl2.on vddc dc 0
xl2 lp ln ck2 q2 qb2 vddc 0 latch
xl2qn ql2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2qp ql2 q2 vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xl2bn qbl2 qb2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2bp qbl2 qb2 vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* latch for the integration time
vl3p l3p 0 dc 0.9005
vl3n l3n 0 dc 0.8995
vck3 ck3s 0 pulse(0 {vdd} 1n 100p 100p 5n 20n)
rck3 ck3s ck3 50
xl3 l3p l3n ck3 q3 qb3 vddc 0 latch
xl3qn ql3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3qp ql3 q3 vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xl3bn qbl3 qb3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3bp qbl3 qb3 vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* temperature, for kT
btemp tc 0 v=temper
rtc tc 0 1meg noisy=0

* defined latch states
* Every latch node is needed: with q and qb alone Newton ended metastable in some analyses.
.nodeset v(q)=0 v(qb)={vdd} v(xdut.xlat.sn)={vdd} v(xdut.xlat.rn)={vdd} v(xdut.xlat.sq)=0
.nodeset v(xdut.xlat.cki)=0 v(xdut.xlat.ck1)={vdd} v(xdut.xlat.op)={vdd} v(xdut.xlat.on)={vdd}
.nodeset v(xdut.xlat.dp)={vdd} v(xdut.xlat.dn)={vdd} v(xdut.xlat.opb)=0 v(xdut.xlat.onb)=0
.nodeset v(xdut.outp)={vdd-0.3} v(xdut.outn)={vdd-0.3}
.nodeset v(q2)=0 v(qb2)={vdd} v(xl2.sn)={vdd} v(xl2.rn)={vdd} v(xl2.sq)=0
.nodeset v(xl2.cki)={vdd} v(xl2.ck1)=0 v(xl2.opb)=0 v(xl2.onb)=0
.nodeset v(q3)=0 v(qb3)={vdd} v(xl3.sn)={vdd} v(xl3.rn)={vdd} v(xl3.sq)=0
.nodeset v(xl3.cki)=0 v(xl3.ck1)={vdd} v(xl3.op)={vdd} v(xl3.on)={vdd}
.nodeset v(xl3.dp)={vdd} v(xl3.dn)={vdd} v(xl3.opb)=0 v(xl3.onb)=0
.ic v(q)=0 v(qb)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}

.control
* Results are kept with set: they outlive each analysis's plot.
* i_meta: worst load-inverter current over all analyses, under 0.5 uA with latches at the rails
set i_meta = -1
* op, preamp cut off (TRACK 1.5 V) and without IBIAS: the tail, steered to VDD while tracking,
* carries nothing, so the supply current converting minus this one is the tail current
alter vtrk dc = 1.5
alter ib dc = 0
op
let x = i(vsd)
set i_off = "$&x"
let x = v(tc) + 273.15
set tk = "$&x"
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
set i_meta = "$&x"
* loads' noise at 1 MHz
noise v(xdut.outp,xdut.outn) vinp lin 3 0.9e6 1.1e6
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
setplot noise1
let x = onoise_spectrum[1]
set e_off = "$&x"
* op converting, latch in reset
alter vtrk dc = 0
alter ib dc = 10u
op
let x = i(vsd)
set i_on = "$&x"
let x = v(vddd)
set vs = "$&x"
let x = (v(xdut.outp) + v(xdut.outn))/2
set vcmo = "$&x"
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
* preamp DC gain
ac lin 1 1e6 1e6
let x = abs(v(xdut.outp) - v(xdut.outn))
set a0 = "$&x"
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
* preamp output noise, 10 kHz-20 GHz
noise v(xdut.outp,xdut.outn) vinp dec 20 1e4 2e10
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
setplot noise4
let x = onoise_total
set on_pre = "$&x"
* pole and input capacitance
alter @vinn[acmag] = 1
alter @vinn[acphase] = 180
ac dec 40 1e6 1e10
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
let g = abs(v(xdut.outp) - v(xdut.outn))/abs(v(inpd) - v(innd))
let g0 = g[0]
let gh = g0/sqrt(2)
let f3 = -1
meas ac f3 when g=$&gh fall=1
set f3 = "$&f3"
let cin = abs(imag(i(vmp)))/(2*pi*frequency*abs(v(inpd)))
let x = cin[40]
set cin = "$&x"
let x = frequency[40]
set fcin = "$&x"
alter @vinn[acmag] = 0
* frozen latch at the preamp's output level
alter vlp dc = $vcmo
alter vln dc = $vcmo
let x = $vcmo + 0.5e-3
alter vl3p dc = $&x
let x = $vcmo - 0.5e-3
alter vl3n dc = $&x
op
let x = abs(v(xl2.dp) - v(xl2.dn))
set lat_unbal = "$&x"
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
* latch input noise, 1-100 MHz
noise v(xl2.dp,xl2.dn) vlp dec 20 1e6 1e8
let x = abs(@n.xlqn.nsg13_lv_nmos[ids]) + abs(@n.xlbn.nsg13_lv_nmos[ids]) + abs(@n.xl2qn.nsg13_lv_nmos[ids]) + abs(@n.xl2bn.nsg13_lv_nmos[ids]) + abs(@n.xl3qn.nsg13_lv_nmos[ids]) + abs(@n.xl3bn.nsg13_lv_nmos[ids])
if x gt $i_meta
  set i_meta = "$&x"
end
setplot noise5
let x = mean(inoise_spectrum*inoise_spectrum)
set s_lat = "$&x"
* latch integration time
save v(xl3.cki) v(xl3.op) v(xl3.on) v(vsup) v(q) v(qb) v(q2) v(qb2) v(q3) v(qb3)
tran 2p 3n
let x = abs(v(q)[0] - v(qb)[0])
let y = abs(v(q2)[0] - v(qb2)[0])
if y lt x
  let x = y
end
let y = abs(v(q3)[0] - v(qb3)[0])
if y lt x
  let x = y
end
let x = x/v(vsup)[0]
set q_start = "$&x"
let hv = v(vsup)[0]/2
let lv = 0.8*v(vsup)[0]
let ocm = (v(xl3.op) + v(xl3.on))/2
let ta = -1
let tb = -1
meas tran ta when v(xl3.cki)=$&hv rise=1
meas tran tb when ocm=$&lv fall=1
let x = tb - ta
set t_int = "$&x"
set t_a = "$&ta"
setplot const
echo "latch states: at most $i_meta A in the inverters that load q and qb (limit 5e-7); at the transient's start min |q - qb|/VDD $q_start (limit 0.9)"
let kt4 = 4*1.380649e-23*$tk
let a0 = $a0
let itail = $i_on - $i_off
let rload = 2*($vs - $vcmo)/itail
let ok = (a0 gt 1) & ($on_pre gt 0) & ($s_lat gt 0) & ($t_int gt 1e-12) & ($t_a gt 0) & ($lat_unbal lt 1e-3) & (rload gt 1e3) & ($f3 gt 1e6) & ($fcin gt 9.9e6) & ($fcin lt 10.1e6) & ($cin gt 0) & (itail gt 1e-6) & ($i_meta ge 0) & ($i_meta lt 5e-7) & ($q_start gt 0.9)
if ok
  let rload_kohm = rload/1e3
  let rload_noise_ratio = $e_off/sqrt(2*kt4*rload)
  let vn_pre = $on_pre/a0
  let vn_lat = sqrt($s_lat/(2*$t_int))
  let vn_mv = sqrt(vn_pre^2 + (vn_lat/a0)^2)*1e3
  let vn_pre_mv = vn_pre*1e3
  let vn_lat_mv = vn_lat*1e3
  let t_int_ns = $t_int*1e9
  let pole_mhz = $f3/1e6
  let cin_ff = $cin*1e15
  let itail_ua = itail*1e6
  echo "vn_mv = $&vn_mv"
  echo "vn_pre_mv = $&vn_pre_mv"
  echo "vn_latch_own_mv = $&vn_lat_mv"
  echo "a0 = $&a0"
  echo "t_int_ns = $&t_int_ns"
  echo "rload_kohm = $&rload_kohm"
  echo "itail_ua = $&itail_ua"
  echo "pole_mhz = $&pole_mhz"
  echo "cin_ff = $&cin_ff"
  echo "rload_noise_ratio = $&rload_noise_ratio"
  if (rload_noise_ratio lt 0.8) | (rload_noise_ratio gt 1.25)
    echo "ERROR: the rppd loads do not make their thermal noise in .noise"
  end
else
  echo "ERROR: a step of the noise estimate failed (gain, noise, balance of the latch, t_int, tail current, or a latch left metastable)"
end
.endc
.end
