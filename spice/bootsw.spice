* bootsw: bootstrapped NMOS input switch of opampfreesar (IHP SG13G2, sg13_lv devices, 1.08-1.32 V)
*
* track high = switch on (vout follows vin); track falls at the sampling instant.
*
* The boot capacitor cb is charged to VDD while holding (cbp = VDD, cbn = 0) and placed across gate
* and source while tracking (cbn = vin, g = cbp = vin + Vb). The gate is driven by a latch that
* floats on cb: mp/mx (g = NOT p) and mr/mpn (p = NOT g), both between the rails cbp and cbn, so no
* latch device sees more than Vb. The kick capacitor ck flips the latch from the clock node k: k
* falls at turn-on (p kicked down, mp lifts g), k rises at turn-off (p kicked up to cbp, mx takes g
* down to cbn). The turn-off is vin-referred: g falls from vin + Vb to cbn = vin, held there by the
* transmission gate mbn/mbp, and only the late hold signal hl then grounds cbn (and with it g). No
* device returns g from vin + Vb to ground directly, which in an Abo-Gray cell puts vin + Vth
* (static) and about 2 V (turn-off) across the discharge cascode. Stress limits: |Vds| <= 1.5 V,
* |Vgs|, |Vgd| <= 1.65 V (benches/bootsw_stress.sp).
* Power-up: mc charges cbp with g = 0 (the discharged state) and needs no boosted node; md clamps g
* to 0 while holding, which sets the latch's state; mq1/mq2 tie p to cbp while holding, so that this
* hold state is the only one (benches/bootsw_stuck.sp starts the cell in the other one).
*
* Sizes from char/tables: boot_ron_nmos_* (char/boot_ron.py), gmid_*, inv_delay_* (char/sweep.py).
.subckt bootsw vin vout track vdd vss

* --- sampling switch ---
* Main switch, W 9 um, set by the held sample's droop (hold_droop, <= 0.25 LSB at ff_hot): both of
* its causes scale with W. Leakage: off current 0.94 nA/um at ff_hot (vin 0.05 V, vout 1.15 V,
* gate 0) -> 8.5 nA, plus junctions (0.25 LSB over 86 ns on 5.4 pF is 29 nA). Feedthrough: drawn,
* the interleaved source and drain Metal1 strips face each other over W and couple vin to vout by
* about 0.096 fF/um (1.06 fF in all at 9 um; the model lacks it), through which the input's step
* during the hold moves the held 5.4 pF. Extracted droop at ff_hot (bootsw_stress): 0.429 LSB at
* 16 um, 0.265 at 10, 0.239 at 9, 0.214 at 8.
* Not narrower because of track settling: R*W 1810 ohm*um at vin 1.09 V, Vb 0.92 V
* (boot_ron_nmos_ss_hot) -> 201 ohm (bootsw_stress ron_ohm, ss_hot, extracted: 200), tau =
* (50 + 201 ohm) * 5.45 pF = 1.37 ns, 10.4 tau in 14.3 ns (7.6 for 1/2 LSB). cdac_settle at ss_hot,
* extracted: the 14.3 ns track falls about 0.24 LSB short at 9 um and 0.42 LSB at 8 um (err_lsb
* 0.035 and 0.152 against 0.272 at 16 um, where the track settles and err_lsb is the comparator's
* memory of the track length, of the other sign).
* L minimum: longer L leaks more (Vth 0.35 V at 0.13 um, 0.28 V at 0.18 um, gmid_nmos_ff_hot).
xms vin g vout vss sg13_lv_nmos w=9u l=0.13u ng=4
* Bottom plate to vin while tracking, gate on g: 2 um (R*W 1810 -> 0.9 kohm) drives the gate-side
* parasitic through cb in about 50 ps; kept small, so g rises no faster than vout follows.
xmb vin g cbn vss sg13_lv_nmos w=2u l=0.13u ng=1
* Transmission gate vin-cbn, on while tracking and for the turn-off window (td high, hl low): holds
* cbn at vin while g's charge (about 45 fC) is dumped into cbn at turn-off, after mb has turned off.
* 2 um each: R about 1 kohm at the ends of the range, where mb is weakest (mbp at high vin).
xmbn vin td cbn vss sg13_lv_nmos w=2u l=0.13u ng=1
xmbp vin hl cbn vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Bottom plate to ground while holding, on hl: late at turn-off (after g has reached cbn), and late
* at turn-on, so cbn stays grounded while the latch flips. 2 um.
xmn cbn hl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Anchor of cbn, 11.5 x 11.5 um cap_cmim (200 fF): the kick of p (through mx) and g's charge move
* cbn by less. Without it cbn rose 0.1 V at turn-off at high vin, which slowed mx (body effect) and
* made the turn-off instant depend on vin: HD3 -66.5 dBc at ss_hot; with it -75 dBc, and -79.5 dBc
* with ms at 9 um (char/bootsw_sampling.py). Charged from vin at each track start, emptied by mn.
xca cbn vss cap_cmim w=11.5u l=11.5u

* --- boot capacitor ---
* 20 x 20 um cap_cmim: 600 fF area + 3.2 fF perimeter. The boost it gives in bootsw_stress (1.05 V
* of 1.2 V at vin 1.1 V, tt, with ms at 16 um) implied 42 fF of gate-side capacitance charged to
* vin + Vb; ms at 9 um takes about 12 fF of it away (boot_start_v, tt, schematic: 1.093 V, was
* 1.074 V), so cb is about 20x the rest. Top plate (PLUS, less substrate capacitance) on the boosted
* node.
xcb cbp cbn cap_cmim w=20u l=20u
* Recharges cbp to VDD while holding (g = 0); off while tracking (g = cbp). Well on cbp, the highest
* node of the boosted side. Its gate at g needs no boosted node: at power-up g = 0 and it conducts.
* 1 um: cb charged within 10 ns of the supply ramp (boot_start_v).
xmc cbp g vdd cbp sg13_lv_pmos w=1u l=0.13u ng=1

* --- gate latch floating on cb (rails cbp, cbn) ---
* Gate pull-up to cbp, 4 um: with p kicked down it lifts g (about 45 fF) by 1 V in about 100 ps,
* before mr restores p.
xmp g p cbp cbp sg13_lv_pmos w=4u l=0.13u ng=1
* vin-referred gate discharge into cbn; sets the sampling instant (g - vin falls from Vb through
* Vth, for any vin): 2 um, g falls in about 0.3 ns.
xmx g p cbn vss sg13_lv_nmos w=2u l=0.13u ng=1
* Keepers of p: p = cbn while g is high (mpn), p = cbp while g is low (mr). mr, 2 um, also takes p
* (and ck's charge) down with cbp when hl grounds cbn, so p - cbn stays near Vb; mpn, 1 um, lets p
* follow cbn as it rises with vin at turn-on.
xmpn p g cbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr p g cbp cbp sg13_lv_pmos w=2u l=0.13u ng=1
* Kick capacitor, 13 x 13 um cap_cmim (256 fF) against about 35 fF on p (devices, and 18 fF of
* wiring in the extracted layout): p moves 0.88 VDD when k switches, enough to turn mp fully off (p
* at cbp) at turn-off. 10 x 10 um (152 fF) kicked p by only 0.55 VDD in the extracted cell at ff_hot,
* mr restored p and the first track never boosted (doc/design_notes.md). Top plate on p.
xck p k cap_cmim w=13u l=13u
* Hold-state reset of p: while holding (tb high) mq1 and mq2 tie p to cbp (up to VDD - Vth), so
* mp is off and md clamps g to 0 whatever the latch held. Without them the latch has a second hold
* state (g 0.60 V, cbp 0.66 V, p at cbn, mpn on, current VDD-mc-mp-md-n1) that kept the boost at
* 0.64 V instead of 1.06 V (tt). mq1, gate VDD, is the cascode that keeps cbp (up to vin + Vb) off
* mq2; mqp holds q at VDD from hl falling to hl rising (track and turn-off window), so mq1 sees
* cbp - VDD at most. mq2's gate is tb, which falls first at turn-on: p's kick is not fought (with
* hl there, the boost lost 17 mV at tt). mq1 and mq2 1 um each: they must beat mpn (1 um, its gate
* at 0.6 V in that state); at 0.3 um each the state was left at tt, ss_cold and ss_hot but held at
* ff_hot (69 uA), at 0.6 um it was left in 2.0 ns there (bootsw_stuck); 1 um costs under 1 mV of
* boost. mqp, 0.3 um, only charges q.
xmq1 cbp vdd q vss sg13_lv_nmos w=1u l=0.13u ng=1
xmq2 q tb p vss sg13_lv_nmos w=1u l=0.13u ng=1
xmqp q hl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* --- ground clamp of the gate while holding ---
* md blocks g (up to vin + Vb) from n1, which is at VDD from the start of track until hl rises
* (|Vds| = vin + Vb - VDD <= 1.1 V); n1 goes low only when g is already at cbn. Weak (0.3/1 um):
* while g sits at cbn < VDD - Vth in the turn-off window, it lifts g by about 10 mV only.
xmd g vdd n1 vss sg13_lv_nmos w=0.3u l=1u ng=1
* n1 = NAND(k, hl): high from the start of track (k low) until the late hold signal (hl high).
xmk n1 k vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmk2 n1 hl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmc2 n1 hl n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmc3 n2 k vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- clock inverters ---
* track enters a small inverter first (the logic's bridge drives it): Wn 1 um (inv_delay_tt: Wn 0.5 um,
* 55 ps into 10 fF); tb carries 13 fF of wiring in the layout, and must fall before k does, so that
* mq2 (gate tb) is off while p is kicked.
xi1n tb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p tb track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* t: buffered track; drives the kick inverter (about 18 fF) and the delay line.
xi2n t tb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p t tb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* k = NOT t: drives ck (152 fF) and the n1 gate; Wn 4 um, about 90 ps (inv_delay_tt: Wn 2 um,
* 176 ps into 200 fF).
xi3n k t vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xi3p k t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* Delay line t -> td: two minimum-size inverters, each loaded by a 20 fF cap_cmim (3.6 x 3.6 um),
* about 0.25 ns each at tt (inv_delay_tt: Wn 0.5 um, 184 ps into 50 fF). Minimum L: long-channel
* inverters couple the input edge into their output, above VDD.
xd1n d1 t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xd1p d1 t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd1 d1 vss cap_cmim w=3.6u l=3.6u
xd2n td d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2p td d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd2 td vss cap_cmim w=3.6u l=3.6u
* hl = NOT td, the late hold signal. Its rise is slow on purpose (PMOS 0.3/0.5 um into a 16 fF
* cap_cmim, about 1 ns): mn then grounds cbn gradually and mr keeps p within Vb of cbn.
xhn hl td vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhp hl td vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xch hl vss cap_cmim w=3.2u l=3.2u

* No estimated wire loads: the cell is drawn (layout/bootsw.py), and the benches simulate its
* extraction (build/extracted/bootsw.spice), whose wire capacitance takes their place.
.ends bootsw
