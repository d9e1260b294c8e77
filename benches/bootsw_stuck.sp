bootsw_stuck: the switch leaves its second hold state (doc/benches.md)

.include ../spice/bootsw.spice

.param thold = 85.714n
.param ttr = 14.2857n

* supply, input and TRACK
vdds vdd_s 0 {vdd}
rdds vdd_s vdd 0.2
vin vin_s 0 {vcm}
rin vin_s vin 50
vtrk trk_s 0 pwl(0 0 {thold} 0 {thold+50p} {vdd} {thold+ttr} {vdd} {thold+ttr+50p} 0)
rtrk trk_s trk 50

* switch on a 5.41 pF top-plate stand-in
xdut vin vout trk vdd 0 bootsw
xct vout 0 cap_cmim w=60u l=60u

* the second hold state
.ic v(xdut.g)=0.6 v(xdut.cbp)=0.66 v(xdut.p)=0.01 v(xdut.cbn)=0 v(vout)={vcm}
+ v(trk)=0 v(xdut.tb)={vdd} v(xdut.t)=0 v(xdut.k)={vdd} v(xdut.d1)={vdd} v(xdut.td)=0
+ v(xdut.hl)={vdd} v(xdut.n1)=0 v(xdut.n2)=0

.control
set num_threads=1
save vin vout trk vdd i(vdds) xdut.g xdut.cbp xdut.cbn xdut.p
tran 5p 110n 0 50p
let thold = 85.714e-9
let ttr = 14.2857e-9
* sentinels
let texit = 1e-6
let boost = -1
let ivdd = 1
let gstart = -1
meas tran gstart find v(xdut.g) at=0
meas tran texit when v(xdut.g)=0.1 fall=1
let tb1 = thold + ttr - 0.1e-9
let vb = v(xdut.cbp) - v(xdut.cbn)
meas tran boost find vb at=$&tb1
let ti0 = thold - 10e-9
meas tran ivdd avg i(vdds) from=$&ti0 to=$&thold
let stuck_exit_ns = texit * 1e9
let stuck_margin_ns = thold * 1e9 - stuck_exit_ns
let stuck_ivdd_ua = -ivdd * 1e6
echo "g_start_v = $&gstart"
echo "stuck_exit_ns = $&stuck_exit_ns"
echo "stuck_margin_ns = $&stuck_margin_ns"
echo "boost_v = $&boost"
echo "stuck_ivdd_ua = $&stuck_ivdd_ua"
.endc
.end
