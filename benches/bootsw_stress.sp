bootsw_stress: stress, on-resistance, start-up and droop of the switch (doc/benches.md)

.include ../spice/bootsw.spice
.include ../spice/cdac.spice
.include ../spice/comparator.spice

.param tclk = 7.142857n
.param t0 = 20n
.param ttr = 14.2857n
.param teq = 7.142857n
* conversions 0-2 are held 3 clocks (the input steps, then one clock of EQ), 3 and 4 the converter's
* 12 (100 ns frames) for the droop: TRACK rises at t0, t1 ... t4, the run ends at t5
.param tp = 100n
.param tps = {ttr+3*tclk}
.param t1 = {t0+tps}
.param t2 = {t0+2*tps}
.param t3 = {t0+3*tps}
.param t4 = {t3+tp}
.param t5 = {t4+tp}

* supplies: switches under test apart
vdds vdd_s 0 pwl(0 0 10n {vdd})
rdds vdd_s vdd 0.2
vddh vddh_s 0 pwl(0 0 10n {vdd})
rddh vddh_s vddh 0.2

* TRACK, 2 clocks from each of t0 ... t4
vtrk trk_s 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+ttr} {vdd} {t0+ttr+50p} 0
+ {t1} 0 {t1+50p} {vdd} {t1+ttr} {vdd} {t1+ttr+50p} 0
+ {t2} 0 {t2+50p} {vdd} {t2+ttr} {vdd} {t2+ttr+50p} 0
+ {t3} 0 {t3+50p} {vdd} {t3+ttr} {vdd} {t3+ttr+50p} 0
+ {t4} 0 {t4+50p} {vdd} {t4+ttr} {vdd} {t4+ttr+50p} 0)
rtrk trk_s trk 50
* EQ, the clock before each TRACK from t1 on
veq eq_s 0 pwl(0 0 {t1-teq} 0 {t1-teq+50p} {vdd} {t1} {vdd} {t1+50p} 0
+ {t2-teq} 0 {t2-teq+50p} {vdd} {t2} {vdd} {t2+50p} 0
+ {t3-teq} 0 {t3-teq+50p} {vdd} {t3} {vdd} {t3+50p} 0
+ {t4-teq} 0 {t4-teq+50p} {vdd} {t4} {vdd} {t4+50p} 0
+ {t5-teq} 0 {t5-teq+50p} {vdd} {t5} {vdd})
req eq_s eq 50

* inputs, stepped 10-12 ns after each sample (TRACK's fall)
vinp inp_s 0 pwl(0 0 10n {vcm+0.5}
+ {t0+ttr+10n} {vcm+0.5} {t0+ttr+12n} {vcm-0.5}
+ {t1+ttr+10n} {vcm-0.5} {t1+ttr+12n} {vcm+0.5}
+ {t2+ttr+10n} {vcm+0.5} {t2+ttr+12n} {vcm-0.55}
+ {t3+ttr+10n} {vcm-0.55} {t3+ttr+12n} {vcm+0.55}
+ {t4+ttr+10n} {vcm+0.55} {t4+ttr+12n} {vcm-0.55})
vinn inn_s 0 pwl(0 0 10n {vcm-0.5}
+ {t0+ttr+10n} {vcm-0.5} {t0+ttr+12n} {vcm+0.5}
+ {t1+ttr+10n} {vcm+0.5} {t1+ttr+12n} {vcm-0.5}
+ {t2+ttr+10n} {vcm-0.5} {t2+ttr+12n} {vcm+0.55}
+ {t3+ttr+10n} {vcm+0.55} {t3+ttr+12n} {vcm-0.55}
+ {t4+ttr+10n} {vcm-0.55} {t4+ttr+12n} {vcm+0.55})
rinp inp_s inp 50
rinn inn_s inn 50
rinh inp_s inh 50

* devices under test
xdutp inp outp trk vdd 0 bootsw
xdutn inn outn trk vdd 0 bootsw
vmp outp topp 0
vmn outn topn 0

* reference
vref vref_s 0 pwl(0 0 10n {vref})
rref vref_s vref 50
* CDAC, bottom plates in the start state
vca ca_s 0 pwl(0 0 10n {vdd})
rca ca_s ctla 50
vcb cb_s 0 0
rcb cb_s ctlb 50
xdac topp topn ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb
+ ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb ctla ctlb eq vref vddh 0 cdac

* comparator on the top plates
vclk clk_s 0 pulse(0 {vdd} {t0-0.501n-tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p
xcmp topp topn clk ibias trk q qb vddh 0 comparator
* logic input inverters
xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlqp ql q vddh vddh sg13_lv_pmos w=1u l=0.13u ng=1
xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlbp qbl qb vddh vddh sg13_lv_pmos w=1u l=0.13u ng=1

* hold instance for the droop
xhold inh outh trk vddh 0 bootsw
xcth outh 0 cap_cmim w=60u l=60u

.control
set num_threads=1
let ttr = 14.2857e-9
let tp = 100e-9
* TRACK's rises t0 ... t4 and the end t5, as the .params above
let t0 = 20e-9
let t1 = t0 + ttr + 3*7.142857e-9
let t2 = t1 + ttr + 3*7.142857e-9
let t3 = t2 + ttr + 3*7.142857e-9
let t4 = t3 + tp
let t5 = t4 + tp
let ts0 = t0 + ttr
save inp inn outp outn trk vdd outh i(vdds) i(vmp)
+ xdutp.g xdutp.cbp xdutp.cbn xdutp.p xdutp.k xdutp.n1 xdutp.tb xdutp.t xdutp.d1 xdutp.td xdutp.hl xdutp.n2 xdutp.q
+ xdutn.g xdutn.cbp xdutn.cbn xdutn.p xdutn.k xdutn.n1 xdutn.tb xdutn.t xdutn.d1 xdutn.td xdutn.hl xdutn.n2 xdutn.q
tran 5p 327.2n 0 100p uic

* device stress
* Pairs listed by hand from spice/bootsw.spice: a device added or rewired there needs its pairs here.
let tw = 30e-9
let tend = t5
let vds_max_v = 0
let vg_max_v = 0
let vds_first_v = 0
let vg_first_v = 0
foreach s p n
  let a0 = v(in$s)
  let a1 = v(out$s)
  let a2 = v(trk)
  let a3 = v(vdd)
  let a4 = v(xdut{$s}.g)
  let a5 = v(xdut{$s}.cbp)
  let a6 = v(xdut{$s}.cbn)
  let a7 = v(xdut{$s}.p)
  let a8 = v(xdut{$s}.k)
  let a9 = v(xdut{$s}.n1)
  let a10 = v(xdut{$s}.tb)
  let a11 = v(xdut{$s}.t)
  let a12 = v(xdut{$s}.d1)
  let a13 = v(xdut{$s}.td)
  let a14 = v(xdut{$s}.hl)
  let a15 = v(xdut{$s}.n2)
  let a16 = v(xdut{$s}.q)
* drain-source pairs
* ms, mb (mbn, mbp), mn, mc, mp, mx, mpn (mr), md, mk (mk2), mc2, mc3, inverters, mq1, mq2, mqp;
* a0 vin, a1 vout, a2 track, a3 vdd, a4 g, a5 cbp, a6 cbn, a7 p, a8 k, a9 n1, a10 tb, a11 t, a12 d1,
* a13 td, a14 hl, a15 n2, a16 q; vss is 0
  let ds1 = abs(a0 - a1)
  let ds2 = abs(a0 - a6)
  let ds3 = abs(a6)
  let ds4 = abs(a5 - a3)
  let ds5 = abs(a4 - a5)
  let ds6 = abs(a4 - a6)
  let ds7 = abs(a7 - a6)
  let ds8 = abs(a7 - a5)
  let ds9 = abs(a4 - a9)
  let ds10 = abs(a9 - a3)
  let ds11 = abs(a9)
  let ds12 = abs(a10)
  let ds13 = abs(a10 - a3)
  let ds14 = abs(a11)
  let ds15 = abs(a11 - a3)
  let ds16 = abs(a8)
  let ds17 = abs(a8 - a3)
  let ds18 = abs(a12)
  let ds19 = abs(a12 - a3)
  let ds20 = abs(a13)
  let ds21 = abs(a13 - a3)
  let ds22 = abs(a14)
  let ds23 = abs(a14 - a3)
  let ds24 = abs(a9 - a15)
  let ds25 = abs(a15)
  let ds26 = abs(a5 - a16)
  let ds27 = abs(a16 - a7)
  let ds28 = abs(a16 - a3)
* gate pairs not listed above
* mq1's are ds28 and ds4.
  let gg1 = abs(a4 - a0)
  let gg2 = abs(a4 - a1)
  let gg3 = abs(a4 - a3)
  let gg4 = abs(a7 - a4)
  let gg5 = abs(a14 - a6)
  let gg6 = abs(a14 - a9)
  let gg7 = abs(a3 - a9)
  let gg8 = abs(a8 - a9)
  let gg9 = abs(a2)
  let gg10 = abs(a2 - a3)
  let gg11 = abs(a2 - a10)
  let gg12 = abs(a10 - a11)
  let gg13 = abs(a11 - a8)
  let gg14 = abs(a11 - a12)
  let gg15 = abs(a12 - a13)
  let gg16 = abs(a13 - a14)
  let gg17 = abs(a13 - a6)
  let gg18 = abs(a13 - a0)
  let gg19 = abs(a14 - a0)
  let gg20 = abs(a14 - a15)
  let gg21 = abs(a8 - a15)
  let gg22 = abs(a10 - a7)
  let gg23 = abs(a10 - a16)
  let gg24 = abs(a14 - a16)
  foreach q 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
    meas tran mw max ds$q from=$&tw to=$&tend
    meas tran mf max ds$q from=0 to=$&tw
    let vds_max_v = max(vds_max_v, mw)
    let vds_first_v = max(vds_first_v, mf)
  end
  foreach q 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    meas tran mw max gg$q from=$&tw to=$&tend
    meas tran mf max gg$q from=0 to=$&tw
    let vg_max_v = max(vg_max_v, mw)
    let vg_first_v = max(vg_first_v, mf)
  end
end

* on-resistance at vin 1.1 V
let vsw = v(inp) - v(outp)
let tr0 = t2
let tr1 = t2 + ttr
meas tran tron when vsw=0.02 fall=1 from=$&tr0 to=$&tr1
meas tran iron find i(vmp) at=$&tron
meas tran vinron find v(inp) at=$&tron
let ron_ohm = 0.02 / iron

* boot voltage after the first track
let vbp = v(xdutp.cbp) - v(xdutp.cbn)
let vbn = v(xdutn.cbp) - v(xdutn.cbn)
let tb0 = ts0 - 0.1e-9
meas tran bsp find vbp at=$&tb0
meas tran bsn find vbn at=$&tb0
let boot_start_v = min(bsp, bsn)

* hold droop, conversions 3 and 4
let h3a = t3 + ttr + 8e-9
let h3b = t4 - 0.1e-9
let h4a = t4 + ttr + 8e-9
let h4b = t5 - 0.1e-9
meas tran d3a find v(outh) at=$&h3a
meas tran d3b find v(outh) at=$&h3b
meas tran d4a find v(outh) at=$&h4a
meas tran d4b find v(outh) at=$&h4b
let droop_lsb = max(abs(d3b - d3a), abs(d4b - d4a)) * 86e-9 / (h3b - h3a) / 1.80e-3

* power, conversions 3 and 4 (the converter's 100 ns frames)
let p0 = t3
let p1 = t5
meas tran iavg avg i(vdds) from=$&p0 to=$&p1
meas tran vavg avg v(vdd) from=$&p0 to=$&p1
let power_mw = -iavg * vavg * 1e3

echo "vds_max_v = $&vds_max_v"
echo "vg_max_v = $&vg_max_v"
echo "vds_first_v = $&vds_first_v"
echo "vg_first_v = $&vg_first_v"
echo "ron_ohm = $&ron_ohm"
echo "ron_vin_v = $&vinron"
echo "boot_start_v = $&boot_start_v"
echo "droop_lsb = $&droop_lsb"
echo "power_mw = $&power_mw"
.endc
.end
