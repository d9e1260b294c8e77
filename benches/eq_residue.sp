eq_residue: top plates' difference as a track starts, after one clock of EQ (doc/benches.md)

.include ../spice/bootsw.spice
.include ../spice/cdac.spice
.include ../spice/comparator.spice

* bootsw_stress's drive and loads, cut to two samples: a full-scale one (the first track) and an
* over-range one of the other sign, each held for 3 clocks, the last of them EQ (the converter's DONE
* clock), then the next TRACK rises
.param tclk = 7.142857n
.param t0 = 20n
.param ttr = 14.2857n
.param teq = 7.142857n
.param tp = 35.714286n

* supplies: switches apart, as in bootsw_stress
vdds vdd_s 0 pwl(0 0 10n {vdd})
rdds vdd_s vdd 0.2
vddh vddh_s 0 pwl(0 0 10n {vdd})
rddh vddh_s vddh 0.2

* TRACK: 2 clocks from t0, then every 5 clocks
vtrk trk_s 0 pulse(0 {vdd} {t0} 50p 50p {ttr-50p} {tp})
rtrk trk_s trk 50
* EQ, the clock before each TRACK
veq eq_s 0 pulse(0 {vdd} {t0+tp-teq} 50p 50p {teq-50p} {tp})
req eq_s eq 50

* inputs, stepped 10-12 ns after each sample to the next one (opposite sign):
* P 1.1 V (+FS, first track from 0 V), 0.05 V (-1.1 V over-range), then 1.15 V; N mirrored about vcm
.param ts0 = {t0+ttr}
vinp inp_s 0 pwl(0 0 10n {vcm+0.5}
+ {ts0+10n} {vcm+0.5} {ts0+12n} {vcm-0.55}
+ {ts0+tp+10n} {vcm-0.55} {ts0+tp+12n} {vcm+0.55})
vinn inn_s 0 pwl(0 0 10n {vcm-0.5}
+ {ts0+10n} {vcm-0.5} {ts0+12n} {vcm+0.55}
+ {ts0+tp+10n} {vcm+0.55} {ts0+tp+12n} {vcm-0.55})
rinp inp_s inp 50
rinn inn_s inn 50

* the switches
xdutp inp topp trk vdd 0 bootsw
xdutn inn topn trk vdd 0 bootsw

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

* comparator on the top plates, CLK falling 0.5 ns before TRACK and EQ change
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

.control
set num_threads=1
save topp topn trk eq
tran 5p 92n 0 100p uic
* measurement (tests/test_eq_residue.py runs these lines on known waveforms)
* held: the plates' difference as EQ rises (the sample, held); residue: as the next TRACK rises
let vdiff = v(topp) - v(topn)
let vhalf = vecmax(v(trk))/2
let held_fs_v = 1e9
let held_or_v = 1e9
let r_fs = 1e9
let r_or = 1e9
meas tran held_fs_v find vdiff when v(eq)=$&vhalf rise=1
meas tran held_or_v find vdiff when v(eq)=$&vhalf rise=2
meas tran r_fs find vdiff when v(trk)=$&vhalf rise=2
meas tran r_or find vdiff when v(trk)=$&vhalf rise=3
if (held_fs_v gt 1e8) | (held_or_v gt 1e8) | (r_fs gt 1e8) | (r_or gt 1e8)
  echo "ERROR: eq_residue: EQ or TRACK did not rise where the bench drives them"
else
  if (held_fs_v lt 0.9) | (held_or_v gt -1.0)
    echo "ERROR: eq_residue: the plates did not hold the samples (+FS $&held_fs_v V, over-range $&held_or_v V)"
  else
    let eq_residue_mv = max(abs(r_fs), abs(r_or))*1e3
    echo "eq_residue_mv = $&eq_residue_mv"
    echo "held_fs_v = $&held_fs_v"
    echo "held_or_v = $&held_or_v"
  end
end
.endc
.end
