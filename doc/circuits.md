# Circuits of opampfreesar: operation and sizing

How each analog block works and why its devices have their sizes, at more length than the short
reasons beside the devices in `spice/`. Tables cited are in `char/tables/` (`gmid_*`, `ron_*`,
`inv_delay_*` from `char/sweep.py`; `boot_ron_nmos_*` from `char/boot_ron.py`). Figures name their
bench and corner; "drawn" means the extracted layout, as in `signoff/opampfreesar.toml`. Failures
met on the way are in [design_notes.md](design_notes.md).

## bootsw (`spice/bootsw.spice`)

### Operation
- track high = switch on (vout follows vin); track falls at the sampling instant.
- The boot capacitor cb is charged to VDD while holding (cbp = VDD, cbn = 0) and placed across gate
  and source while tracking (cbn = vin, g = cbp = vin + Vb).
- The gate is driven by a latch that floats on cb: mp/mx (g = NOT p) and mr/mpn (p = NOT g), both
  between the rails cbp and cbn, so no latch device sees more than Vb. The kick capacitor ck flips
  the latch from the clock node k: k falls at turn-on (p kicked down, mp lifts g), k rises at
  turn-off (p kicked up to cbp, mx takes g down to cbn).
- The turn-off is vin-referred: g falls from vin + Vb to cbn = vin, held there by the transmission
  gate mbn/mbp, and only the late hold signal hl then grounds cbn (and with it g). No device returns
  g from vin + Vb to ground directly, which in an Abo-Gray cell puts vin + Vth (static) and about
  2 V (turn-off) across the discharge cascode. Stress limits: |Vds| ≤ 1.5 V, |Vgs|, |Vgd| ≤ 1.65 V
  (`bootsw_stress`).
- Power-up: mc charges cbp with g = 0 (the discharged state) and needs no boosted node; md clamps g
  to 0 while holding, which sets the latch's state; mq1/mq2 tie p to cbp while holding, so that this
  hold state is the only one (`bootsw_stuck` starts the cell in the other one).
- Clock chain: track → tb (small inverter, the logic's bridge drives it) → t (buffered track) →
  k = NOT t (drives ck and n1) and the delay line t → d1 → td; hl = NOT td. n1 = NAND(k, hl) is high
  from the start of track (k low) until hl rises.

### Sizes
- ms (main switch), W 9 µm, set by the held sample's droop (`hold_droop` ≤ 0.25 LSB at ff_hot): both
  of its causes scale with W. Leakage: off current 0.94 nA/µm at ff_hot (vin 0.05 V, vout 1.15 V,
  gate 0) → 8.5 nA, plus junctions (0.25 LSB over 86 ns on 5.4 pF is 29 nA). Feedthrough: drawn,
  the interleaved source and drain Metal1 strips face each other over W and couple vin to vout by
  about 0.096 fF/µm (1.06 fF at 9 µm; the model lacks it). Extracted droop at ff_hot
  (`bootsw_stress`): 0.429 LSB at 16 µm, 0.265 at 10, 0.239 at 9, 0.214 at 8.
  Not narrower because of track settling: R·W 1810 Ω·µm at vin 1.09 V, Vb 0.92 V
  (boot_ron_nmos_ss_hot) → 201 Ω (`bootsw_stress` ron_ohm, ss_hot, drawn: 200), τ = (50 + 201 Ω) ·
  5.45 pF = 1.37 ns, 10.4 τ in 14.3 ns (7.6 for ½ LSB). `cdac_settle` at ss_hot, drawn: the 14.3 ns
  track falls about 0.24 LSB short at 9 µm and 0.42 LSB at 8 µm (err_lsb 0.035 and 0.152 against
  0.272 at 16 µm, where the track settles and err_lsb is the comparator's memory of the track
  length, of the other sign). L minimum: longer L leaks more (Vth 0.35 V at 0.13 µm, 0.28 V at
  0.18 µm, gmid_nmos_ff_hot).
- mb (bottom plate to vin while tracking, gate on g): 2 µm (R·W 1810 → 0.9 kΩ) drives the gate-side
  parasitic through cb in about 50 ps; kept small, so g rises no faster than vout follows.
- mbn/mbp, transmission gate vin–cbn, on while tracking and for the turn-off window (td high, hl
  low): brings cbn back to vin after g's charge (about 45 fC) is dumped into it at turn-off, after mb
  has turned off. 1 µm each, weak on purpose: at 1.08 V, 0 °C the gate conducts at the ends of the
  range (mbn low, mbp high) and hardly at mid-rail, so a strong gate held cbn down at the ends during
  the turn-off and not at mid-rail, and the turn-off instant's even part grew with it (model sample
  deck at ss_cold: lag spread 24 ps at 5 µm, 14.8 at 2 µm, 11.3 at 1 µm; section "Sampling
  distortion" of design_notes.md). The anchor ca, not the gate, holds cbn during the turn-off.
- mn, bottom plate to ground while holding, on hl: late at turn-off (after g has reached cbn), and
  late at turn-on, so cbn stays grounded while the latch flips. 2 µm.
- ca, anchor of cbn, 14 × 14 µm cap_cmim (296 fF): the kick of p (through mx) and g's charge
  move cbn by less (0.10–0.13 V at ss_cold). Without an anchor cbn rose 0.1 V more at turn-off at
  high vin, which slowed mx (body effect) and made the turn-off instant depend on vin: HD3 −66.5 dBc
  at ss_hot (`char/bootsw_sampling.py`, first build); 200 fF gave −75 dBc there. 296 fF with the
  6 µm mx (below): lag spread 11.3 ps at ss_cold against 14.8 ps with 200 fF; 400 fF delayed the
  high side's track start (cbn charged later through mb) and its held cubic grew to −0.39 LSB.
  Charged from vin at each track start, emptied by mn.
- cb, 26 × 26 µm cap_cmim: 1014 fF area + 4.2 fF perimeter. The gate side (ms's gate, the latch's
  devices, the wells on cbp and wiring) takes a share of its charge that grows with vin, so the boost
  falls at the top of the range where the switch is weakest (boot_ron_nmos_ss_cold: R·W 1859 Ω·µm
  at vin 1.05 V with a 0.9 V boost, 1280 with 1.0 V). With 603 fF (20 × 20 µm) the boost at ss_cold
  was 0.94 V at vin 1.075 V and 0.97 V at 0.125 V, the high side's track fell 0.38 mV short of its
  level after 14.3 ns, and the held sample's cubic was −0.31 LSB at 0.95 V; with 1.02 pF the boost
  is 0.98–1.01 V (model sample deck, extracted) and ron_ohm at vin 1.09 V 164 Ω instead of 194 Ω
  (`bootsw_stress`, ss_cold). Top plate (PLUS, less substrate capacitance) on the boosted node.
- mc recharges cbp to VDD while holding (g = 0); off while tracking (g = cbp). Well on cbp, the
  highest node of the boosted side. Its gate at g needs no boosted node: at power-up g = 0 and it
  conducts. 1 µm: cb charges in a few ns, so after a 10 ns supply ramp the first track (10 ns
  later) boosts by 0.80 V at ss_hot (`bootsw_stress` boot_start_v; 0.88 V with
  the 603 fF cb); the converter's own power-up (`startup`, 200 ns ramp) leaves cb full.
- mp, gate pull-up to cbp, 4 µm: with p kicked down it lifts g (about 45 fF) by 1 V in about 100 ps,
  before mr restores p.
- mx, vin-referred gate discharge into cbn; sets the sampling instant (g − vin falls from Vb through
  Vth, for any vin): 6 µm in two fingers (g in the middle strip), g − vout falls from 0.8 to 0.3 V
  in 70–105 ps at ss_cold. At 2 µm it took 125 ps at vin 0.125 V and 230 ps at 0.6 V (cbn, which g
  falls toward, rises most at mid-rail, where mbn/mbp hold it least): the turn-off instant moved
  with vin, and its even part, the lag spread of the model (30.8 ps at ss_cold), set HD3 at −65.4 dBc,
  against the −66 dBc budget. 4 µm: 19.4 ps; 6 µm: 18.1 ps alone, 9.7 ps with cb, ca and mbn/mbp as
  they are. Its gate adds about 4 fF to p, against ck's 256 fF.
- Keepers of p: p = cbn while g is high (mpn), p = cbp while g is low (mr). mr, 2 µm, also takes p
  (and ck's charge) down with cbp when hl grounds cbn, so p − cbn stays near Vb; mpn, 1 µm, lets p
  follow cbn as it rises with vin at turn-on.
- ck, kick capacitor, 13 × 13 µm cap_cmim (256 fF) against about 35 fF on p (devices, and 18 fF of
  wiring in the drawn cell): p moves 0.88 VDD when k switches, enough to turn mp fully off (p at cbp)
  at turn-off. 10 × 10 µm (152 fF) kicked p by only 0.55 VDD in the drawn cell at ff_hot, mr
  restored p and the first track never boosted. Top plate on p.
- mq1, mq2, mqp, hold-state reset of p: while holding (tb high) mq1 and mq2 tie p to cbp (up to
  VDD − Vth), so mp is off and md clamps g to 0 whatever the latch held. Without them the latch has
  a second hold state (g 0.60 V, cbp 0.66 V, p at cbn, mpn on, current VDD–mc–mp–md–n1) that kept
  the boost at 0.64 V instead of 1.06 V (tt). mq1, gate VDD, is the cascode that keeps cbp (up to
  vin + Vb) off mq2; mqp holds q at VDD from hl falling to hl rising (track and turn-off window), so
  mq1 sees cbp − VDD at most. mq2's gate is tb, which falls first at turn-on: p's kick is not fought
  (with hl there, the boost lost 17 mV at tt). mq1 and mq2 1 µm each: they must beat mpn (1 µm, its
  gate at 0.6 V in that state); at 0.3 µm each the state was left at tt, ss_cold and ss_hot but held
  at ff_hot (69 µA), at 0.6 µm it was left in 2.0 ns there (`bootsw_stuck`); 1 µm costs under 1 mV
  of boost. mqp, 0.3 µm, only charges q.
- md blocks g (up to vin + Vb) from n1, which is at VDD from the start of track until hl rises
  (|Vds| = vin + Vb − VDD ≤ 1.1 V); n1 goes low only when g is already at cbn. Weak (0.3/1 µm): while
  g sits at cbn < VDD − Vth in the turn-off window, it lifts g by about 10 mV only.
- Clock inverters: tb, Wn 1 µm (inv_delay_tt: Wn 0.5 µm, 55 ps into 10 fF); tb carries 13 fF of
  wiring in the layout and must fall before k does, so that mq2 (gate tb) is off while p is kicked.
  t drives the kick inverter (about 18 fF) and the delay line. k drives ck and the n1 gate: Wn 4 µm,
  about 90 ps (inv_delay_tt: Wn 2 µm, 176 ps into 200 fF).
- Delay line t → td: two minimum-size inverters, each loaded by a 20 fF cap_cmim (3.6 × 3.6 µm),
  about 0.25 ns each at tt (inv_delay_tt: Wn 0.5 µm, 184 ps into 50 fF). Minimum L: long-channel
  inverters couple the input edge into their output, above VDD.
- hl = NOT td, the late hold signal. Its rise is slow on purpose (PMOS 0.3/0.5 µm into a 16 fF
  cap_cmim, about 1 ns): mn then grounds cbn gradually and mr keeps p within Vb of cbn.
- No estimated wire loads: the cell is drawn (`layout/bootsw.py`), and the benches simulate its
  extraction, whose wire capacitance takes their place.

## preamp (`spice/preamp.spice`)

### Operation
NMOS differential pair on rppd loads, NMOS tail mirror (IBIAS × 16) and the track-mode cut-off:
while TRACK is high the tail switch is open and the common source is held at VDD, so the pair is off
(Vgs ≤ 0) and, with no current in the loads, both outputs sit at VDD; the pair's gate charge is then
overlap and depletion charge only, nearly linear in the input (`preamp_qin`). Meanwhile the tail's
current is steered to VDD through its own switch (review R23), so the mirror keeps its current and
its drain in saturation, the IBIAS node does not move, and the pair turns on from the same state
after a track of any length (`cdac_settle` cmp_memory_lsb). Polarity: outp − outn > 0 when
inp > inn. TRACK arrives as a 0/VDD logic level; one inverter makes trackb (high while converting).

### Sizes
- Track inverter: load about 15 fF (tail switch and hold gates): 55 ps at Wn 1 µm (inv_delay_ss_hot,
  10–50 fF).
- Bias diode, one unit: 10 µA at 2.5 µA/µm, L 1 µm: vgs 0.37–0.41 V, gm/id 13–15 (gmid_nmos_tt,
  gmid_nmos_ss_cold), so the tail needs only about 0.15 V.
- Tail, sixteen units of the diode: 160 µA nominal (eight units, 80 µA, with 28 µm loads, left the
  drawn preamp's pole at 329 MHz and the overload recovery short). Twice the current into half the
  load keeps the gain and the output common mode and halves R·C. Sixteen fingers of 4 µm, the
  diode's width, drawn as two mirrored halves of eight: fingers of 8 µm carry 22 % more at the same
  gate voltage (178.5 against 146.1 µA, an operating point at tt; the model's width dependence),
  which raised a0 to 4.9 and the input's Miller capacitance by 12 fF a side on a first drawing.
- Tail switch (on while converting): 20 µm at 700–1040 Ω·µm (ron_nmos_tt, ron_nmos_ss_hot) is about
  50 Ω, an 8 mV drop at 160 µA. Common-source hold (on while tracking) pulls cs to VDD so the pair's
  Vgs ≤ 0.
- Steering switch (on while tracking): an NMOS from the tail to VDD with its gate on TRACK, so a
  source follower: the tail sits at 0.34–0.67 V while tracking (ss_cold to ff_hot, schematic), near
  its 0.2 V while converting and well inside the mirror's saturation. 4 µm: a wider one (20 µm, tail
  0.47–0.83 V) or a PMOS to VDD (tail 0.93–1.30 V) swings the tail further at each TRACK edge and
  kicks the IBIAS node through the mirror's gate–drain capacitance, which then recovers slowly
  (its capacitance over the diode's gm: about 10 ns by hand), so a 14.3 ns track still differs from a long one: 0.03–0.09 and 0.24–0.26 LSB of memory
  against 0.013–0.030 LSB for 4 µm (a scratch deck of the comparator on two sampled 5.4 pF
  capacitors, schematic, ff_hot, tt, ss_cold; the design notes). The steered current costs
  160 µA × 2/14 of the time, about 27 µW at 1.2 V and 10 MS/s.
- Input pair: W·L = 25 µm² each (σ of the pair's Vth difference √2 · 3.9 mV·µm / 5 µm = 1.1 mV).
  80 µA each at 1.6 µA/µm, L 0.5 µm: gm/id about 19 at tt (gmid_nmos_tt; 22 at half the current), so
  gm·R stays near the 4.1–5.6 that 40 µA into 28 µm loads gave: a0 4.45 at tt (`comp_noise`).
  Drawn as two units a side of two 6.25 µm fingers sharing their drain strip (ABBA), half the drain
  junction of single-finger units. Input per side while converting 247 fF drawn (255 fF in the first
  drawing), 217 fF on the schematic (`comp_noise` cin_ff, tt); 77.7 fF while tracking (89.8 fF in
  the first drawing; `preamp_qin` qin_lin_ff, tt, drawn).
- Loads: rppd 2 × 28 µm (the resistance of 1 × 14 µm, four times the area): 3.65 kΩ at tt
  (`comp_noise` rload_kohm, schematic); about 0.3 V drop, output common mode about 0.78 V at
  ss_hot. Their mismatch (the kit's rsh 1.5 %/√(w·l) and w 0.01 µm/√l per resistor) referred to the
  input by 0.59 mV per 1 % (a scratch bisection, schematic, tt) is about 0.18 mV, against 0.40 mV
  for 1 × 14 µm (review R22); their own capacitance adds about 2 fF a side. The pole has to be well
  above the 50 Ω / 5.4 pF input pole (0.27 ns) for the overload to be gone 3 ns after a +128 LSB step
  (review R12: `comp_delay` recovery_min_lsb): 676 MHz at tt drawn (`comp_noise` pole_mhz; 625 MHz
  in the first drawing).
  Each load is drawn as two 2 × 14 µm segments in series.

## latch (`spice/latch.spice`)

### Operation
Clock buffer (two inverters), StrongARM with NMOS input pair and PMOS precharge, two-inverter
buffers, NAND SR latch. The StrongARM evaluates while CLK is high and resets (all four inner nodes
at VDD) while CLK is low; the SR holds the decision through the reset. q = 1 (qb = 0) when inp > inn
at CLK's rise. The NAND SR: q = NAND(sn, qb), qb = NAND(rn, q); sn follows op, rn follows on, both
high during reset (hold).

### Sizes
- Clock buffer. CLK comes from a 50 Ω source and sees only the first inverter (about 12 fF). The
  second inverter drives the tail (3 µm), four 1 µm precharge gates and the drawn clock wire, about
  25 fF: 45 ps at Wn 4 µm (inv_delay_ss_hot, 20–50 fF rows); the first drives the second and its wire
  (about 25 fF) at Wn 4 µm too. Widths of 1 and 2 µm took 0.23 ns from CLK to cki at tt on the drawn
  cell.
- Offset (review R22). The comparator's σ is the preamp's (pair 1.10 mV, loads 0.18 mV, length and
  current-factor terms about 0.15 mV: 1.13 mV) and the latch's referred to the input. Sensitivities
  of the input offset to a 5 mV shift of one device's threshold (a scratch bisection as
  `comp_offset` does, schematic, tt; not kept): StrongARM input pair 0.22 (1/a0), cross-coupled
  NMOS 0.12–0.19, cross-coupled PMOS 0.02–0.05, precharge and buffers under 0.01. With the first
  latch (pair 12/0.3 µm, cross NMOS 4/0.3, PMOS 3/0.2, tail 2 µm) the latch gave 1.04 mV (0.65 from
  the input pair, 0.80 from the cross NMOS): 1.58 mV on the schematic, 1.89 mV drawn. The latch is
  now sized for about 0.65 mV: σ 1.34 mV over the 30 fixed samples on the drawn cell
  (`comp_offset`; the design notes).
- StrongARM tail: 3 µm. A weaker tail integrates longer at a lower overdrive, so the cross-coupled
  pair's mismatch counts less, but slowly: 1.5 µm took 0.03 mV off σ (1.30 against 1.34 mV drawn)
  and added 0.2 ns of decision time (1.19 against 0.97 ns at ss_hot drawn); 3 µm meets the stretch
  decision time.
- Input pair, driven at 0.75–1.05 V common mode by the preamp: 20/0.4 µm (four 5 µm fingers), W·L
  = 8 µm² each, σ of the Vth difference √2 · 3.9 mV·µm / 2.83 µm = 1.95 mV, about 0.45 mV at the
  input through the preamp's gain; 0.4 µm rather than 0.3 also halves its sensitivity to the kit's
  length mismatch (2 nm a device). About 35 fF of gate on each preamp output.
- Cross-coupled NMOS: 8/0.35 µm (two fingers), W·L 2.8 µm², σ 3.3 mV, about 0.5 mV at the input (it
  switches on while the pair integrates). Longer (4/0.6, 8/0.5) halves its σ but slows regeneration
  (1.17–1.19 ns at ss_hot on the schematic against 0.78) and doubles the PMOS pair's part.
  Cross-coupled PMOS: 4/0.2 µm (two fingers), 0.8 µm², σ 3.5 mV, about 0.16 mV at the input. (The
  sensitivities behind these three were taken with the preamp's gain about 10 % higher, the tail
  mirror of 8 µm fingers; the figures here are scaled to a0 4.45.)
- Buffers between the StrongARM and the SR latch. Each output drives one inverter whose input
  capacitance is the same on both sides at the start of evaluation (both inputs high): a NAND SR
  driven directly loads the two outputs by its state (the conducting side's channel charge), an
  imbalance that made the latch favour its last decision. First inverter Wn 2 µm, Wp 4 µm (2:1): a
  threshold nearer VDD/2 than the 3:1 skew first chosen (0.5/1.5 µm), so that the common fall of
  both outputs while the pair integrates (to about VDD − |Vtp|) does not pull sn and rn low together.
  It drives about 20 fF of drawn wire to the second inverter: from op to opb the first choice took
  0.22 ns at tt and 2/2 µm took 0.40 ns at ss_hot on the drawn cell. The second is skewed low
  (Wn 2 µm) for a fast falling edge into the NAND.
- NAND SR: each output drives the other NAND, one logic input and the drawn wire to the pin (about
  30 fF on the drawn cell): Wp 2 µm, Wn 4 µm (two in series).

## cdac (`spice/cdac.spice`, generated by `spice/gen_cdac.py`)

### Groups and controls
Per side (P and N alike): 8 split bits whose halves "a" and "b" hold 128, 64, ... 1 unit capacitors,
one LSB unit and the RS capacitor of 16 units: 2·255 + 1 + 16 = 527 units. Every unit is its own
cap_cmim instance of 2.5 × 2.5 µm (9.375 fF of area + 0.40 fF of perimeter = 9.78 fF, Cu), so each
group's area and perimeter are exactly N units' (review R2) and each unit draws its own mismatch.
ctl[i] = 1 puts group i's bottom plate at VREF (two inversions: a VDD-domain input inverter, then the
driver inverter between VREF and VSS).

ctl index, side offset o = 0 (P) or 18 (N): o+2k = half "a", o+2k+1 = half "b" of split bit k
(k = 0: 128-unit halves ... k = 7: 1-unit halves), o+16 = LSB unit, o+17 = RS capacitor. Which
step the logic takes on which ctl is in [logic.md](logic.md).

### Sizes
- Drivers (L 0.13 µm) per group size, from `ron_*_ss_hot`: NMOS R·W = 1040 Ω·µm at vs = 0, PMOS
  R·W = 3160 Ω·µm at vs = 1.0 V (gate at 0, VREF source). Target R_on·C_group ≤ 0.3 ns at ss_hot:
  128 units = 1.25 pF → R ≤ 240 Ω → Wn 4.3, Wp 13 µm. Smaller groups scale with their capacitance,
  down to a floor that keeps edges under 0.1 ns. The PMOS has its own well at VREF and is off with
  its gate at VDD > VREF.
- Input inverters: the driver's gate load is about 0.6 fF/µm (cgg/W at L 0.13, gmid_*_tt) ×
  (Wn + Wp), 10 fF for the 128-unit driver; an inverter of Wn 0.6 µm drives that in about 20 ps
  (inv_delay_tt).
- Estimated wiring: 40 fF on each top plate (a 23 × 23 unit array, about 75 µm across); 2 fF per
  bottom-plate group plus 0.15 fF per unit.
- Equalizer (reviews R15, R19, R28): one NMOS, 26/0.35 µm in 11 fingers, that shorts TOPP to TOPN
  during DONE (switches off), so every track starts from vcm; off, its gate is at 0 V. Two bounds
  size it:
  - On: when DONE starts the top plates are back at the last sample (0.05..1.15 V) and converge on
    vcm (0.6 V), so the tail of the settling is at mid-rail, where at ss_cold (1.08 V) an NMOS has
    Vgs ≈ 0.5 V and its source 0.55 V above its body. Near its threshold a longer channel does better:
    vth 0.49 V at L 0.13 µm, 0.40 V at 0.25 µm, 0.36 V at 0.35 µm, and 4.1, 13.3 and 15.1 µA/µm at
    Vgs 0.53 V (gmid_nmos_ss_cold, body at the source). EQ is on for one clock (7.1 ns).
  - Off: at +FS the plates hold 1.10 and 0.10 V, and the channel leaks from TOPP to TOPN from the
    sampling edge to the MSB step (7.64 ns). The held difference moves by twice the charge moved, so
    0.1 LSB is 0.05 × 1.0 V × 9.78 fF = 0.49 fC, 64 nA over the window. The leak is worst at ff, 105 °C; the NMOS's gate is at 0 V whatever VDD
    is, so 1.08 V is no worse than 1.32 V. vgs = 0 rows of gmid_nmos_ff_hot: 3.3 nA/µm at L 0.13 µm,
    14.5 at 0.25 µm, 20.3 at 0.35 µm (vds 0.6 V); with TOPN at 0.10 V the gate is 0.1 V below the
    source, about ten times less.
  The tables leave the trade to a sweep of the device alone (doc/design_notes.md, section "Sampling
  distortion"): the residue after one clock from a 1.1 V difference into 5.9 pF a side at ss_cold,
  and the channel current at ff, 1.08 V, 105 °C with 1.10/0.10 V: at L 0.13 µm 100 µm leave 86 mV
  for 0.056 LSB; at L 0.35 µm 26 µm leave 57 mV for 0.052 LSB, and at L 0.35 µm the gate's area is
  smaller. The benches on the CDAC itself give 54.5 mV (`bootsw_stress` eq_residue_mv, ss_cold, row
  eq_residue ≤ 100 mV) and 0.062 LSB (`eq_leak`, ff_hot at 1.08 V, rows eq_leak and eq_leak_ff_lowv
  ≤ 0.1 LSB); the kit's Cu at bcs is 9 % under nominal, which is most of the difference. The
  transmission gate it replaces (NMOS 20 µm, PMOS 80 µm with its gate at VDD) leaked 0.79 LSB there
  (a copy of `eq_leak` reading both devices): with TOPP at or above VDD the PMOS was on.
  Gate drive: eq → a 0.5/1 µm inverter → a 2/4 µm inverter → the gate, about 70 fF (cgg/W 2.7 fF/µm
  at L 0.35 µm, gmid_nmos_ss_cold): 0.12 ns at ss_cold (inv_delay_ss_cold, Wn 2 µm, 50–200 fF).
  Odd finger count: the outer strips are one drain and one source, so both top plates carry the same
  junction capacitance and its nonlinear charge cancels between the sides. With 26 µm of width on
  the plates instead of 100 µm, each plate carries less: the model's c_track_ff at ss_cold fell from
  5839 to 5802 fF and its gain from 1.0635 to 1.0569 × 512 codes/V.
- CREF: 4 × cap_cmim 40.8 × 40.8 µm = 4 × 2.50 pF = 10 pF on VREF (review R9).

## comparator (`spice/comparator.spice`)
The drawn cell: preamp + latch, each block keeping its own file. q = 1 (qb = 0) when inp > inn at
CLK's rising edge; TRACK high cuts the preamp off.

## sar_adc (`spice/sar_adc.spice`)
The whole converter, `.include`d by the benches; its blocks are the leaf cells. Two bootstrapped
switches sample VINP/VINN onto the CDAC's top plates; the comparator compares TOPP with TOPN on each
rising edge of CLK; the SAR logic (SystemVerilog in d_cosim, with its bridges) takes each decision on
the falling edge and drives TRACK, EQ and the 36 bottom-plate controls; DOUT and EOC are registered
at the end of each 14-clock conversion. The comparator's outputs carry 5 fF each of estimated wiring
to the logic's input pin (and its pin capacitance).

## Layout of the comparator (`layout/comparator.py`)
Run with `$PYTHON_EXE` (KLayout's Python module). One top cell, `comparator`, with the kit's PCells
(nmos, pmos, rppd, ptap1, ntap1, via_stack) as sub-cells: 40.30 × 96.88 µm, 3904 µm² (the
first drawing, review R24: 55.98 × 160.44 µm, 8981 µm²).

Floor plan, bottom to top (seven rows, eight channels):
1. the preamp's PMOS: TRACK inverter and common-source hold;
2. the preamp's bias: the diode on the axis, the tail mirror (two halves of eight 4 µm fingers), the
   tail switch, the steering switch to VDD and the TRACK inverter's NMOS, each as two mirrored halves;
3. the preamp's input pair and its loads;
4. the StrongARM's NMOS: its tail on the axis, the input pair, the cross-coupled NMOS;
5. the StrongARM's PMOS, upside down: cross-coupled pair, output and pair-drain precharge;
6. buffers, NAND SR latch and clock buffer, NMOS;
7. the same, PMOS, upside down.

Each row is a mirror image about the cell's vertical axis x = 0: a device on the left has its
partner mirrored on the right (inp side left, inn side right), lone devices sit on the axis (the
clock buffer's first inverter as two or four fingers, its second inverter and every bias device as
two mirrored halves, so that the wires of the lone nets are their own mirror image).
- Preamp pair: m1 (A, gate inp) and m2 (B, gate inn), each two units of two 6.25 µm fingers whose
  drain strip the fingers share (half the drain junction of single-finger units), in the order
  A B B A (common centroid; the pattern is its own mirror image), with a shorted two-finger dummy at
  each end (gate, source and drain on vss).
- Preamp loads: each of 2 × 28 µm drawn as two 2 × 14 µm segments in series, joined at their lower
  ends (nets mln, mlp, mirrored); beside them one shorted dummy segment a side (both ends on vdd),
  then a substrate tap.
- Wiring, the same for every row: each source or drain strip goes to the channel on its side (above
  an NMOS row, below an upside-down PMOS row), each gate to the other side, on a straight Metal2
  wire to its net's Metal3 track; the drains of an NMOS row and of the PMOS row above it meet in the
  one channel between them. The two nets of a pair that are drawn as mirror images (dp/dn, op/on at
  the drains, opb/onb, sn/rn, sq/sb, q/qb, mln/mlp, the StrongARM's inputs) share one track, one net
  on each half: they have the same neighbours by construction and never lie beside each other. A
  pair that is not mirrored (the ABBA drains outp/outn; the cross-coupled gates, where op's gate
  terminal lies on on's side) gets two tracks, each between two tracks of a supply, and both nets'
  Metal2 wires run to the farther of the two, so they have the same length and cross the same
  tracks. A net with more than one track is joined by a straight Metal4 wire near its terminals,
  the two nets of a pair at mirrored places, a lone net by two mirrored wires.
- Every port of `spice/comparator.spice` and the inner nets outp, outn are labelled on Metal3 in the
  top cell.
- Extracted wiring (signoff's pex, all nets with the supplies): 324 fF (536 fF in the first
  drawing); per net (Magic's Cw, fF, this drawing / the first): op, on 17.3 / 23.0; opb, onb 6.8 /
  20.9; sn, rn 6.5 / 25.5; q, qb 18.5 / 32.3; dp, dn 6.5 / 11.3; outp, outn 16.2 / 27.2; inp, inn 8.4
  / 17.9; cki 24.5 / 44.5; ck1 19.2 / 37.9; cs 31.7 / 66.1.

## Layout of bootsw (`layout/bootsw.py`)
Floor plan, bottom to top: NMOS gate channel | NMOS row | NMOS source/drain channel | PMOS
source/drain channel | PMOS row (mirrored) | PMOS gate channel | capacitor channel 1 | ck, cb |
capacitor channel 2 | cd1, cd2, ch, ca.

Every device terminal rises (Metal1 strip, via stack) to a Metal2 stub that ends on its net's Metal3
track in the channel beside its row; each net's tracks end on its own Metal4 column, placed near the
middle of the net's pins (a first version put every column at the right edge: 380 fF of wiring, and
the kick of p came too late to boost). vout's column is the right edge, the CDAC's side. The boosted
nets g and cbp serve devices at the right end of the rows (ms, mb, mx, mpn, md, mp, mr, mc) and cb
sits above them; the delay-line capacitors sit above the delay line at the left. Ports and the inner
nets that benches probe are labelled on their Metal4 columns.
