# Design notes of opampfreesar

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made
them (bench, corner; all are schematic runs, `signoff sim signoff/opampfreesar.toml BENCH --corner C`).

## CDAC, top level and whole-converter benches

- The first CDAC weights run (benches/cdac_weights.sp, 36 groups switched one at a time) took 61 s
  at tt, 50 s of it loading the devices. Cause: `tran 20p` caps ngspice's step at 20 ps (11,800
  points for 228 ns). Fix: `tran 200p` lets the truncation error set the step (1,836 points, 12 s);
  the 36 steps agree with the 20 ps run within 4 uV. conv7 and startup use `tran 0.1n` for the
  same reason (about 8 min a conv7 run at tt on one thread).
- cdac_settle first failed with "no such vector as v(topp,topn)": a meas inside .control does not
  take a differential node pair. Fix: `let` the differences first and measure those.
- cdac_settle prints err_lsb = 0 at tt: the settled top plates equal the sources exactly, since no
  current flows through the 50 ohm and the switch once settled. Not a fault of the measure; the
  bench also prints the error halfway through the track (err_half_lsb) and the settling time
  constant (tau_ns, 1.12 ns at ss_hot) so that the margin shows.
- The whole converter's time reversal in d_cosim: see "SAR logic" below.
- comp_delay and bootsw_stress took 1 LSB as 1.85 mV (the plan's round figure) while the CDAC's
  code width at the top plate is 1.81 mV (cdac_weights lsb_mv, every corner): the -1/4 LSB recovery
  input was 2 % larger and the droop in LSB 2 % smaller than they are. Fix: both use 1.81 mV
  (ss_hot recovery output -0.47 mV, still right; ff_hot droop 0.194 LSB).

## bootsw (bootstrapped input switch)

Design failures met while building spice/bootsw.spice with benches/bootsw_stress.sp (`signoff sim
signoff/opampfreesar.toml bootsw_stress --corner tt,ss_cold,ss_hot,ff_hot`).

- Plain Abo-Gray discharge, rejected before simulation: with its cascode gate at VDD the cascode
  conducts only with its source below VDD - Vth, so it sees at least vin + Vb - VDD + Vth (1.5-1.6 V
  at ss_cold, vin 1.15 V) however it is stacked. Fix: a latch floating on the boot capacitor turns
  the gate off into cbn (= vin); ground is reached only after that, from vin.
- Delay line of long-channel inverters (L 1 um): the channel charge coupled the input edge into the
  lightly loaded output, 0.29 V above VDD (1.49 V at tt, over 1.5 V at ff_hot). Fix: minimum-L
  inverters, each loaded by a 20 fF cap_cmim.
- Slow, soft turn-off (gate 0.8 ns from vin + Vb to vin + Vth at tt): kick capacitor 31 fF against
  about 9 fF on p gave 0.78 VDD, less than Vb + the rise of cbn, so mp stayed on while a 1.5 um mx
  (body effect at vin 1.15 V) fought it. Fix: ck 152 fF (0.95 VDD), mp 4 um, mx 2 um.
- p stuck above cbp after turn-off: mc (gate g) emptied cbp into VDD while a weak mr (0.3/0.5 um)
  could not bring p down with it; when cbn was grounded p - cbn reached 1.64 V. Fix: mr 2 um, and
  hl (the gate of mn) rises over about 1 ns, so cbn falls slowly enough for p to follow.
- Switch never turned on (conversion 4 at tt, vout stayed at 0.45 V): the downward kick of p coupled
  through mx into cbn, which mn released at the same instant; cbn went to -0.3 V, mx conducted and
  mp had 0.6 V. A second cause: n1, still held low, pulled g down through md. Fix: hl late on both
  edges (cbn stays grounded while the latch flips), n1 = NAND(k, hl) (high from the start of track).
- cbn floated up 0.35 V at turn-off: g's last charge (after mb turned off) went into cbn, which has
  little capacitance to ground, and mx lost drive. Fix: transmission gate mbn/mbp holds cbn at vin
  during the window (gates td and hl).
- droop_lsb first read 0.95 LSB at tt: not leakage but the sampling pedestal, g falling from vin to
  0 V through the switch overlap (1.5 mV at vin 1.15 V, linear in vin, so a gain term). Fix: the
  droop window starts 8 ns after sampling, when g has reached 0 V at every corner.
- Hold reopened when the bench stepped the input 1 ns after sampling (1.1 V/ns): in the turn-off
  window g sits at cbn, which the transmission gate ties to vin, so a falling vin turned the switch
  back on. A 4.9 MHz full-scale sine moves at most 31 mV/ns (0.1 V over the 3.7 ns window at ss_cold),
  below Vth; the bench now steps the input 10-12 ns after sampling.
- Hold leakage 0.22 LSB at ff_hot with an 18 um switch (27 nA measured). Fix: 16 um (0.19 LSB),
  boot capacitor raised from 436 to 603 fF to keep R_on at ss_hot near 100 ohm.

## SAR logic

Design failures met while building rtl/sar_logic.sv, rtl/sar_cosim.sv, spice/sar_logic.spice and
their tests (tests/logic/tb_sar_logic.sv in Icarus 13, tests/cases/cosim_smoke.sp in ngspice 45,
both run by tests/test_logic.py).

- One 49-bit output vector for d_cosim hung ngspice (a 40-bit trial port never returned from the
  first output change). Cause: ivlng passes each port as one 32-bit aval/bval word. Fix: the
  wrapper's output is cut into dout_hi[16:0] and dout_lo[31:0], declared high part first, so the 49
  pins still read as the single vector {eoc, dout[9:0], ctl[35:0], eq, track}, MSB first.
- A vvp file that cannot be loaded stops nothing: d_cosim prints "Unable to open input file" and
  the run goes on with every output at 0, or ngspice hangs (6 of 9 runs, whether its output went
  to pipes, to one file or to two). Fix: the smoke test runs under a time-out and checks
  that track toggles and that the codes come out; a bench using sar_logic must check that track
  toggles, and signoff's time-out catches the hang.
- Bench: 49 unknown outputs 1 ns into reset. Cause: `logic rst_n = 1'b0` is an initial value, not
  an event, so the asynchronous reset never fired before the first falling clock edge. Fix: the
  bench starts rst_n high and pulls it low at 0.2 ns, a real assertion (ivlng does the same: it
  drives the inputs from X to 0 at t = 0).
- Bench: every step check failed ("7 ctl bits changed, 2 expected"). Cause: Icarus 13 miscounts
  $countones of an expression ($countones(a ^ b) gave 14 for 4 set bits). Fix: the XOR goes into a
  variable first.
- Bench took 89 s for 10,443 conversions. Cause: bit-by-bit loops over the outputs on every clock,
  and a message formatted for every passing check. Fix: vector operations, a check macro that
  formats only on a failure, and 6,831 conversions: 8-15 s.
- Yosys 0.69 rejected `return` in a function of sar_logic.sv (syntax error). Fix: the result is
  assigned to the function's name.
- The whole converter's first conv7 run stopped on "Error: time reversal ... in Icarus Shim VPI"
  and "XSPICE time is behind vtime" (76 times in 360 ns). Cause: the 0.5 ns clock-to-output was a
  transport delay inside the Icarus wrapper, so Icarus ran ahead of ngspice's accepted time to
  produce each output; d_cosim then cut ngspice's step back to the output's time, and where ngspice
  then took a shorter step, Icarus stood in ngspice's future. Fix: the wrapper passes the outputs
  straight through and the 0.5 ns is d_cosim's own `delay` parameter, which schedules the output
  change in XSPICE without running Icarus ahead.
- Sampling distortion at the limit: HD3 -66.5 dBc at ss_hot (char/bootsw_sampling.py; limit -66).
  The track-mode output was clean (-85 dBc); the odd error of the held samples was in quadrature
  with the input, i.e. a turn-off instant that moves with vin (about 30 ps per side from mid-scale to
  full scale): at high vin the kick lifted cbn by 0.1 V, and mx, its source on cbn and body-biased,
  then pulled g down slowly. A larger cb (1.2 pF) changed nothing; mx 6 um gained 2 dB but broke the
  turn-on at ff_hot (its channel coupled the downward kick into cbn). Fix: a 200 fF cap_cmim from cbn
  to ground: -75 dBc at ss_hot.

## comparator (preamp + latch)

Design failures met while building spice/preamp.spice, spice/latch.spice and spice/comparator.spice
with benches/comp_delay.sp, comp_noise.sp, comp_offset.sp and preamp_qin.sp (`signoff sim
signoff/opampfreesar.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot`; offset with its 30 samples).

- The latch repeated its last decision (comp_delay, tt: +1 mV, -4 mV and -1/4 LSB decided as the
  compare before, even with 20 mV against it at the latch input). Cause: the NAND SR latch, hung
  directly on the StrongARM outputs, loaded them by its state: on the side whose NAND output is
  low the input NMOS conducts and shows its channel charge, on the other its source floats. A few
  fF more on one output node (estimated, of about 10 fF) made an offset of more than 20 mV at the
  latch input, always toward the last state. Fix:
  each StrongARM output drives one inverter (equal load at the start of every evaluation), a
  second inverter restores the polarity for the NAND SR. Hysteresis now: offset 0.0024 mV with
  the SR starting at 0, -0.0024 mV starting at 1 (tt, the search's 5 uV step).
- Offset sigma 1.88 mV over 30 samples at tt (limit 2.0, budget 1.5) with the first latch (tail
  4 um, pair 8/0.25 um, cross-coupled NMOS and PMOS 3/0.13 um). The preamp alone (DC balance over
  30 seeds) gave 1.38 mV; a latch-alone bisection at 0.93 V input common mode (10 seeds) gave
  6.4 mV at the latch input, 6.4 mV of it from the cross-coupled NMOS alone (mismatch switched off
  elsewhere with mm_ok=0; these block-alone runs were one-off scripts, not kept): at 0.9 V common mode the pair drains its nodes fast, the NMOS
  cross-coupled pair turns on almost at once, and its mismatch enters nearly 1:1. Fix: cross NMOS
  4/0.3 um, pair 12/0.3 um, PMOS 3/0.2 um (latch alone 5.1 mV), then a weak tail, 2 um (3.2 mV) and
  1 um (2.3 mV): a longer integration at lower overdrive. Comparator: 1.33 mV sigma over 30
  samples (1.30 mV with the wire estimate). Cost: decision time at ss_cold 0.76 -> 0.81 (2 um)
  -> 0.94 ns (1 um).
- The first latch noise estimate read 100 mV: .noise at the latch's free DC point with its clock
  high. Cause: that point is the metastable state, both drains of the pair at 0.07 V (triode,
  gm near zero), not the integration phase. Fix: in comp_noise the latch copy's inner output nodes
  are held at VDD by two bench sources, so the tail current flows through the pair in saturation
  as while it integrates; latch's own noise 0.41-0.86 mV, 0.17-0.30 mV total at the input.
- Estimated wire loads (cparasitic, 1.5-5 fF a node) cost 0.04-0.07 ns of decision time
  (1.00 ns at ss_cold, 1.04 ns at ss_hot: the 1.0 ns stretch is missed) and moved the pole at
  ss_hot from 571 to 507 MHz.
- Left open: the tail is 69 uA at ss_cold (0.24 V on it), not 80 uA. Overload recovery is right
  at every corner but thin at ss_hot: 3.0 ns after the +128 LSB step the preamp's output reads
  -0.49 mV (recovery_out_mv) where full recovery gives about -1.8 mV, so about 0.3 mV of the
  overload is left at the input against the 0.46 mV residue. (With the bench's LSB later set to the
  CDAC's measured 1.81 mV, the residue is 0.45 mV and the output -0.47 mV, still decided right.) Cause: two poles of about 0.3 ns in
  cascade, the bench's 50 ohm / 5.4 pF input (plus its 0.3 ns ramp) and the preamp.

## CDAC and sampling benches: review repairs R11, R15-R17, crossed corners, mismatch

Runs named here are schematic runs of `signoff sim signoff/opampfreesar.toml BENCH --corner C -j 1`
unless said otherwise (the crossed corners: `make crossings`; mismatch: `make conv7-mismatch`).

- Top-plate equalizer too weak (review R15): the 2/4 um transmission gate left 23-45 % of the last
  sample between the top plates when the next track started (conv7's waveforms, review). Cause: the
  plates converge on vcm = 0.6 V, where at ss_cold (1.08 V) the PMOS has 43.8 kohm*um and the NMOS
  1.1 Mohm*um (Vgs 0.48 V; ron_*_ss_cold, 0.6 V rows), 184 and 138 kohm*um at 0.54 V: about 11 kohm
  into the two arrays in series, tau near 30 ns against one clock of EQ. Fix (spice/gen_cdac.py):
  NMOS 20 um (9 fingers), PMOS 80 um (21 fingers; odd counts give both plates the same junction),
  inverters 2/4 and 1/2 um for the larger gates. Integrating the tables' conductance from a 1.1 V
  difference over 6.8 ns predicted 40 mV left at ss_cold (0.42 V with 2/4 um); bootsw_stress, now on
  the CDAC itself, measured eq_residue_mv 0.009 (tt), 14.9 (ss_cold), 1.07 (ss_hot), 0.0003 (ff_hot)
  against the row eq_residue's 100 mV. With the planted fault tests/faults/eq_undersized.patch (2/4 um
  again) the row misses: signoff's own fault run (`signoff run signoff/opampfreesar.toml --only faults`,
  stopped once the fault's run had ended) printed 184.3 / 373.7 / 335.8 / 30.2 mV at tt / ss_cold /
  ss_hot / ff_hot, three corners outside. Cost: the gate's junctions and overlap add about 50 fF a
  side: conv7's fitted gain at tt went from 1.051 to 1.061 x 512 codes/V (code full scale 1.88 Vpp).
- The stress budget does not depend on the equalizer with this switch: with EQ never on at ff_hot
  (1.09 V left between the plates; scratch copy of bootsw_stress with veq held at 0) vds_max_v and
  vg_max_v stayed 1.3935 and 1.4702 V (1.3938 and 1.4706 V equalized); at ss_cold the fault's 374 mV
  left them at 1.2223 and 1.2239 V. The vin-referred switch's largest stress is not at track start.
  The row eq_residue therefore keeps the plan's conservative bound (a plate's start offset can add as
  much to the track-start |Vds|, |Vgd|), not a measured sensitivity.
- bootsw_stress loads the switches with the CDAC cell (bottoms in the start state, EQ as the logic
  drives it) and the comparator (its own TRACK, CLK through 50 ohm, IBIAS 10 uA || 1 Mohm || 1 pF, the
  logic's input inverter), instead of the 5.41 pF stand-ins and the 20/40 um stand-in equalizer. The
  hold instance keeps its 5.41 pF stand-in (the droop is the switch's leakage on the held
  capacitance; a lone held plate has nothing to equalize with). Figures, tt / ss_cold / ss_hot /
  ff_hot: vds_max_v 1.263 / 1.222 / 1.229 / 1.394 V, vg_max_v 1.311 / 1.225 / 1.229 / 1.471 V,
  ron_ohm 64.7 / 95.2 / 100.4 / 58.0, droop_lsb 0.0018 / 0.0012 / 0.0062 / 0.195 (in LSB of 1.80 mV,
  cdac_weights' lsb_mv 1.793-1.796 with the new equalizer, was 1.81). About 3 min 10 s of CPU a corner.
- With the equalizer's junctions on the plates the worst DNL from the weights rose from
  0.016-0.032 to 0.031-0.062 LSB (cdac_weights, tt / ss_cold / ss_hot / ff_hot: 0.031 / 0.047 / 0.062 /
  0.045; row cdac_dnl 0.25). The only change was the equalizer; the likely cause, not isolated by a
  run, is its junction capacitance, which changes over the 0.3 V that a 128-unit step moves a
  plate. conv7 at every corner after the change: worst error 0.57 / 0.18 / 0.18 / 0.38 LSB, gain
  1.061 / 1.060 / 1.060 / 1.063.
- cdac_settle read the top plates 0.33 ns before the switch opened, against the ideal source, with a
  linear 200 fF for the comparator (review R11): it could only fail for tau above 2 ns. Now the
  comparator (preamp + latch, its own TRACK, CLK through 50 ohm with 100 ps edges, IBIAS from 10 uA
  || 1 Mohm || 1 pF, the logic's input inverter) sits on the top plates, and the bench reads the held
  differential 2.9 ns after TRACK falls (switches open, preamp on, 0.15 ns before the first compare's
  clock edge), once after the -FS -> +FS step sampled in 14.3 ns and once after an 86 ns track at the
  same level: err_lsb is their difference; the pedestal (held against tracked as TRACK crosses VDD/2)
  is printed apart.
- Its first LSB read 0.60 mV instead of about 1.8 mV: the step of P's LSB unit was read as two
  instants early in a hold, where the held difference still moves by about 1.2 mV over the first
  40 ns (the preamp settling after it turns on) and within each clock (the latch's kickback). Fix:
  the step is made late in the short track's hold (F24-F26) and read as the change of the difference
  averaged over the clock before and the clock after it, less twice the drift from the clock before
  that (the drift is printed as hold_drift_mv_ns; see the crossed corners below for why).
- At the crossing sf the first version stopped in its operating point ("timestep too small" at
  t = 0: floating top plates, boot latches and the SR latch). Fix: the bench starts from 0 V (uic)
  with the supplies and levels ramped over 10 ns, F0 at 30 ns.
- Figures, tt / ss_cold / ss_hot / ff_hot: err_lsb 0.265 / 0.203 / 0.299 / 0.399 (row cdac_settling,
  <= 0.5), pedestal_lsb -6.10 / -5.42 / -6.26 / -6.41, err_half_lsb 0.13 / 1.82 / 2.24 / 0.028,
  tau_ns 0.81 / 1.07 / 1.14 / 0.69, lsb_mv 1.794 / 1.793 / 1.802 / 1.802 (at the held +FS level,
  preamp converting). About 2 min 10 s of CPU a corner. The bench fails for a slow switch: a scratch
  copy with the step's track cut to 2 ns printed err_lsb 71.3 at tt (row missed; earlier version of
  the bench, same read instants).
- Most of err_lsb is not settling but the comparator's memory of the track's length: at ff_hot the
  track had settled to 0.028 LSB halfway, yet the two held values differ by 0.72 mV (0.40 LSB). The
  preamp's tail is off while tracking and its IBIAS node recovers slowly: at TRACK's fall it is at
  0.2696 V after the 14.3 ns track and 0.2744 V after the 86 ns one, and at the read the preamp's
  common source is at 0.676 V and 0.662 V; the conducting pair device's gate charge follows (a debug
  copy of the ff_hot run that wrote these nodes). The converter's tracks all have one length, so in
  conv7 this is a fixed part of the pedestal; in this bench it takes 0.2-0.4 of the row's 0.5 LSB.
  Left to the comparator (e.g. keep the tail current flowing, steered to VDD, while tracking).
- The pedestal, -5.5 to -6.4 LSB at +FS, is mostly the preamp turning on: its common source falls
  from VDD to about 0.6 V and pulls the conducting side's plate down through Cgs. It is a gain term
  for the model (review R17).
- Track-mode and converting input capacitance of the comparator (review R17), schematic,
  `signoff sim ... preamp_qin|comp_noise --corner tt,ss_cold,ss_hot,ff_hot`: qin_lin_ff 67.07 /
  66.59 / 66.80 / 67.36 fF, cin_ff 212.3 / 221.4 / 194.8 / 193.9 fF (tt / ss_cold / ss_hot / ff_hot).
  Both are the comparator's alone; the CDAC's own parasitics (now about 50 fF a side more from the
  equalizer) are the CDAC's, seen in conv7's gain.
- `make conv7` exits non-zero while model_agreement is unmeasured (review R16): `signoff sim` counts
  every row of the named bench in its exit status, and has no option to leave one out; `signoff run
  --only spec` with one row still fails on the pending rows that nothing fails under. Left as it is,
  with an open item. Its run at tt: 9 min 4 s wall, 8 min 56 s of CPU (one thread), codes 50 231 397
  512 654 832 970, gain 1.0612, offset +0.17 LSB, worst error 0.57 LSB, 0.174 mW.
- Mismatch of the whole converter: `make conv7-mismatch` (`signoff sim signoff/opampfreesar.toml
  conv7 --corner tt --samples 5 -j 4`: no row of conv7 has samples, so signoff gives the bench a
  sample row of its own, seeds 1-5 of the kit's mismatch libraries, with the plain tt run beside it),
  schematic, 16 min 8 s wall and 47 min 43 s of CPU for the six runs. Table by benches/conv7_seeds.py:

  | run | codes of the seven levels | gain (x 512 codes/V) | offset (LSB) | worst error (LSB) | power (mW) |
  |---|---|---|---|---|---|
  | tt | 50 231 397 512 654 832 970 | 1.0612 | +0.17 | 0.57 | 0.174 |
  | tt_sample_1 | 50 231 397 513 655 832 970 | 1.0614 | +0.46 | 0.34 | 0.179 |
  | tt_sample_2 | 49 230 396 511 653 830 968 | 1.0600 | -1.10 | 0.18 | 0.171 |
  | tt_sample_3 | 49 230 396 511 653 831 969 | 1.0612 | -0.83 | 0.57 | 0.173 |
  | tt_sample_4 | 49 230 396 512 654 831 969 | 1.0614 | -0.54 | 0.34 | 0.172 |
  | tt_sample_5 | 48 229 395 511 653 830 968 | 1.0614 | -1.54 | 0.34 | 0.175 |

  No seed failed. The offsets spread by 0.75 LSB (sigma of the five), near the comparator's offset
  (comp_offset 1.30 mV sigma, 0.72 LSB of 1.80 mV); the gain moves by 0.0014 and the worst error
  stays at or under 0.57 LSB.
- Crossed corners (outside CI): `make crossings` runs each block's shortest bench, comp_delay,
  preamp_qin, cdac_weights, bootsw_stress and cdac_settle, at six crossings of
  crossings/opampfreesar.toml (sf and fs at 1.2 V, 27 C, typical passives; ff at 1.08 V, 105 C, bcs;
  ss at 1.32 V, 0 C, wcs; ss with bcs passives at 1.08 V, 0 C; ff with wcs passives at 1.32 V,
  105 C), one `signoff sim ... --corner X --samples 0` a run, four at once: 9 min 32 s wall, 34 min
  27 s of CPU for the 30 runs, then 4 min 6 s wall, 12 min 16 s of CPU for cdac_settle's six again
  after the two fixes below. Every row was met at every crossing (table below). What it found:
  - cdac_settle stopped in its operating point at sf: mended in the bench (above).
  - At ff, 1.08 V, 105 C the equalizer leaks between the held plates: +FS puts TOPP at 1.1 V, 20 mV
    above VDD, so the 80 um PMOS, gate at VDD, is weakly on. A DC run of the device alone (ff,
    105 C, 1.1 V to 0.1 V, gate and well at 1.08 V) gave 694 nA (253 nA at L 0.18 um, 151 nA at
    0.25 um; the 20 um NMOS 5.9 nA; the 4 um PMOS of the first build about 35 nA, scaled by width).
    cdac_settle there: hold_drift_mv_ns -0.148 (at most 0.002 in size at the locked corners), and its first LSB
    reading took the drift for part of the step (3.78 mV, outside the bench's 1-3 mV check, row not
    measured); with the drift taken out lsb_mv reads 1.675 (the drift is not quite linear) and
    err_lsb 0.446, met by 0.054. In the converter a plate stays that high only from sampling to the
    MSB step (about 3 ns): some 0.45 mV of the held difference, 0.25 LSB, on codes near +FS at that
    crossing only. Not mended in this window: no node above VDD exists for the PMOS gate, and a
    longer PMOS cuts the leak only about 2.3x at equal on-resistance (L 0.25 um: 151 nA at 80 um,
    and it needs about twice the width); a stack of two was not tried. Open item (for the pending list).

  The table above was first made on the schematics of the first build with the new equalizer. It
  was made again once the comparator and the switch were drawn (both extracted; comparator at 160 uA;
  switch at 9 um; cdac_settle with the comparator's history matched): every row is met at every
  crossing. The smallest margins: hold_droop 0.010 LSB at x_ff_lowv_hot, bootsw_vds 0.078 V at
  x_ss_highv_cold, decision_time 0.17 ns at x_ss_bcs_cold. The equalizer's leak at x_ff_lowv_hot
  shows in cdac_settle's hold_drift_mv_ns (-0.15 mV/ns), not in a missed row. Runs: `make crossings`'s
  runs, one `signoff sim crossings/opampfreesar.toml BENCH --corner CROSSING --samples 0 -j 1` each,
  at these commits of the tree: comp_delay and preamp_qin at e94da18 (the drawn comparator as
  merged), comp_noise at d76bd7b (its defined latch states), bootsw_stress at 5fefcce (the 9 um
  switch), cdac_settle at 26c277e (its matched reference), cdac_weights at 647710a (the CDAC, not
  changed since). Table by crossings/table.py:

  | bench | crossing | figure | limit | value | status (signoff's) | margin |
  |---|---|---|---|---|---|---|
  | bootsw_stress | x_ff_lowv_hot | bootsw_vds (vds_max_v) | <= 1.5 | 1.249 V | pass (met on the schematic) | +0.2513 |
  | bootsw_stress | x_ff_lowv_hot | bootsw_vg (vg_max_v) | <= 1.65 | 1.233 V | pass (met on the schematic) | +0.4173 |
  | bootsw_stress | x_ff_lowv_hot | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.199 V | pass (met on the schematic) | +0.301 |
  | bootsw_stress | x_ff_lowv_hot | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.176 V | pass (met on the schematic) | +0.4737 |
  | bootsw_stress | x_ff_lowv_hot | hold_droop (droop_lsb) | <= 0.25 | 0.2401 LSB | pass (met on the schematic) | +0.009924 |
  | bootsw_stress | x_ff_lowv_hot | eq_residue (eq_residue_mv) | <= 100 | 0.004037 mV | pass (met on the schematic) | +100 |
  | bootsw_stress | x_ff_lowv_hot | ron_ohm | | 163.8 | measured | |
  | bootsw_stress | x_ff_lowv_hot | boot_start_v | | 0.902 | measured | |
  | bootsw_stress | x_ff_wcs_hot | bootsw_vds (vds_max_v) | <= 1.5 | 1.415 V | pass (met on the schematic) | +0.08496 |
  | bootsw_stress | x_ff_wcs_hot | bootsw_vg (vg_max_v) | <= 1.65 | 1.451 V | pass (met on the schematic) | +0.1992 |
  | bootsw_stress | x_ff_wcs_hot | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.397 V | pass (met on the schematic) | +0.1033 |
  | bootsw_stress | x_ff_wcs_hot | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.407 V | pass (met on the schematic) | +0.2427 |
  | bootsw_stress | x_ff_wcs_hot | hold_droop (droop_lsb) | <= 0.25 | 0.1964 LSB | pass (met on the schematic) | +0.05363 |
  | bootsw_stress | x_ff_wcs_hot | eq_residue (eq_residue_mv) | <= 100 | 0.001573 mV | pass (met on the schematic) | +100 |
  | bootsw_stress | x_ff_wcs_hot | ron_ohm | | 104.7 | measured | |
  | bootsw_stress | x_ff_wcs_hot | boot_start_v | | 1.146 | measured | |
  | bootsw_stress | x_fs | bootsw_vds (vds_max_v) | <= 1.5 | 1.288 V | pass (met on the schematic) | +0.2125 |
  | bootsw_stress | x_fs | bootsw_vg (vg_max_v) | <= 1.65 | 1.319 V | pass (met on the schematic) | +0.3314 |
  | bootsw_stress | x_fs | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.285 V | pass (met on the schematic) | +0.215 |
  | bootsw_stress | x_fs | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.293 V | pass (met on the schematic) | +0.3575 |
  | bootsw_stress | x_fs | hold_droop (droop_lsb) | <= 0.25 | 0.1348 LSB | pass (met on the schematic) | +0.1152 |
  | bootsw_stress | x_fs | eq_residue (eq_residue_mv) | <= 100 | 0.01528 mV | pass (met on the schematic) | +99.98 |
  | bootsw_stress | x_fs | ron_ohm | | 119.2 | measured | |
  | bootsw_stress | x_fs | boot_start_v | | 1.026 | measured | |
  | bootsw_stress | x_sf | bootsw_vds (vds_max_v) | <= 1.5 | 1.289 V | pass (met on the schematic) | +0.2109 |
  | bootsw_stress | x_sf | bootsw_vg (vg_max_v) | <= 1.65 | 1.32 V | pass (met on the schematic) | +0.3301 |
  | bootsw_stress | x_sf | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.286 V | pass (met on the schematic) | +0.2141 |
  | bootsw_stress | x_sf | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.285 V | pass (met on the schematic) | +0.3646 |
  | bootsw_stress | x_sf | hold_droop (droop_lsb) | <= 0.25 | 0.1336 LSB | pass (met on the schematic) | +0.1164 |
  | bootsw_stress | x_sf | eq_residue (eq_residue_mv) | <= 100 | 0.004552 mV | pass (met on the schematic) | +100 |
  | bootsw_stress | x_sf | ron_ohm | | 134.5 | measured | |
  | bootsw_stress | x_sf | boot_start_v | | 1.027 | measured | |
  | bootsw_stress | x_ss_bcs_cold | bootsw_vds (vds_max_v) | <= 1.5 | 1.226 V | pass (met on the schematic) | +0.2743 |
  | bootsw_stress | x_ss_bcs_cold | bootsw_vg (vg_max_v) | <= 1.65 | 1.253 V | pass (met on the schematic) | +0.3973 |
  | bootsw_stress | x_ss_bcs_cold | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.193 V | pass (met on the schematic) | +0.3071 |
  | bootsw_stress | x_ss_bcs_cold | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.201 V | pass (met on the schematic) | +0.4491 |
  | bootsw_stress | x_ss_bcs_cold | hold_droop (droop_lsb) | <= 0.25 | 0.1477 LSB | pass (met on the schematic) | +0.1023 |
  | bootsw_stress | x_ss_bcs_cold | eq_residue (eq_residue_mv) | <= 100 | 8.597 mV | pass (met on the schematic) | +91.4 |
  | bootsw_stress | x_ss_bcs_cold | ron_ohm | | 218.6 | measured | |
  | bootsw_stress | x_ss_bcs_cold | boot_start_v | | 0.8894 | measured | |
  | bootsw_stress | x_ss_highv_cold | bootsw_vds (vds_max_v) | <= 1.5 | 1.422 V | pass (met on the schematic) | +0.07826 |
  | bootsw_stress | x_ss_highv_cold | bootsw_vg (vg_max_v) | <= 1.65 | 1.451 V | pass (met on the schematic) | +0.1991 |
  | bootsw_stress | x_ss_highv_cold | bootsw_vds_power_up (vds_first_v) | <= 1.5 | 1.418 V | pass (met on the schematic) | +0.08208 |
  | bootsw_stress | x_ss_highv_cold | bootsw_vg_power_up (vg_first_v) | <= 1.65 | 1.417 V | pass (met on the schematic) | +0.2331 |
  | bootsw_stress | x_ss_highv_cold | hold_droop (droop_lsb) | <= 0.25 | 0.1213 LSB | pass (met on the schematic) | +0.1287 |
  | bootsw_stress | x_ss_highv_cold | eq_residue (eq_residue_mv) | <= 100 | 0.09635 mV | pass (met on the schematic) | +99.9 |
  | bootsw_stress | x_ss_highv_cold | ron_ohm | | 102.9 | measured | |
  | bootsw_stress | x_ss_highv_cold | boot_start_v | | 1.148 | measured | |
  | cdac_settle | x_ff_lowv_hot | cdac_settling (err_lsb) | <= 0.5 | 0.07755 LSB | pass (met on the schematic) | +0.4224 |
  | cdac_settle | x_ff_lowv_hot | cmp_memory_lsb | | -1.058 | measured | |
  | cdac_settle | x_ff_lowv_hot | pedestal_lsb | | -10.81 | measured | |
  | cdac_settle | x_ff_lowv_hot | err_half_lsb | | 2.311 | measured | |
  | cdac_settle | x_ff_lowv_hot | tau_ns | | 1.159 | measured | |
  | cdac_settle | x_ff_lowv_hot | lsb_mv | | 1.702 | measured | |
  | cdac_settle | x_ff_lowv_hot | hold_drift_mv_ns | | -0.146 | measured | |
  | cdac_settle | x_ff_wcs_hot | cdac_settling (err_lsb) | <= 0.5 | 0.09197 LSB | pass (met on the schematic) | +0.408 |
  | cdac_settle | x_ff_wcs_hot | cmp_memory_lsb | | -0.9679 | measured | |
  | cdac_settle | x_ff_wcs_hot | pedestal_lsb | | -7.287 | measured | |
  | cdac_settle | x_ff_wcs_hot | err_half_lsb | | 1.001 | measured | |
  | cdac_settle | x_ff_wcs_hot | tau_ns | | 1.085 | measured | |
  | cdac_settle | x_ff_wcs_hot | lsb_mv | | 1.84 | measured | |
  | cdac_settle | x_ff_wcs_hot | hold_drift_mv_ns | | 0.00616 | measured | |
  | cdac_settle | x_fs | cdac_settling (err_lsb) | <= 0.5 | 0.1229 LSB | pass (met on the schematic) | +0.3771 |
  | cdac_settle | x_fs | cmp_memory_lsb | | -0.8081 | measured | |
  | cdac_settle | x_fs | pedestal_lsb | | -7.227 | measured | |
  | cdac_settle | x_fs | err_half_lsb | | 1.362 | measured | |
  | cdac_settle | x_fs | tau_ns | | 1.078 | measured | |
  | cdac_settle | x_fs | lsb_mv | | 1.819 | measured | |
  | cdac_settle | x_fs | hold_drift_mv_ns | | 0.00658 | measured | |
  | cdac_settle | x_sf | cdac_settling (err_lsb) | <= 0.5 | 0.1318 LSB | pass (met on the schematic) | +0.3682 |
  | cdac_settle | x_sf | cmp_memory_lsb | | -0.7331 | measured | |
  | cdac_settle | x_sf | pedestal_lsb | | -5.912 | measured | |
  | cdac_settle | x_sf | err_half_lsb | | 1.952 | measured | |
  | cdac_settle | x_sf | tau_ns | | 1.122 | measured | |
  | cdac_settle | x_sf | lsb_mv | | 1.819 | measured | |
  | cdac_settle | x_sf | hold_drift_mv_ns | | 0.005376 | measured | |
  | cdac_settle | x_ss_bcs_cold | cdac_settling (err_lsb) | <= 0.5 | 0.2079 LSB | pass (met on the schematic) | +0.2921 |
  | cdac_settle | x_ss_bcs_cold | cmp_memory_lsb | | -0.6672 | measured | |
  | cdac_settle | x_ss_bcs_cold | pedestal_lsb | | -5.878 | measured | |
  | cdac_settle | x_ss_bcs_cold | err_half_lsb | | 10.04 | measured | |
  | cdac_settle | x_ss_bcs_cold | tau_ns | | 1.353 | measured | |
  | cdac_settle | x_ss_bcs_cold | lsb_mv | | 1.802 | measured | |
  | cdac_settle | x_ss_bcs_cold | hold_drift_mv_ns | | 0.003976 | measured | |
  | cdac_settle | x_ss_highv_cold | cdac_settling (err_lsb) | <= 0.5 | 0.1337 LSB | pass (met on the schematic) | +0.3663 |
  | cdac_settle | x_ss_highv_cold | cmp_memory_lsb | | -0.5828 | measured | |
  | cdac_settle | x_ss_highv_cold | pedestal_lsb | | -4.481 | measured | |
  | cdac_settle | x_ss_highv_cold | err_half_lsb | | 1.499 | measured | |
  | cdac_settle | x_ss_highv_cold | tau_ns | | 1.092 | measured | |
  | cdac_settle | x_ss_highv_cold | lsb_mv | | 1.827 | measured | |
  | cdac_settle | x_ss_highv_cold | hold_drift_mv_ns | | 0.002464 | measured | |
  | cdac_weights | x_ff_lowv_hot | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.07776 LSB | pass (met on the schematic) | +0.1722 |
  | cdac_weights | x_ff_lowv_hot | lsb_mv | | 1.793 | measured | |
  | cdac_weights | x_ff_wcs_hot | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.05895 LSB | pass (met on the schematic) | +0.191 |
  | cdac_weights | x_ff_wcs_hot | lsb_mv | | 1.796 | measured | |
  | cdac_weights | x_fs | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.04707 LSB | pass (met on the schematic) | +0.2029 |
  | cdac_weights | x_fs | lsb_mv | | 1.796 | measured | |
  | cdac_weights | x_sf | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.04702 LSB | pass (met on the schematic) | +0.203 |
  | cdac_weights | x_sf | lsb_mv | | 1.796 | measured | |
  | cdac_weights | x_ss_bcs_cold | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.04705 LSB | pass (met on the schematic) | +0.2029 |
  | cdac_weights | x_ss_bcs_cold | lsb_mv | | 1.794 | measured | |
  | cdac_weights | x_ss_highv_cold | cdac_dnl (dnl_max_lsb) | <= 0.25 | 0.04686 LSB | pass (met on the schematic) | +0.2031 |
  | cdac_weights | x_ss_highv_cold | lsb_mv | | 1.797 | measured | |
  | comp_delay | x_ff_lowv_hot | decision_time (t_dec_ns) | <= 1.5 | 0.8612 ns | pass (met) | +0.6388 |
  | comp_delay | x_ff_lowv_hot | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_ff_lowv_hot | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.05664 LSB | pass (met) | +0.1934 |
  | comp_delay | x_ff_lowv_hot | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_ff_lowv_hot | recovery_out_mv | | -1.423 | measured | |
  | comp_delay | x_ff_wcs_hot | decision_time (t_dec_ns) | <= 1.5 | 0.6195 ns | pass (met) | +0.8805 |
  | comp_delay | x_ff_wcs_hot | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_ff_wcs_hot | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.1152 LSB | pass (met) | +0.1348 |
  | comp_delay | x_ff_wcs_hot | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_ff_wcs_hot | recovery_out_mv | | -1.053 | measured | |
  | comp_delay | x_fs | decision_time (t_dec_ns) | <= 1.5 | 0.8178 ns | pass (met) | +0.6822 |
  | comp_delay | x_fs | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_fs | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.05664 LSB | pass (met) | +0.1934 |
  | comp_delay | x_fs | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_fs | recovery_out_mv | | -1.595 | measured | |
  | comp_delay | x_sf | decision_time (t_dec_ns) | <= 1.5 | 0.8231 ns | pass (met) | +0.6769 |
  | comp_delay | x_sf | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_sf | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.05664 LSB | pass (met) | +0.1934 |
  | comp_delay | x_sf | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_sf | recovery_out_mv | | -1.534 | measured | |
  | comp_delay | x_ss_bcs_cold | decision_time (t_dec_ns) | <= 1.5 | 1.333 ns | pass (met) | +0.1667 |
  | comp_delay | x_ss_bcs_cold | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_ss_bcs_cold | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.03516 LSB | pass (met) | +0.2148 |
  | comp_delay | x_ss_bcs_cold | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_ss_bcs_cold | recovery_out_mv | | -1.689 | measured | |
  | comp_delay | x_ss_highv_cold | decision_time (t_dec_ns) | <= 1.5 | 0.7947 ns | pass (met) | +0.7053 |
  | comp_delay | x_ss_highv_cold | overload_recovery (recovery_ok) | >= 1 | 1 1 = right | pass (met) | +0 |
  | comp_delay | x_ss_highv_cold | recovery_margin (recovery_min_lsb) | <= 0.25 | 0.0957 LSB | pass (met) | +0.1543 |
  | comp_delay | x_ss_highv_cold | unresolved_bit_defined (zero_defined) | >= 1 | 1 1 = defined | pass (met) | +0 |
  | comp_delay | x_ss_highv_cold | recovery_out_mv | | -1.201 | measured | |
  | comp_noise | x_ff_lowv_hot | comparator_noise (vn_mv) | <= 0.5 | 0.3495 mV rms | pass (met) | +0.1505 |
  | comp_noise | x_ff_lowv_hot | cin_ff | | 241.8 | measured | |
  | comp_noise | x_ff_lowv_hot | pole_mhz | | 706.4 | measured | |
  | comp_noise | x_ff_wcs_hot | comparator_noise (vn_mv) | <= 0.5 | 0.3272 mV rms | pass (met) | +0.1728 |
  | comp_noise | x_ff_wcs_hot | cin_ff | | 253.2 | measured | |
  | comp_noise | x_ff_wcs_hot | pole_mhz | | 584 | measured | |
  | comp_noise | x_fs | comparator_noise (vn_mv) | <= 0.5 | 0.2394 mV rms | pass (met) | +0.2606 |
  | comp_noise | x_fs | cin_ff | | 260.6 | measured | |
  | comp_noise | x_fs | pole_mhz | | 631.5 | measured | |
  | comp_noise | x_sf | comparator_noise (vn_mv) | <= 0.5 | 0.2356 mV rms | pass (met) | +0.2644 |
  | comp_noise | x_sf | cin_ff | | 250.9 | measured | |
  | comp_noise | x_sf | pole_mhz | | 619 | measured | |
  | comp_noise | x_ss_bcs_cold | comparator_noise (vn_mv) | <= 0.5 | 0.2076 mV rms | pass (met) | +0.2924 |
  | comp_noise | x_ss_bcs_cold | cin_ff | | 246.8 | measured | |
  | comp_noise | x_ss_bcs_cold | pole_mhz | | 674.6 | measured | |
  | comp_noise | x_ss_highv_cold | comparator_noise (vn_mv) | <= 0.5 | 0.2004 mV rms | pass (met) | +0.2996 |
  | comp_noise | x_ss_highv_cold | cin_ff | | 263 | measured | |
  | comp_noise | x_ss_highv_cold | pole_mhz | | 559.6 | measured | |
  | preamp_qin | x_ff_lowv_hot | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.04044 LSB | pass (met) | +0.2096 |
  | preamp_qin | x_ff_lowv_hot | qin_lin_ff | | 91.57 | measured | |
  | preamp_qin | x_ff_wcs_hot | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.03828 LSB | pass (met) | +0.2117 |
  | preamp_qin | x_ff_wcs_hot | qin_lin_ff | | 90.33 | measured | |
  | preamp_qin | x_fs | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.03427 LSB | pass (met) | +0.2157 |
  | preamp_qin | x_fs | qin_lin_ff | | 90.26 | measured | |
  | preamp_qin | x_sf | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.03768 LSB | pass (met) | +0.2123 |
  | preamp_qin | x_sf | qin_lin_ff | | 89.25 | measured | |
  | preamp_qin | x_ss_bcs_cold | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.0359 LSB | pass (met) | +0.2141 |
  | preamp_qin | x_ss_bcs_cold | qin_lin_ff | | 89.19 | measured | |
  | preamp_qin | x_ss_highv_cold | preamp_track_charge (qin_nl_lsb) | <= 0.25 | 0.03661 LSB | pass (met) | +0.2134 |
  | preamp_qin | x_ss_highv_cold | qin_lin_ff | | 88.13 | measured | |

## bootsw: unique hold state and layout

- Second hold state (design review R14). The gate latch (mp/mx, mr/mpn, floating on cb) could hold
  g at 0.60 V with cbp at 0.66 V and p at cbn while TRACK was low: mpn (gate g) kept p low, so mp
  fed g from cbp against the weak clamp md, with 28 uA from VDD through mc, mp, md and n1 (tt).
  Started there by .ic, the unmended switch stayed until the next turn-off (benches/bootsw_stuck.sp
  at tt, run on the unmended netlist by hand: stuck_exit_ns 102.5, margin -16.8 ns, boost 0.644 V,
  28.4 uA). Cause: nothing sets p while holding, and the weak clamp md cannot beat mp (a clamp wide
  enough to win would lift g in the turn-off window, where n1 is still at VDD). Fix: mq1 (gate
  VDD, a cascode off cbp) and mq2 (gate tb) tie p to cbp while holding; mqp (gate hl) holds their
  middle node at VDD from hl falling to hl rising, so no device sees more than cbp - VDD. With mq2's
  gate on hl (first try) the kick of p was fought until hl fell at turn-on: boost 1.043 V instead of
  1.060 V at tt; on tb, 1.059 V. bootsw_stuck, schematic: leaves the state in 2.3 ns (tt) and 4.5 ns
  (ss_hot); boost after it 1.077 V and 0.981 V. With the final kick capacitor and track inverter
  (below): 3.8 and 7.6 ns on the schematic, 4.3 and 8.4 ns extracted.
- First layout (every net's Metal4 column at the right edge of the cell): 380 fF of wiring, 67 fF
  on d1 and td, 60 fF on tb. In cdac_settle on the extracted switch the top plates did not move
  (err_lsb 529 at tt): tb and k fell in 0.4 ns, p was kicked by only 0.44 V while mr (gate g still
  low) pulled it back to cbp, and the latch never flipped. Fix: each net's column near the middle of
  its pins, cb and ck above the switch's end of the rows, the delay-line capacitors above the delay
  line: 174 fF in all.
- Then at ff_hot alone (cdac_settle, extracted: err_lsb 211, the first track never boosted, the
  second late): p was kicked by 0.72 of 1.32 V. Causes: 18 fF of wiring on p (against 8 fF of
  devices estimated), and tb falling slowly (13 fF of wiring on a 0.5 um inverter), so that mq2 was
  still on while k fell. Fix: ck 13 x 13 um (256 fF, was 10 x 10 um), the track inverter 1/2 um
  (was 0.5/1 um). cdac_settle, extracted, all four corners: err_lsb at most 0.026.
- Magic and the kit's tap PCells: ptap1 draws a Substrate (40/0) box, which Magic reads as an
  isolated substrate, and ntap1 draws nBuLay, read as a deep n-well: LVS found the NMOS bodies on an
  untied substrate and the wells on their own nets. Also, a Metal1-Metal2 via placed on a tap's
  diffusion contacts is dropped by Magic. Fix: static copies of the tap PCells without those two
  marker layers, and the via moved onto a Metal1 tongue beside the tap.
- Held-sample droop on the extracted switch (bootsw_stress, hold_droop): 0.79 LSB at tt and 1.07 LSB
  at ff_hot with the first routing, against 0.002 and 0.196 on the schematic. Cause: 6.4 fF from vin
  to vout in the extraction, through which the input's 1.1 V step 10-12 ns after sampling moves the
  held 5.4 pF node (the transistor model has no wiring between its source and drain strips). The
  stubs and tracks of vin and vout ran side by side above ms. Fix, partly: vout's and vin's tracks
  first in their channel (2.7 fF), then ms's vin strips routed down across a poly bar that joins its
  gates, vout's up, and no Metal4 column over ms (1.73 fF): 0.217 LSB at tt, 0.429 LSB at ff_hot,
  still missed there. What is left is the 16 um of facing source and drain Metal1 inside ms's
  interleaved fingers (any finger count faces W of strip), plus the schematic's 0.196 LSB of
  leakage at ff_hot; both scale with ms's width, and a width that meets 0.25 LSB (about 9 um) gives
  about 170 ohm at ss_hot against the 150 ohm budget. Open.
- Startup from the second hold state (benches/startup_stuck.sp): the first try solved the operating
  point through ngspice's transient fallback (gmin and source stepping fail on the whole converter),
  which does not hold .ic values: the mended switch had left the state before the run began, the
  unmended one happened to stay. Fix: rshunt (1 Tohm on every node) lets gmin stepping converge,
  and the .ic values are then held in the operating point. With level A at +0.30 V (as in startup)
  the unmended switch still gave code1 674 against 673 at tt; at +0.80 V (vinp 1.0 V), ss_hot, its
  first code was 809 against 942 (first_good 2), so the row is first_good <= 1.
- The first mend (mq1, mq2 0.3 um each) left the second hold state at tt, ss_cold and ss_hot, but
  held it at ff_hot (bootsw_stuck: exit after the next turn-off, 102 ns, 69 uA; startup_stuck:
  cbp 0.77 V at the first track). Cause: at ff_hot mpn (1 um, gate at 0.6 V) outpulls two 0.3 um
  devices in series. Fix: mq1 and mq2 1 um; extracted, the state is left in 1.6 ns (tt), 1.7 ns
  (ss_cold), 2.8 ns (ss_hot), 1.4 ns (ff_hot).
- Hold droop, attempt 3: the main switch ms narrowed from 16 to 9 um (4 fingers kept, so the
  layout's strip order and routing are unchanged; layout/bootsw.py and spice/bootsw.spice). Both
  parts of the extracted droop scale with W: the vin-vout coupling of the facing source and drain
  Metal1 in ms (extracted C(vin, vout): 1.73 fF at 16 um, 1.15 at 10, 1.06 at 9, 0.97 at 8, i.e.
  0.096 fF/um plus 0.2 fF of routing) and the leakage (schematic droop at ff_hot 0.195 LSB at 16 um,
  0.094 at 9, 0.081 at 8). Extracted droop at ff_hot against W (bootsw_stress): 0.429 LSB at 16 um,
  0.265 at 10 (missed), 0.239 at 9, 0.214 at 8. Not 8 um: the 14.3 ns track then falls about
  0.42 LSB short of the settled value at ss_hot (cdac_settle, extracted: held_b 0.73 mV under the
  16 um run's, where the track settles; err_lsb reads 0.152 only because the comparator's memory of
  the track length, +0.27 LSB at ss_hot, has the other sign). At 9 um the shortfall is about
  0.24 LSB (err_lsb 0.035). A layout with Metal1 only over part of each strip (vin's contacts at the
  bottom, vout's at the top) would cut the facing length further, but Magic's extraction carries no
  diffusion resistance, so the benches would not see what it costs in R_on; not tried.
  Figures with ms at 9 um, extracted / schematic (`signoff sim signoff/opampfreesar.toml BENCH
  --corner C -j 1 --out build/sim-NAME`, `--schematic` for the schematic):

  | bootsw_stress | tt | ss_hot | ff_hot |
  |---|---|---|---|
  | droop_lsb (<= 0.25) | 0.134 / 0.0006 | 0.126 / 0.0018 | 0.239 / 0.094 (met by 0.011) |
  | vds_max_v (<= 1.5) | 1.289 / 1.356 | 1.231 / 1.264 | 1.382 / 1.477 |
  | vg_max_v (<= 1.65) | 1.320 / 1.349 | 1.245 / 1.258 | 1.452 / 1.468 |
  | vds_first_v, vg_first_v | 1.289, 1.289 / 1.335, 1.329 | 1.186, 1.181 / 1.208, 1.203 | 1.382, 1.406 / 1.459, 1.465 |
  | ron_ohm | 126.6 / 109.9 | 200.0 / 168.5 | 109.8 / 99.6 |
  | boot_start_v | 1.027 / 1.093 | 0.880 / 0.951 | 1.112 / 1.188 |
  | eq_residue_mv (<= 100) | 0.009 / 0.009 | 1.03 / 1.05 | 0.0001 / 0.0001 |

  With ms at 16 um the extracted droop was 0.217 (tt) and 0.429 (ff_hot), ron_ohm 72.3 (tt) and
  62.5 (ff_hot). cdac_settle (row cdac_settling, <= 0.5 LSB), extracted / schematic: ss_hot err_lsb
  0.035 / 0.226, tau_ns 1.63 / 1.49; ff_hot err_lsb 0.395 / 0.405, tau_ns 0.93 / 0.88 (16 um,
  extracted, ss_hot: 0.272, tau_ns 1.23). Sampling distortion (char/bootsw_sampling.py ss_hot,
  schematic): HD3 -79.5 dBc, THD+N -79.3 dBc (-75.0 dBc at 16 um; plan <= -66 dBc); tt / ss_cold /
  ff_hot -84.2 / -77.1 / -80.6 dBc (-79.3 / -73.0 / -83.7 at 16 um). bootsw_stuck
  at tt: stuck_exit_ns 1.38 extracted (was 1.6), 1.00 schematic; boost 1.049 / 1.101 V.
  startup_stuck, extracted switch: first_good 1 at tt, ss_hot and ff_hot (row startup_from_stuck).
  A narrower ms lightens the gate side (about 12 fF less; boot_start_v at tt, schematic, 1.093 V
  against 1.074 V), so cb's ratio to it rose. On the schematic at ff_hot the largest |Vds| rose
  from 1.394 to 1.477 V (margin 0.023 V): mr's p to cbp at turn-on with vin 1.15 V. g, and with it
  mb and cbn, rise faster with less gate load, and p, pulled up to cbn through mpn, lags further
  behind. Extracted (the rows' netlist: 18 fF of wiring on p) that pair rose from 1.336 to
  1.373 V, under the largest |Vds|, 1.382 V (the clock nodes hl and tb above VDD), as at 16 um.
  `signoff run signoff/bootsw.toml -j 2`: DRC, LVS, extraction and the planted fault (cb's plates
  swapped, LVS fails) pass; wiring 170.1 fF (bootsw.wiring_fF), area 38.96 x 82.90 um = 3229 um2
  (unchanged: the cell's width is the capacitor rows'); cdac_settle, extracted, err_lsb tt / ss_cold
  / ss_hot / ff_hot 0.258 / 0.015 / 0.035 / 0.395, tau_ns 1.10 / 1.54 / 1.63 / 0.93. Row
  hold_droop met, with 0.011 LSB of margin at ff_hot.


## comparator, drawn (layout/comparator.py; reviews R12, R13)

Runs named below: `signoff sim signoff/opampfreesar.toml BENCH --corner C` on the extracted
comparator unless marked schematic; "main frame" is a scratch copy of that run's comp_delay deck
with the two bisections cut off (same netlist, same measures), used while drawing; not kept.

- The first drawn comparator (80 uA tail, 28 um rppd loads, one track a net and the Metal4 wires
  at the cell's sides) lost the overload recovery: recovery_ok 0 at tt and ss_hot (comp_delay;
  the preamp's output at R7 +2.9 mV and +6.1 mV, of the wrong sign), decision time 0.91 ns at tt and
  1.54 ns at ss_hot; the preamp's pole was 329 MHz (comp_noise, tt), against 495-603 MHz on the
  schematic. Cause: 20-30 fF of wire on each preamp output and ten unshared drains a side, so the
  preamp's time constant (0.48 ns) no longer lies well below the input's 0.27 ns, and the two-pole
  tail of the +128 LSB step outlasts the 3.0 ns. Fix: twice the tail current (16 units) into loads of
  half the length (14 um): the same gain and common mode, half the R*C.
- The drawn latch decided the same way at any input (main frame, tt: op fell first at -10, +1 and
  -1 mV). Cause: the internal clock's track lay beside `on`'s in one channel and kicked it 0.2 V
  above VDD at each rising edge, against 0.01 V on `op`. Fix: the tracks of a zone are ordered so
  that both nets of a pair have the same neighbours, each between two supply tracks; the clock
  buffer and the StrongARM tail are drawn as their own mirror image (two fingers, or two devices
  either side of the axis); every lone net's Metal4 wire is drawn twice, mirrored.
- A systematic offset of -0.42 mV remained (comp_offset, tt, no mismatch), enough to decide the
  -1/4 LSB residue wrong. Cause: the second net of each pair had its track higher in the channel,
  so longer Metal2 wires that crossed more tracks (dn 0.6 fF over dp, outn 1 fF over outp). Fix:
  the Metal2 wires of both nets of a pair run to the farther of the two tracks: every pair within
  0.5 fF, offset -0.03 mV.
- Decision time 1.80 ns at ss_hot (main frame; limit 1.5) with the schematic's drivers. Cause: the
  drawn wires, 20-35 fF on op/on, opb/onb, sn/rn and q/qb against the 2 fF estimates; from op to
  opb alone took 0.40 ns, the clock buffer 0.22 ns. Fix: StrongARM tail 2 um (as before the
  offset trade of the first build), clock buffer 4/8 um both stages, first inverter 2/4 um, NAND
  SR 2/4 um: 1.31 ns at ss_cold and 1.37 ns at ss_hot (comp_delay, `signoff run
  signoff/comparator.toml -j 2`).
- Cost of the drawn cell and of the fixes above: offset sigma 1.89 mV over the 30 seeded samples
  at tt (comp_offset, extracted; limit 2.0), against 1.30 mV on the schematic of the first build:
  a thin margin (the 2 um StrongARM tail, the 14 um loads and the pair at twice the current
  density all add to it).
- Stretch attempt, decision time <= 1.0 ns at ss_cold and ss_hot on the extracted cell: StrongARM
  tail 2 -> 4 um, cross-coupled NMOS 4 -> 8 um, PMOS 3 -> 6 um (drawn as two fingers). Main frame,
  extracted: 1.17 ns at ss_cold and 1.21 ns at ss_hot (from 1.31 and 1.37 ns); recovery right at
  both. Missed by 0.2 ns; not kept (the offset row was not rerun on it). What is left is mostly
  wire: 20-35 fF on each latch net, against 2-3 fF estimated.
- comp_noise on the extracted cell (tt) prints vn_mv 0.238, pole_mhz 625, cin_ff 255, then fails
  its own check of the loads' noise (rload_noise_ratio 1.30): it takes the load resistance from the
  supply current at two operating points, and the .op leaves the SR latches of the comparator and
  of the bench's latch copies metastable (q = qb = 0.54 V), one of which settles differently in
  the two points, so itail_ua reads 248 uA where the tail carries about 147 uA (the schematic's
  run). Not fixed in this step (a .nodeset and a 1 Mohm pull on q did not hold the latches); fixed later, see "comp_noise: defined latch states in every operating point" below. The tail current
  and the load resistance should come from a transient from a defined latch state (as the kit
  notes say for idle current).
- Review R13: `zero_defined` is now judged at the bisected switching input of the R8 compare (to
  1 nV), not at 0 V. It can fail: a scratch copy of the ss_hot deck on the extracted cell that
  reads q 1.5 ns after the rising edge instead of at the capture edge (the R12 search cut out; not
  kept) bisected to -23.3 uV and read q = 0.540 V, VDD/2: zero_defined 0. At the capture edge
  q is at a rail at every corner (below).

Figures of comp_delay after these fixes (`signoff sim signoff/opampfreesar.toml comp_delay
--corner C`, extracted; `--schematic` for the schematic, which has no wire loads now):

| figure | tt extr. | tt schem. | ss_cold extr. | ss_cold schem. | ss_hot extr. | ss_hot schem. | ff_hot extr. |
|---|---|---|---|---|---|---|---|
| t_dec_ns (limit 1.5 slow, stretch 1.0) | 0.82 | 0.48 | 1.31 | 0.78 | 1.37 | 0.78 | 0.63 |
| recovery_min_lsb (limit 0.25) | 0.057 | 0.014 | 0.070 | 0.020 | 0.084 | 0.021 | 0.064 |
| recovery_out_mv | -1.56 | -1.87 | -1.18 | -1.89 | -0.91 | -1.49 | -1.49 |
| zero_defined (q_meta_v) | 1 (0.000) | 1 (1.200) | 1 (0.000) | 1 (1.080) | 1 (0.008) | 1 (1.080) | 1 (1.320) |
| power_uw | 251 | 213 | 199 | 171 | 214 | 184 | 325 |

The extracted t_dec, recovery and power at ss_cold and ss_hot are from `signoff run signoff/comparator.toml -j 2`
(drc, lvs and pex clean: area 8981 um2, comparator.wiring_fF 536.1, all nets with the supplies).

## comp_noise: defined latch states in every operating point

Runs: `signoff sim signoff/opampfreesar.toml comp_noise --corner C -j 2 --out build/sim-noise4`
(extracted comparator) and the same with `--schematic`; scratch copies of the tt deck named
below were run by hand on the same netlist and not kept.

- comp_noise on the extracted cell failed its own check of the rppd loads' noise at tt
  (rload_noise_ratio 1.30, itail_ua 248 where the tail carries about 147 uA). Cause: every
  operating point of the deck ended, directly or after gmin stepping, with the three SR latches
  (the comparator's and the two bench latch copies') metastable, q = qb = 0.54 V, each drawing
  about 0.1 mA through its NAND gates and the inverters that load q and qb; the copies did not
  settle alike in the two points, so the supply-current difference was not the tail current.
  A .nodeset on q and qb alone did not hold (gmin stepping starts with every node shunted to
  ground, where the latch is monostable and symmetric; and Newton from partial starting values
  found the metastable point directly); a pull resistor on q either was too weak (1 Mohm) or,
  at 100 kohm in a scratch copy, held the latch in the opposite state against the pull in one
  of the points. Fix (bench only): starting values (.nodeset) for every node of each latch
  (q low, qb high, the clock buffers, the StrongARM's nodes and the NANDs' inputs at their levels),
  with which Newton converges at every corner without gmin stepping; after every op, .ac and
  .noise run (each solves its own operating point) the bench's inverters that load q and qb must
  carry under 0.5 uA in all (at most 0.03 uA seen, ff_hot; 31 uA when metastable); the t_int
  transient starts from .ic values, checked at t = 0; the tail current is the comparator's own
  supply current (a zero-volt source in its supply pin), converting minus cut off. Any failed
  check prints ERROR.
- The checks can fail: the tt deck without the .nodeset lines printed "latch states: at most
  3.1E-05 A" and ERROR, no figure; with the two rppd loads replaced by noiseless 3.64 kohm
  resistors rload_noise_ratio read 0.0005 and ERROR; with ideal noisy 3.64 kohm resistors it read
  1.000 and rload_kohm 3.640 (the value of the resistor); with the latch copy's clock held low
  the t_int measures failed, their sentinels stayed and ERROR was printed.

| figure | tt extr. | tt schem. | ss_cold extr. | ss_cold schem. | ss_hot extr. | ss_hot schem. | ff_hot extr. | ff_hot schem. |
|---|---|---|---|---|---|---|---|---|
| vn_mv (limit 0.5) | 0.238 | 0.277 | 0.175 | 0.216 | 0.266 | 0.320 | 0.425 | 0.463 |
| vn_pre_mv | 0.147 | 0.203 | 0.132 | 0.182 | 0.181 | 0.253 | 0.191 | 0.265 |
| vn_latch_own_mv | 0.814 | 0.814 | 0.546 | 0.546 | 0.723 | 0.723 | 1.335 | 1.335 |
| a0 | 4.34 | 4.34 | 4.75 | 4.75 | 3.70 | 3.70 | 3.52 | 3.52 |
| t_int_ns | 0.091 | 0.091 | 0.142 | 0.142 | 0.150 | 0.150 | 0.073 | 0.073 |
| rload_kohm | 3.67 | 3.67 | 4.01 | 4.01 | 4.08 | 4.08 | 3.35 | 3.35 |
| itail_ua | 147.4 | 147.4 | 136.1 | 136.1 | 146.2 | 146.2 | 161.6 | 161.6 |
| pole_mhz | 625 | 1215 | 572 | 1109 | 575 | 1145 | 689 | 1370 |
| cin_ff | 255 | 217 | 265 | 224 | 239 | 202 | 237 | 202 |
| rload_noise_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

The schematic of the first build (80 uA into 28 um loads, with wire estimates) gave vn_mv 0.20 tt,
0.17 ss_cold, 0.24 ss_hot, 0.30 ff_hot. Today's schematic has no wires, so its preamp pole is about
twice the drawn cell's and its noise, integrated over the whole preamp bandwidth, is the larger.
The worst is ff_hot, 0.425 mV extracted (margin 0.075 mV), where the latch's own noise
(1.34 mV over a gain of 3.5) dominates; the latch copies are the schematic latch (no wires), whose
short t_int (0.073 ns) is the pessimistic side of this estimate.

## cdac_settle with the drawn comparator: the comparator's memory of a long cut-off

- With the drawn comparator (preamp at 160 uA, review R12) cdac_settle's err_lsb read 0.77 / 0.54 /
  0.72 / 1.10 LSB at tt / ss_cold / ss_hot / ff_hot (`signoff sim signoff/opampfreesar.toml
  cdac_settle --schematic --corner tt,ss_cold,ss_hot,ff_hot`, the bench as the R11 repair left it),
  and 0.60 to 0.98 LSB at four of the six crossed corners (comparator extracted). The switch's track
  had settled in those runs (at ff_hot the tracked difference was 0.32 LSB from its end value 7 ns
  into the track). Cause: the reference, a long track at the same level, also cut the preamp off
  for 86 ns instead of 14.3 ns. While cut off, the tail mirror loses its drain and kicks the IBIAS
  node, which recovers over some 10 ns; the held sample, read with the preamp on, then carries the
  preamp's gate charge at a different bias. The converter cuts the preamp off for 14.3 ns in every
  conversion, so there this term is the same in each; the bench's two reads differed by it and by
  settling together. Fix (benches/cdac_settle.sp): the comparator has its own TRACK, which in the
  long-track reference rises only for the last two clocks, so both reads follow the same comparator
  history and err_lsb is the switch's and CDAC's settling alone; a fourth phase repeats the long
  track with the preamp cut off throughout and prints the difference as cmp_memory_lsb. Extracted
  (comparator and switch), `signoff sim signoff/opampfreesar.toml cdac_settle --corner
  tt,ss_cold,ss_hot,ff_hot -j 4`: err_lsb 0.128 / 0.309 / 0.324 / 0.126, cmp_memory_lsb -0.77 /
  -0.58 / -0.73 / -1.08, tau_ns 1.10 / 1.54 / 1.63 / 0.92 (16 min 55 s of CPU for the four).
- Open: the memory itself. The first conversion after a paused clock or a long reset (a track
  longer than 14.3 ns) is shifted by up to about 1 LSB at the +FS level (cmp_memory_lsb). The mend
  is in the comparator: keep the tail current flowing while tracking, steered to VDD by a second
  switch, so that the mirror's drain and the IBIAS node do not move. Not made in this step (it
  changes the drawn cell); listed in signoff/pending.

## Logic flow

flow/logic_flow.sh (bench `logic_flow`): ORFS on rtl/sar_logic.sv, ihp-sg13g2, 140 MHz, CORNERS slow
fast, 5 % derate; clk_cmp balanced after the tree (review R18). Failures met on the way:

- yosys stopped in ABC: "mkdtemp failed". Cause: TMPDIR pointed at a folder of the work tree that
  did not exist yet. Fix: the script makes `$work/tmp` before the flow.
- The SDC did not read ("47 extra characters after close-brace"). Cause: port names built with
  escaped brackets inside `"..."` in a loop. Fix: `[format {ctl[%d]} $i]`.
- No clock tree at all: CTS-0105 "Net clk already has clock buffer output3. Skipping..." and 0
  clock nets; every register hung on the clock port. Cause: `buffer_ports` puts a buffer of source
  TIMING before clk_cmp, on the clock net, and the tree builder takes that for an existing tree.
  Fix: flow/pre_cts.tcl marks that buffer as netlist; it is then a sink of its own short branch.
- At the tree's estimates the step outputs missed by 0.15-0.16 ns at slow (clock-to-output 0.49 ns:
  flip-flop 0.30, the inverter of a set-type bit 0.06, the port buffer 0.13). Fix: post_cts.tcl
  removes the port buffers before ctl, track and eq (the receiving inverters are 1.2-18 fF).
- `remove_buffers $list` removed every buffer of the design (146, clock port buffer included).
  Cause: it takes instance names as separate words; one list word matched nothing ("instance
  'output32 output31 ...' not found") and an empty set means all. Fix: `remove_buffers {*}$list`,
  and an error if the list is empty.
- After balancing to -0.005 ns in the flow, the routed block's clk_cmp was 0.22 ns late at slow
  (separate session). Cause: in the flow's session with both corners loaded, the generated clock's
  latency at the port is one value for both (the port printed 0.58 ns at slow and at fast, where
  clk's edge at the driving pin was 0.80 and 0.33 ns); the balance was judged on the wrong corner.
  Fix: the balance reads clk's edge at the pin that drives the port, right in any session, and the
  sign-off sessions read the generated clock at the port with one corner loaded.

Result, `signoff sim signoff/opampfreesar.toml logic_flow --corner tt -j 1` at commit 65c4179
(routed, SPEF of 6_final; slow = sg13g2 slow 1.08 V 125 °C, fast = 1.32 V −40 °C Liberty):
setup slack 0.060 ns at slow (0.310 at fast), hold slack 0.177 ns at fast (0.419 at slow), 0
routing violations (the last DRT-0199), 63 registers, 6624 µm² at 51 % utilisation. clk_cmp: 0.116
ns early after the tree (at the flow's estimates); one sg13g2_buf_16 before its port left
-0.009 ns in the flow, and the routed block reads -0.007 ns at slow and -0.007 ns at fast. The
worst setup path is a step output: 0.440 ns from clk_cmp's edge to ctl[2] at slow, derates
included, so the 0.5 ns of d_cosim and the model holds with 0.060 ns to spare (R18); a clk_cmp late
by 0.06 ns, or an output 0.06 ns slower, turns logic_setup_slack negative. Power at typical
(1.2 V, 25 °C Liberty) from the logic bench's 1000 random conversions: 1.12 mW, of which the clock
tree 0.44 mW and the flip-flops' internal power 0.58 mW: more than the analog part (0.30 mW at tt).
Run time 3.3 min of wall clock (ORFS on two cores, then three OpenROAD sessions).
- In CI's run the flow stopped for good in synthesis: yosys and its yosys-abc both asleep at 0 % CPU
  in the abc pass, yosys waiting on the pipe from ABC and ABC on its input. Cause: yosys keeps one
  ABC process and talks to it through pipes, and ABC's readline prompt does not come through when
  TERM is unset or `dumb`, as in CI's empty environment (`make ... synth` at the same paths under
  `env -i`: three hangs of three; with TERM=xterm or vt100 it finished; stdbuf on yosys did not
  help). Fix: flow/logic_flow.sh runs the flow with TERM=vt100.
- Sensitivity, not a row: the SDC's loads are the receiving inverters' gates only (1.2-18 fF);
  the wires between the logic and the CDAC, switches and comparator are not drawn yet. Timing the
  same routed block at slow (flow/timing.tcl with each step output's load raised) gave setup slack
  0.037 / 0.013 / -0.038 ns for 10 / 20 / 40 fF more on every ctl, track and eq: about 2.4 ps a
  fF, so the top level must keep those wires under about 25 fF, or the flow must see them.

## House style of the analog files and the datasheet's frame

- The planted faults (`tests/faults/eq_undersized.patch`, `bootsw_cb_plates_swapped.patch`) carry
  comment lines of `spice/gen_cdac.py` and `layout/bootsw.py` as their context, so a comment-only
  edit there can stop a fault from applying. Fix: the equalizer's constants in `gen_cdac.py` keep
  their comments as they were; both patches still apply (`patch -p1 --dry-run`, `git apply --check`).
- The first timing diagram found no signals in the logic bench's VCD: `$dumpvars(1,
  tb_sar_logic.dut)` writes the ports one scope down (tb_sar_logic, then dut), where the reader only
  looked at the first scope. Fix: `doc/plot_timing.py` takes the first declaration of each name,
  whatever its scope.

## Model (model/adc.py, bench model, conv7's model_err_lsb, make ramp, make spectrum)

Equations. Every quantity is a differential top-plate voltage referred to one top plate's
capacitance while tracking, C_track (charge / C_track): once the switches open the top plates'
charge is conserved, so the sampled charge, the steps and the residue add in this unit, and the
preamp's larger capacitance while converting (C_conv) changes no decision, only the size of the
comparator's offset and noise in this unit (R17: the gain is C_track / (Cu VREF)).
- sample: r0 = h(v) - tau(v) dv/dt + n_kTC; h(v) = a0 + a1 v + a2 v^2 + a3 v^3 fitted to seven held
  DC levels (pedestal, gain, curvature), tau(v) = t0 + t1 v + t2 v^2 fitted to four held ramps
  (the lag and its input dependence); n_kTC ~ N(0, 2kT/C_track) at the corner's temperature.
- steps: r <- r - down_s (D = 1) or r + up_s (D = 0), each measured; mismatch: each half (or RS,
  LSB group) of N units scaled by 1 + N(0, sigma_u/sqrt(N)), sigma_u = 1 %/sqrt(w l) of the
  netlist's unit capacitor (0.40 %), fixed seeds 1..10.
- compare j: D_j = [r_j + sum_{i<j} dir_i e_{s_i}(j-i-1) - vos C_conv/C_track + n_j > 0], dir = +1
  after an up step and -1 after a down step, e_s(n) the residue that step s leaves at the n-th
  compare after it (n = 0, 1, 2; the compare comes T/2 - 0.526 ns = 3.05 ns after the step), n_j ~
  N(0, (vn C_conv/C_track)^2) drawn anew at each compare.
- code: DOUT = {D9..D0} + 32 D_RS - 16, clamped (model/sar.py, as rtl/sar_logic.sv).

Block decks (benches/model_blocks.py, written into the run's folder on signoff's header and
netlist; the same decks run inside the benches model, conv7 and ramp, never shared between them):
- model_sample (both switches, CDAC, comparator; CLK low): eleven samples of five clocks each
  (EQ, TRACK 2 clocks, preamp on 1 clock from TRACK's fall as in the converter, cut off again, read);
  then, preamp cut off, each step's down and up event one clock apart (the weights), and 10 fC
  injected into the plates (C_track).
- model_steps (same cells, preamp converting, CLK at 140 MHz, top plates on 1 Gohm to vcm): 10 fC
  injected (C_conv); for k0, RS, k1, k2, k3: down, two clocks of overload, up, and the preamp's
  differential output at the next three compares and three clocks later, over its gain from the
  LSB's step; the smaller steps take k3's residue in proportion to their size.
- comp_noise and comp_offset as they are (vn_mv from .noise, an estimate; vos_mv untrimmed, which
  at a corner without a mismatch sample is the systematic offset).

Parameters at tt, comparator and switches extracted, `signoff sim signoff/opampfreesar.toml model
--corner tt -j 1` (commit 8f4992c, 3 min 10 s wall, 5 min 19 s CPU), each a printed line of the bench:
lsb_mv 1.830 (top-plate unit), gain 1.0656 x 512 codes/V, c_track_ff 5341, c_conv_ff 5535,
held_pedestal_lsb +0.033, held_curvature_lsb -0.060 and held_cubic_lsb -0.067 (terms at 0.95 V),
lag_ps 745, lag_spread_ps 15.1 (its even part at 0.6 V), settle_k0_lsb -0.036, settle_rs_lsb
+0.004, settle_k1_lsb -0.015, settle_k2_lsb -0.006 (at the first compare after the step),
vos_mv -0.042, vn_mv 0.238, sigma_unit_pct 0.40, preamp_gain 4.02.
Figures (worst of the ten seeds): sndr_db 59.99 (seed 6; 60.30 without mismatch), sfdr_db 70.6,
enob 9.67, inl_max_lsb 0.26, dnl_max_lsb 0.31, corrected_pct 100. The SNDR is set by the comparator
noise estimate (0.135 LSB rms against the quantiser's 0.289) more than by anything else.

conv7 at tt (comparator and switches extracted, `signoff sim signoff/opampfreesar.toml conv7
--corner tt -j 1`, commit 9916399, before the sample deck turned the preamp on): codes 48 230 396
512 655 833 971, model 48 229 396 512 655 833 971, model_err_lsb 1; power_mw 0.3016 = pvdda_mw
0.2543 + pvref_mw 0.0439 + pbias_mw 0.0034; 14 min 22 s wall (the conv7 deck and the block decks
as two processes). With the parameters of commit 8f4992c's model run the same levels give the same
model codes; level 2 (-0.517 V) then lies 0.02 LSB below the model's next transition.

Every corner, `make spectrum` (`signoff sim signoff/opampfreesar.toml model --corner
tt,ss_cold,ss_hot,ff_hot -j 1`, commit 6142457, comparator and switches extracted, 15 min 26 s
wall for the four): figures are the worst of the ten seeds.

| figure (bench model) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db at 4.90 MHz, -1 dBFS (limit 55) | 59.99 | 59.37 | 59.81 | 59.08 |
| sndr_nominal_db (no mismatch) | 60.30 | 59.66 | 59.93 | 59.29 |
| sfdr_db | 70.6 | 64.8 | 69.1 | 75.6 |
| enob | 9.67 | 9.57 | 9.64 | 9.52 |
| inl_max_lsb | 0.26 | 0.34 | 0.32 | 0.31 |
| dnl_max_lsb | 0.31 | 0.31 | 0.31 | 0.31 |
| corrected_pct (stretch, limit 99) | 100 | 100 | 100 | 100 |
| gain, x 512 codes/V (conv7's fit, extracted, README) | 1.0656 (1.065) | 1.0635 (1.063) | 1.0635 (1.063) | 1.0683 (1.068) |
| vn_mv (comp_noise's estimate) | 0.238 | 0.175 | 0.266 | 0.425 |
| lag_ps, lag_spread_ps | 745, 15.1 | 967, 30.8 | 1087, 19.5 | 686, 5.6 |
| held_cubic_lsb (at 0.95 V) | -0.067 | -0.307 | -0.053 | +0.058 |
| settle_k0_lsb, settle_k1_lsb | -0.036, -0.015 | -0.136, -0.091 | -0.040, -0.035 | -0.001, 0.000 |

ff_hot is the worst SNDR (the comparator's noise estimate, 0.425 mV); ss_cold's SFDR is the lowest
(its held cubic term and the largest lag spread). SNDR against input frequency, worst of the ten
seeds (build/spectrum/sndr_vs_fin.md of that run; plot doc/sndr_vs_fin.png):

| fin, MHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.076 | 60.36 | 60.46 | 60.07 | 58.97 |
| 0.618 | 60.31 | 60.33 | 60.13 | 59.11 |
| 1.243 | 60.34 | 60.32 | 59.97 | 58.93 |
| 2.493 | 60.21 | 60.08 | 60.00 | 59.00 |
| 3.738 | 60.14 | 59.84 | 59.86 | 58.97 |
| 4.900 | 59.99 | 59.37 | 59.81 | 59.08 |

make ramp, first run (commit 8f4992c's decks, `signoff sim benches/model_ramp.toml ramp --corner tt
-j 1`, 29 min 47 s wall, 61 min CPU on three processes): ramp_err_lsb 1, one level of 32 off
(+0.70569 V: transistors 896, model 897), none off by more than 1. Failed as a test of the carries:
the levels sat 0.3 LSB either side of each carry code's centre (placed about 511.5 + G v instead of
512 + G v), so both levels of a pair fell inside the same code and no carry was crossed. Fixed in
benches/model_ramp.py: the levels now straddle the transition into each carry code.

make ramp, second run (commit 6142457, `make ramp`, 38 min 50 s wall and 67 min CPU on a machine
loaded by other runs, three processes): all 32 levels straddle their carries (each pair gave codes
c - 1 and c for c = 128, 192, 240, 256, 272, 384, 448, 480, 496, 512, 528, 544, 640, 704, 768,
896) and the model gave the same code at every level: ramp_err_lsb 0, ramp_levels_off 0. The
model's gain in that run's block decks: 1.0656.

Planted fault tests/faults/cdac_rs_half.patch (spice/gen_cdac.py draws the RS capacitor with 8
units a side, a reading of "16 units" as the pair's): checked by hand on a copy of commit 8f4992c
(with ab5e1f4's benches/model_bench.py, which adds MODEL_JOBS) with the patch applied and
`make -B spice/cdac.spice`, `MODEL_JOBS=1 signoff sim signoff/opampfreesar.toml model --corner tt
-j 1` (extracted comparator and switches, 6 min 26 s):
sndr_db 34.72 (row sndr missed, limit 55), sfdr_db 38.2, inl_max_lsb 12.2, dnl_max_lsb 16.4,
corrected_pct 98.85, gain 1.050 (the array is 16 units smaller). The other corners were not run by
hand; signoff's [[fault]] reruns the row at all four.

What failed on the way:
- First deck split: one deck of 630 ns held the weights, both capacitances and the settling, with
  the comparator clocked throughout, and took 4.5 minutes alone. Cause: about 0.45 s of CPU per
  simulated ns with the clocked comparator and the CDAC's 1054 unit instances (each cap_cmim has
  its own series-resistor node). Fix: the weights and C_track moved into the sampling deck (no
  clock, preamp cut off), settling simulated for the steps of 32 units and more: two decks of
  about 600 and 320 ns, 3 min 10 s wall for the bench at tt.
- KLU for the transient (`.option klu`): no faster on the sampling deck (stopped after 1 min 45 s
  of CPU, the sparse run took about 2 minutes). Not used.
- Sampling deck with the preamp cut off throughout: gain 1.0661 against conv7's fitted 1.0650, and
  conv7's level 2 came out 229 in the model against 230 (model_err_lsb 1, met by one code). Cause:
  the preamp turns on as TRACK falls and draws charge through the switch that is still opening
  (R17: about 80 ps of overlap at tt). Fix: the preamp turns on with TRACK's fall and is cut off
  again a clock later, before the read; the gain became 1.0656.
- Five-clock sample slots instead of the converter's fourteen (a shorter hold for the boot
  capacitor): checked against a run with six-clock slots (TRACK 2, hold 3, EQ 1; lag 749.2 ps
  against 749.5 ps, fitted held terms within 0.015 LSB). Not checked against fourteen.

## Datasheet and the model's plots (doc/datasheet_table.py, doc/plot_model.py)

- doc/datasheet_table.py refused the drawn cells' own run folders: signoff writes the netlist column
  of values.csv as "layout" in a configuration of kind analog (build/signoff/bootsw), where the
  script took only "configured" and "schematic". Fix: "layout" is read as extracted.
- The same column reads "schematic" for every command bench (conv7, model) and for a deck with one
  schematic block beside extracted ones (cdac_settle), although signoff's cells.spice of those runs
  lists the comparator and the switch as "extracted by Magic"; the table would have called conv7's
  and the model's rows schematic. Fix: the source names the cells that the run's cells.spice lists
  as extracted; a command bench with cells and no cells.spice fails.
- The model's SFDR, ENOB, INL and DNL and conv7's gain and power by pin have no row, so values.csv
  does not hold them. Fix: the script reads them from the corner's command.log of the same run
  (the last `name = value` line; a missing or garbled line fails) into a second table.
- doc/model_inl_dnl.png: the model's linearity ramp takes 16 points an LSB, so its DNL reads in steps
  of 1/16 LSB (about ±0.06 LSB of quantisation on every code); said beside the plot.

## CI with the model and the flow

- First run of `.ci/run` with the three configurations at once (the converter's on eight cores,
  each drawn cell's on two): about 20 ngspice processes on the 8 cores, since conv7 and model run
  two each. comp_delay at both slow corners in `signoff/comparator.toml` and conv7 at every corner
  ran past signoff's 30 minutes a run and gave no value. Cause: CPU shared four ways; conv7 alone
  takes 14 minutes and comp_delay 10. Fix: `minutes = 45` on the long benches (conv7, startup,
  startup_stuck, comp_delay, cdac_settle), and the converter on six, then eight cores.
- Second run: logic_flow hung in synthesis (the ABC trap in the "Logic flow" section). The run was
  stopped by hand once that was seen, before comp_delay at ff_hot and the planted faults had run;
  every other bench had given its figures, the same as the run that followed.

## Sampling distortion at ss_cold (review R31) and the equalizer's leak (reviews R19, R28)

Runs named here: `signoff sim signoff/opampfreesar.toml BENCH --corner C -j 1` (switch and
comparator extracted, CDAC schematic), at the commit that carries this section unless said
otherwise. "Scratch" runs are the model's sampling deck (`benches/model_blocks.py` sample_deck)
cut to its eleven held samples, on the cells file of a model run with the switch's devices edited
in the extracted netlist (new wiring not extracted), and single-device decks; they were not kept.

What the model said before (CI's run of 4588027; hd3 computed here from the printed held_cubic_lsb
and lag_spread_ps with `model.adc.hd3_sample_db`): hd3_sample_db 71.8 / 65.4 / 69.6 / 80.2 dB at
tt / ss_cold / ss_hot / ff_hot. At ss_cold the lag term alone gives 65.6 dB and the cubic alone
77.7 dB: the input-dependent lag, not the charge injection, broke the −66 dBc budget.

- Cause of the lag spread (scratch, ss_cold, the drawn switch as it was): 31 ps between the lag at
  v = 0 and at ±0.6 V. 9 ps of it is tracking (vin − vout just before TRACK falls: 903 ps at 0 V,
  906 and 918 ps at ∓0.6 V), the rest is the turn-off instant. g − vout took 125 ps to fall from
  0.8 to 0.3 V at vin 0.125 V, 207 ps at 1.075 V and 231 ps at 0.6 V: g falls toward cbn, which g's
  charge lifts by 0.06–0.12 V, most at mid-rail, where the transmission gate mbn/mbp holds cbn
  least at 1.08 V, 0 °C. A turn-off slowest in the middle of the range is an even error in the
  instant, which a differential pair of switches turns into a third harmonic through dv/dt.
- The held cubic at ss_cold (−0.31 LSB at 0.95 V) is partly a settling shortfall: the high side's
  switch conducts about 1.3 ns later than the low side's at the start of track (g sits at VDD and
  cbn is grounded by mn until hl falls), and its R_on at vin 1.075 V was about 250 Ω (boost 0.94 V):
  it ended 0.38 mV short. With the preamp held cut off the cubic was −0.38 LSB: the preamp's
  turn-on is not its cause.
- Attempts, scratch at ss_cold (lag spread ps, held cubic LSB at 0.95 V, hd3_sample_db dB):

  | change from the drawn switch | lag spread | cubic | hd3 |
  |---|---|---|---|
  | none | 30.8 | −0.31 | 65.4 |
  | mx 4 µm | 19.4 | −0.36 | 68.8 |
  | mx 6 µm | 18.1 | −0.38 | 69.2 |
  | mx 6 µm, k's inverter 8/16 µm | 17.6 | −0.35 | 69.5 |
  | mx 6 µm, mbn/mbp 5 µm | 24.1 | −0.40 | 67.1 |
  | mx 6 µm, ca 400 fF | 13.8 | −0.39 | 70.8 |
  | mx 6 µm, cb 1.02 pF | 14.8 | −0.29 | 71.1 |
  | mx 8 µm, cb 1.02 pF | 13.9 | −0.30 | 71.4 |
  | mx 6 µm, cb 1.35 pF | 14.0 | −0.27 | 71.6 |
  | mx 6 µm, cb 1.02 pF, ca 296 fF | 11.3 | −0.29 | 72.9 |
  | mx 6 µm, cb 1.02 pF, mbn/mbp 1 µm | 11.3 | −0.25 | 73.2 |
  | mx 6 µm, cb 1.02 pF, ca 296 fF, mbn/mbp 1 µm | 9.7 | −0.25 | 74.2 |

  Failed on the way: a faster gate alone (mx 6 µm) took the spread to 18 ps but raised the cubic;
  a stronger transmission gate (5 µm) made the spread worse (it holds cbn at the ends of the range,
  not at mid-rail); a 400 fF anchor delayed the high side's track start (cbn charged later through
  mb) and raised the cubic to −0.39 LSB. Kept, the last row: mx 6 µm in two fingers, cb 26 × 26 µm
  (1.02 pF), ca 14 × 14 µm (296 fF), mbn and mbp 1 µm. With the same sizes the scratch gave 78.7,
  79.7 and 85.8 dB at ss_hot, tt and ff_hot. layout/bootsw.py redrawn with these sizes (cell
  44.96 × 91.40 µm = 4109 µm², was 38.96 × 82.90 µm; `signoff run signoff/bootsw.toml --only
  drc,lvs,pex`: DRC clean, LVS match, wiring 181.1 fF, was 170.1 fF; vin–vout 1.058 fF and g–vout
  0.075 fF as before); on its extraction the scratch gave 74.1 dB at ss_cold, 79.3 at ss_hot.
- The equalizer, off, leaked through its PMOS (review R19): at ff, 1.08 V, 105 °C the plates at +FS
  put TOPP at VDD or above it, and the 80 µm PMOS with its gate at VDD conducted. A copy of the new
  bench eq_leak on that CDAC, reading both devices' channel current, gave 0.79 LSB (445 nA of PMOS,
  6 nA of NMOS over the 7.64 ns window). No node above VDD exists for a PMOS's gate, so the
  equalizer became one NMOS with its gate at 0 V when off.
- The review's hand estimate (an NMOS of at least 37 µm reaches 100 mV in 6.8 ns at ss_cold) did not
  hold at the minimum length. Single-device decks: the residue after 6.6 ns of EQ from 1.15/0.05 V
  into 5.9 pF a side at ss_cold (gate from an inverter pair), and the channel current at ff, 1.08 V,
  105 °C with 1.10/0.10 V and the gate at 0 V, in LSB over 7.64 ns of 9.78 fF · 1.0 V:

  | L µm | W µm | residue mV | leak LSB |
  |---|---|---|---|
  | 0.13 | 37 | 175 | 0.017 (10.8 nA) |
  | 0.13 | 100 | 86 | 0.056 |
  | 0.13 | 200 | 34 | 0.145 |
  | 0.18 | 50 | 59 | 0.056 |
  | 0.25 | 30 | 65 | 0.047 |
  | 0.25 | 40 | 34 | 0.069 |
  | 0.35 | 22 | 80 | 0.042 |
  | 0.35 | 26 | 57 | 0.052 |
  | 0.35 | 28 | 47 | 0.057 |
  | 0.35 | 30 | 39 | 0.062 |
  | 0.5 | 30 | 35 | 0.067 |

  (The 37 µm row at L 0.13 µm: 17 fingers; the others 11 or 21.) Near mid-rail the longer channel's
  lower threshold gives more current for the same leak. First choice 28/0.35 µm: on the CDAC,
  eq_residue_mv 46.0 at ss_cold and eq_leak_lsb 0.068 at ff, 1.08 V (0.032 LSB of margin); 26/0.35 µm
  shares the margins more evenly: 54.5 mV and 0.062 LSB.
- The planted fault tests/faults/eq_undersized.patch now writes the new equalizer 2.4 µm wide (the
  width of one of its eleven fingers as the total): the single-device deck leaves 622 / 647 / 387 /
  239 mV at ss_cold / ss_hot / tt / ff_hot, every corner over eq_residue's 100 mV.
- Figures after the change, tt / ss_cold / ss_hot / ff_hot (runs in build/t/, one corner each, -j 1):

  | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|---|
  | hd3_sample_db (model) | ≥ 66 | 79.60 | 74.09 | 76.97 | 83.36 |
  | sfdr_db, worst seed (model) | — | 72.95 | 71.25 | 72.03 | 73.02 |
  | sndr_db, worst seed (model) | ≥ 55 | 60.16 | 60.45 | 59.98 | 58.89 |
  | held_cubic_lsb / lag_spread_ps (model) | — | −0.114 / 5.46 | −0.254 / 9.70 | −0.167 / 7.20 | −0.119 / 2.67 |
  | gain, × 512 codes/V (model) | — | 1.0587 | 1.0569 | 1.0568 | 1.0612 |
  | eq_leak_lsb (eq_leak) | ≤ 0.1 | 0.00029 | 0.0000044 | 0.0030 | 0.0637 |
  | eq_leak_na (eq_leak) | — | 0.19 | 0.003 | 2.08 | 36.7 |
  | eq_residue_mv (bootsw_stress) | ≤ 100 | 0.064 | 54.5 | 30.4 | 0.0025 |
  | vds_max_v / vg_max_v (bootsw_stress) | ≤ 1.5 / 1.65 | 1.287 / 1.319 | 1.246 / 1.249 | 1.250 / 1.249 | 1.381 / 1.451 |
  | vds_first_v / vg_first_v (bootsw_stress) | ≤ 1.5 / 1.65 | 1.286 / 1.277 | 1.190 / 1.195 | 1.179 / 1.173 | 1.382 / 1.404 |
  | droop_lsb (bootsw_stress) | ≤ 0.25 | 0.134 | 0.124 | 0.131 | 0.240 |
  | ron_ohm at vin 1.09 V (bootsw_stress) | — | 112.3 | 163.6 | 174.2 | 103.4 |
  | boot_start_v (bootsw_stress) | — | 1.052 | 0.820 | 0.802 | 1.158 |
  | err_lsb (cdac_settle) | ≤ 0.5 | 0.113 | 0.190 | 0.206 | 0.116 |
  | tau_ns (cdac_settle) | — | 1.04 | 1.44 | 1.54 | 0.89 |
  | stuck_exit_ns / boost_v (bootsw_stuck) | ≤ 85.7 / — | 1.51 / 1.098 | 1.65 / 0.994 | 2.77 / 0.995 | 1.20 / 1.172 |

  eq_leak at ff_hot with VDD 1.08 V (row eq_leak_ff_lowv): 0.0620 LSB, 35.9 nA. Before the change
  (README, CI's run of 4588027): sfdr_db 70.6 / 64.8 / 69.1 / 75.6, err_lsb 0.128 / 0.309 / 0.324 /
  0.126, droop_lsb 0.134 / 0.121 / 0.126 / 0.239, ron_ohm 127 / 194 / 200 / 110. hold_droop keeps
  0.010 LSB of margin at ff_hot, as before: the switch's leak did not change (ms as it was). The
  model's worst-seed DNL reads 0.375 LSB at tt, ss_hot and ff_hot (0.31 before), one step of its
  1/16 LSB ramp.
- Whole converter and the CDAC with the new switch and equalizer (same runs' folders): conv7 at
  ss_cold codes 52 232 397 512 654 830 968, the model's the same (model_err_lsb 0), max_err_lsb
  0.42, gain 1.0566, 0.258 mW; at ff_hot codes 50 231 397 512 654 832 970, the model's 969 for the
  last level (model_err_lsb 1, its limit; 0 before), max_err_lsb 0.57, gain 1.0612, 0.369 mW.
  conv7 at tt and ss_hot, and startup, were not run. startup_stuck: first_good 1 at ss_hot and
  ss_cold (row startup_from_stuck). cdac_weights (`--samples 0`): dnl_max_lsb 0.0160 / 0.0158 /
  0.0154 / 0.0158 at tt / ss_cold / ss_hot / ff_hot (0.031–0.062 with the transmission gate),
  lsb_mv 1.808 (1.793–1.796 before); the 30-sample mismatch row was not run.
- The planted fault, by hand on a copy of this commit with tests/faults/eq_undersized.patch applied
  and `make -B spice/cdac.spice` (`signoff sim ... bootsw_stress --corner C -j 1`): eq_residue_mv
  318.4 at tt and 590.3 at ss_cold, row eq_residue missed; the stress rows stay met (1.289 / 1.319 V
  at tt). ss_hot and ff_hot were not run by hand; signoff's [[fault]] reruns the row at all four.

## comparator: offset margin, memory of a long cut-off, compact redraw (reviews R22, R23, R24)

Runs named below: `signoff sim signoff/opampfreesar.toml BENCH --corner C` (comparator and switches
extracted) or `signoff run signoff/comparator.toml`, at the commit named; "scratch" is a copy of a
bench deck run by hand with ngspice on the same models and header (one thread each, not kept):
offset bisections with a small voltage source in series with one device's gate, "main frame"
copies of comp_delay without its two bisections, and a memory deck (below).

### The memory of a long cut-off (R23)
- Scratch memory deck: the comparator on two 5.4 pF cap_cmim sampled at vcm ± 0.5 V by switches
  that open 80 ps before TRACK falls (ideal switches: a check, not a bench), clocked as in a
  conversion; it reads the held difference 2.9 ns after TRACK falls, after a track of 2 clocks and
  one of 12 clocks. On the first build's schematic it gave −1.22 LSB at ff_hot and −0.88 at tt,
  against cdac_settle's −1.20 and −0.86: the mechanism is all in the comparator. The IBIAS node
  read 0.2637 V at the end of the short track and 0.2743 V at the end of the long one (ff_hot).
- Tried, schematic, ff_hot / tt / ss_cold: a PMOS from the tail to VDD, gate on trackb (4 and
  20 µm): the tail sits at 0.93–1.30 V while tracking, memory 0.24–0.26 LSB; an NMOS follower, gate
  on TRACK, 20 µm: 0.47–0.83 V, 0.03–0.09 LSB; 4 µm: 0.34–0.67 V, 0.013–0.030 LSB. The further the
  tail swings at each TRACK edge, the more it kicks the IBIAS node through the mirror's gate–drain
  capacitance, and IBIAS recovers slowly (about 10 ns by hand: its capacitance over the diode's
  gm; at ff_hot with the PMOS it still read 3.4 mV apart after the short and the long track). Kept: the 4 µm NMOS follower.
- Failure on the way: comp_noise's tail current is the supply current converting minus cut off;
  with the tail steered to VDD it read −35 µA and the bench printed ERROR (rload_kohm negative).
  Fix (bench): the cut-off operating point is taken without IBIAS as well, so nothing flows in the
  tail there; its figures on the first build's schematic came back unchanged (vn_mv 0.277, a0 4.34,
  pole 1215 MHz, cin 217 fF at tt).
- Result, `cdac_settle --corner tt,ss_cold,ss_hot,ff_hot -j 1` at fc058b6 (tail mirror of 8 µm
  fingers, below): cmp_memory_lsb 0.033 / 0.012 / 0.034 / 0.064 LSB (−0.77 / −0.58 / −0.73 / −1.08
  before), now a project row ≤ 0.25 at every corner printed as a magnitude; err_lsb 0.076 / 0.268 /
  0.298 / 0.080. On the final cell (b9a82b5): 0.009 / 0.014 / 0.012 / 0.050 LSB, err_lsb 0.088 /
  0.285 / 0.312 / 0.082, tau_ns 1.10 / 1.54 / 1.63 / 0.93 (table at the end of this section).

### The offset (R22)
Budget on the schematic (scratch bisections at tt): the preamp pair 1.10 mV, its 1 × 14 µm loads
0.40 mV, length and current-factor terms about 0.15 mV; the first latch 1.04 mV referred to the
input (input pair 0.65, cross-coupled NMOS 0.80, PMOS 0.13): 1.56 mV in all, 1.58 mV from comp_offset's
30 samples of that schematic, 1.89 mV drawn. With the preamp alone at 1.17 mV, σ ≈ 1.3 mV leaves
the latch about 0.6 mV: a factor of 1.7 from the latch, whose input pair is divided only by the
preamp's gain (0.22 mV per mV). Latch variants (schematic; σ estimated from the sensitivities;
decision time from the main frame at ss_hot, first build's preamp unless marked):

| latch (input pair; cross NMOS; cross PMOS; tail) | latch part, mV | t_dec ss_hot, ns |
|---|---|---|
| 12/0.3; 4/0.3; 3/0.2; 2 µm (first build) | 1.04 | 0.78 |
| same, tail 1 µm | 0.92 | 0.97 |
| same, cross NMOS 8/0.5 | 0.85 | 1.19 |
| same, cross NMOS 4/0.6 | 1.00 | 1.17 |
| same, cross NMOS 8/0.3 | 0.89 | 0.95 |
| 16/0.4; 4/0.3; 3/0.2; 2 µm | 0.93 | 0.84 |
| 16/0.4; 8/0.3; 4/0.2; 2 µm | 0.86 | 0.88 |
| same, tail 1.5 µm | 0.83 | 0.92 |
| same, tail 1 µm | 0.70 | 1.09 |
| 20/0.4; 8/0.35; 4/0.2; 1.5 µm | 0.74 | 0.96 |
| same, with 2 × 28 µm loads (*) | 0.60 | 0.96 |
| same, tail 3 µm, 2 × 28 µm loads (*; kept) | 0.66 | 0.82 |

(*) With the tail mirror of 8 µm fingers, whose 22 % more current raised the preamp's gain by about
13 % (below); with the kept 4 µm fingers the latch's part is about 10 % larger.

The loads' 2 × 28 µm (the same resistance, four times the area) took their part from 0.40 to
0.18 mV and also lowered the latch's sensitivities (its input moves more slowly). A preamp gain
raised by 14 % (16 µm loads) would have taken the latch part down by as much, but it adds 11 fF of
Miller capacitance to each top plate while converting (comp_noise cin_ff 217 → 228 fF, schematic),
which the drawn CDAC's gain budget (R27) has no room for; not taken. Drawn, over the 30 fixed
samples at tt (`comp_offset --samples 30`): σ 1.302 mV with the 1.5 µm tail (865dc32), 1.336 mV
with 3 µm (fc058b6).

### The compact redraw (R24)
- The first drawing's wiring came from one row a device type with a full-width Metal3 channel on
  each side, a supply track between the two nets of each pair, every net's track per zone, and
  Metal4 wires joining channels across the whole height. Now: seven rows; each PMOS row is drawn
  upside down above its NMOS row, so both rows' drains meet in one channel; the two nets of a
  mirrored pair share one track, one on each half (same neighbours by construction, no track
  beside its partner); the preamp's bias row sits next to its pair, the loads in the pair's row;
  the preamp pair as two-finger units sharing the drain. 40.30 × 96.88 µm = 3904 µm² (8981 before),
  324 fF of wiring (536), op/on 17.3 fF, q/qb 18.5 fF, outp/outn 16.2 fF (per net in doc/circuits.md).
  With the first latch's sizes the main frame read 1.00 ns at ss_hot and 0.99 ns at ss_cold
  (1.37 / 1.31 before).
- DRC: Sal.b (SalBlock space 0.42 µm) between the loads, drawn 0.8 µm apart like the transistors.
  Fix: 1.0 µm between rppd.
- The redraw decided with a systematic offset of +0.21 mV (comp_offset at tt without mismatch, on
  the extracted netlist; +0.20 at ss_hot; the schematic +0.007), and comp_delay's recovery-margin
  search then failed at both slow corners ("did not close inside −2..0 LSB": the offset decided the
  −¼ LSB residue right at every trial). Cause: a scratch run with the wiring of op, on, dp and dn
  removed read −0.03 mV, and op carried 0.11 fF more than on: the cross-coupled gates' two tracks
  lie at two heights (op's gate terminal is on on's side, so they cannot share one), and each net's
  Metal4 wire ran only over its own tracks, so op's was 1.3 µm longer. Fix: both wires of a pair
  span the union of their heights; op and on 17.26 fF each, offset +0.032 mV at tt, +0.027 mV at
  ss_hot (96462d9).
- The redraw drew the tail mirror as two halves of four 8 µm fingers (the first drawing had sixteen
  of 4 µm, the diode's width), and the schematic followed (ng 16 → 8). comp_noise on the drawn cell
  (96462d9, every corner) then read itail 181 µA at tt (149 before), a0 4.91 (4.34) and cin_ff
  267 fF (255): 12 fF more on each top plate while converting, through the pair's Miller
  capacitance, where the drawn CDAC's gain budget (R27) has none to give. Cause: the model's width
  dependence; at the same gate voltage 8 × 8 µm carry 178.5 µA and 16 × 4 µm 146.1 µA (an operating
  point at tt). Fix: back to sixteen 4 µm fingers, drawn as two halves of eight (b9a82b5): itail
  149 µA, a0 4.45, cin_ff 247 fF (8 fF less than the first drawing: its input wires), pole 676 MHz,
  vn_mv 0.201 at tt; main frame 0.976 ns at ss_hot and 0.973 ns at ss_cold. The offset figures
  above at 865dc32 and fc058b6 had the larger tail current (so the preamp's gain) under them.

### The stretch decision time (≤ 1.0 ns at ss_cold and ss_hot, extracted): one attempt
- With the offset's latch (tail 1.5 µm) the drawn cell decided in 1.19 ns at ss_hot and 1.15 ns at
  ss_cold (main frame). Stage by stage at ss_hot (−1 mV, the slower polarity): CLK to cki 0.11 ns,
  cki to dn at VDD/2 0.23, to on 0.31, to onb 0.21, to rn 0.10, to q 0.23 (q falls through qb,
  one NAND more than a rising q, which is why t_neg exceeds t_pos by 0.08–0.09 ns).
- Output chain 1.5 to 2 times wider (first inverter 3/6 µm, second 3/3, NAND 3/6): 1.16 / 1.13 ns
  drawn, −0.02 ns (slower on the schematic, 1.00 against 0.96): the larger gates load op, on and the
  inverters before them. Not kept.
- The attempt kept: StrongARM tail 2 µm: 1.08 / 1.06 ns; 3 µm: 0.97 / 0.97 ns (main frame, drawn),
  for σ 1.336 against 1.302 mV. After the Metal4 fix, `signoff run signoff/comparator.toml -j 2` at
  96462d9: SIGNOFF PASS, t_dec_ns 0.980 at ss_cold and 0.983 at ss_hot, recovery_min_lsb 0.039 and
  0.051, zero_defined 1 at both. With the tail mirror's 4 µm fingers, `signoff run
  signoff/comparator.toml -j 1` at b9a82b5: SIGNOFF PASS (drc, lvs, pex, lock, spec), area 3904 µm²,
  wiring 324.0 fF, t_dec_ns 0.973 at ss_cold and 0.976 at ss_hot (limit 1.5; the stretch's 1.0 met
  by 0.024 ns), recovery_min_lsb 0.045 and 0.057, zero_defined 1 at both (switching input 8.0 and
  29.9 µV), power_uw 215 and 229.

### Figures of the final cell (b9a82b5), comparator and switches extracted

Runs: `signoff run signoff/comparator.toml -j 1` (drc, lvs, pex, comp_delay at ss_cold and ss_hot:
SIGNOFF PASS); `signoff sim signoff/opampfreesar.toml comp_delay --corner tt,ff_hot -j 1`;
`signoff sim signoff/opampfreesar.toml comp_noise preamp_qin --corner tt,ss_cold,ss_hot,ff_hot -j 1`;
`signoff sim signoff/opampfreesar.toml cdac_settle --corner ff_hot -j 1` and `--corner
tt,ss_cold,ss_hot`. The first drawing's figures (README, CI's run of 4588027) after the slash.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_dec_ns (limit 1.5 slow, stretch 1.0) | 0.589 / 0.82 | 0.973 / 1.31 | 0.976 / 1.37 | 0.565 / 0.63 |
| recovery_min_lsb (≤ 0.25) | 0.039 / 0.057 | 0.045 / 0.070 | 0.057 / 0.084 | 0.084 / 0.064 |
| zero_defined (switching input, µV) | 1 (38.8) | 1 (8.0) | 1 (29.9) | 1 (156.4) |
| power_uw (comp_delay's frame) | 270 / 251 | 215 / 199 | 229 / 214 | 349 / 325 |
| vn_mv (≤ 0.5) | 0.201 / 0.238 | 0.160 / 0.175 | 0.236 / 0.266 | 0.327 / 0.425 |
| a0 | 4.45 / 4.34 | 4.87 / 4.75 | 3.79 / 3.70 | 3.60 / 3.52 |
| pole_mhz | 676 / 625 | 624 / 572 | 629 / 575 | 740 / 689 |
| cin_ff, converting | 247 / 255 | 257 / 265 | 231 / 239 | 228 / 237 |
| qin_lin_ff, tracking | 77.7 / 89.8 | 77.1 / 89.2 | 77.4 / 89.5 | 78.2 / 90.3 |
| qin_nl_lsb (≤ 0.25) | 0.032 / 0.036 | 0.031 / 0.036 | 0.043 / 0.048 | 0.033 / 0.038 |
| cmp_memory_lsb (≤ 0.25) | 0.009 / 0.77 | 0.014 / 0.58 | 0.012 / 0.73 | 0.050 / 1.08 |
| err_lsb (cdac_settle, ≤ 0.5) | 0.088 / 0.128 | 0.285 / 0.309 | 0.312 / 0.324 | 0.082 / 0.126 |

The comparator's power is about 20 µW higher: the steered tail current while tracking (about
27 µW at 1.2 V) and the larger latch. The recovery margin at ff_hot, 0.084 LSB, is the largest of
the four and higher than before (0.064); the switching input of the R8 compare there is +156 µV.

### The offset of the final cell, 30 and 200 samples
- `signoff sim signoff/opampfreesar.toml comp_offset --samples 30 -j 1` at 2eefc93 (the circuit and
  drawing of b9a82b5): σ 1.139 mV over the 30 fixed samples on the extracted cell at tt (rows
  comparator_offset ≤ 2.0 and comparator_offset_margin ≤ 1.6 met). The same 30 samples read
  1.302 mV and 1.336 mV on the drawings of 865dc32 and fc058b6: the extracted netlist's devices are
  numbered anew with each drawing, so each drawing draws its mismatch afresh, and a fixed 30-sample
  σ moves by ±0.25 of itself (95 %) between drawings of the same circuit.
- `make offset-200 OFFSET_JOBS=2` at 1f627cb (the same cell) was stopped before it finished, at
  about 2.1 minutes of CPU a sample (the deck before CI's cost work), with samples 1-159 done:
  σ 1.299 mV by offset_stats' functions applied to those 159 values.
- `taskset -c 4-7 make offset-200 OFFSET_JOBS=4` at 2e68215 (the same circuit and drawing; the deck's
  trials by `alter` at a 200 ps step limit): all 200 fixed-seed samples, 28 minutes of wall clock,
  about 34 s of CPU a sample. benches/offset_stats.py: mean +0.076 mV, σ 1.271 mV, 95 % interval
  1.158-1.410 mV (chi-square, 199 degrees of freedom), one-sided 95 % upper bound 1.386 mV;
  Anderson-Darling A*2 0.279, p 0.65: normality not rejected at 5 %. Its samples 1-30 equal CI's 30
  (σ 1.1395 mV) value for value; samples 1-159 give σ 1.295 mV against the stopped run's 1.299 (its
  deck's 10 ps trials: each switching input within 20 µV). The true σ lies near the 1.3 mV aimed at:
  a reseeded 30-sample run exceeds the 1.6 mV margin row in about 2.4 % of draws at σ = 1.27 mV, and the
  specification's 2.0 mV in about 0.002 % (chi-square, 29 degrees of freedom).

## Crossed corners after the mends (reviews R19, R22–R24, R28, R31)

What was run: `make crossings` at commit f601cbb (the comparator's and the switch's final circuits
and layouts, the single-NMOS equalizer), each bench's runs one at a time on one thread,
`signoff sim crossings/opampfreesar.toml BENCH --corner CROSSING --samples 0 -j 1`; table by
`python3 crossings/table.py crossings/opampfreesar.toml build/crossings f601cbb`. 0 FAIL. Below, for
each row, its worst crossing (the full table, 90 judged lines and the measured ones, is printed by
that command; it is not kept here). The benches changed after f601cbb only in what they cost (the
comparator's searches from the frame, bootsw_stress's short holds, cdac_settle's phase D, and the
metastable trials' 50 ps step limit, which the crossings ran at 100 ps), not in their circuits.

| row (figure) | bench | limit | worst crossing | value | margin | crossings run |
|---|---|---|---|---|---|---|
| overload_recovery (recovery_ok) | comp_delay | >= 1 | x_ff_lowv_hot | 1 1 = right | +0 | 6 |
| unresolved_bit_defined (zero_defined) | comp_delay | >= 1 | x_ff_lowv_hot | 1 1 = defined | +0 | 6 |
| hold_droop (droop_lsb) | bootsw_stress | <= 0.25 | x_ff_lowv_hot | 0.2419 LSB | +0.008077 | 6 |
| eq_leak (eq_leak_lsb) | eq_leak | <= 0.1 | x_ff_lowv_hot | 0.06279 LSB | +0.03721 | 6 |
| bootsw_vds (vds_max_v) | bootsw_stress | <= 1.5 | x_ss_highv_cold | 1.418 V | +0.08211 | 6 |
| bootsw_vds_power_up (vds_first_v) | bootsw_stress | <= 1.5 | x_ss_highv_cold | 1.416 V | +0.08403 | 6 |
| recovery_margin (recovery_min_lsb) | comp_delay | <= 0.25 | x_ff_wcs_hot | 0.125 LSB | +0.125 | 6 |
| comparator_track_memory (cmp_memory_lsb) | cdac_settle | <= 0.25 | x_ff_wcs_hot | 0.1102 LSB | +0.1398 | 6 |
| bootsw_vg (vg_max_v) | bootsw_stress | <= 1.65 | x_ff_wcs_hot | 1.451 V | +0.1992 | 6 |
| comparator_noise (vn_mv) | comp_noise | <= 0.5 | x_ff_lowv_hot | 0.2867 mV rms | +0.2133 | 6 |
| preamp_track_charge (qin_nl_lsb) | preamp_qin | <= 0.25 | x_ff_lowv_hot | 0.0354 LSB | +0.2146 | 6 |
| cdac_dnl (dnl_max_lsb) | cdac_weights | <= 0.25 | x_ff_lowv_hot | 0.01587 LSB | +0.2341 | 6 |
| bootsw_vg_power_up (vg_first_v) | bootsw_stress | <= 1.65 | x_ss_highv_cold | 1.407 V | +0.2435 | 6 |
| cdac_settling (err_lsb) | cdac_settle | <= 0.5 | x_ss_bcs_cold | 0.09695 LSB | +0.403 | 6 |
| decision_time (t_dec_ns) | comp_delay | <= 1.5 | x_ss_bcs_cold | 0.9838 ns | +0.5162 | 6 |

- eq_residue was still a figure of bootsw_stress at f601cbb (its own bench came after): at most
  34.8 mV at x_ss_bcs_cold against 100 (0.48 mV at x_ff_lowv_hot, under 0.16 mV at the other four).
  Its own bench and comp_delay with the metastable trials at 50 ps were then run at the six
  crossings at 402031b (`make build/crossings/eq_residue/X.log build/crossings/comp_delay/X.log`, the
  Makefile's rule; the same circuits): eq_residue 34.78 mV at x_ss_bcs_cold (0.479 mV at
  x_ff_lowv_hot, under 0.16 mV elsewhere), the same as bootsw_stress's to 0.06 mV; comp_delay's
  t_dec_ns, recovery_min_lsb and zero_defined equal to f601cbb's at every crossing, meta_in_uv
  within 0.32 µV of them (e.g. 9.232 → 9.547 at x_ss_bcs_cold).
- overload_recovery and unresolved_bit_defined are pass/fail (margin 0 means met).
- hold_droop's 0.008 LSB at ff, 1.08 V, 105 °C is the switch's own leak (R28): the thinnest margin of
  the converter, about where it was before the switch's resizing (margin 0.010 LSB at the previous
  crossings run, commits e94da18 to 26c277e).

## CI's cost (reviews R25, R30)

What was run: each bench alone at tt on one thread, `/usr/bin/time -v signoff sim
signoff/opampfreesar.toml BENCH --corner tt -j 1 --out build/t/BENCH-before` on the tree before this
work (commit 59e8ac8) and the same with `-after` on this branch (MODEL_JOBS=1 for conv7 and model,
as `make check` sets it); CPU is user + system. The machine was shared with two other sessions'
simulations (5 to 8 processes on its 8 cores) throughout, so a CPU time carries about ±10 % of load
noise. `make check` and `.ci/run` were not run here.

- Where the time goes. The whole-converter decks spend 17 ms on each time point, 85 % of it in the
  devices' load (`rusage`; perf on a conv7 run: PSP103's eval 42 %, libm's pow, log and exp 13 %):
  306 PSP transistors (CDAC 150, the extracted comparator 84 against its schematic's 39, the two
  extracted switches 68, the logic's input inverters 4) and 1064 unit capacitors, each the kit's
  cap_cmim (a 55 mΩ resistor and a capacitor), 2240 equations. The step is set by the truncation
  error, not by the limit: conv7 took 38,440 points over 812 ns, 4,559 of them (12 %) at the 0.1 ns
  limit, in the quiet 4.5 ns of each clock; the rest in the 1 ns after each clock edge (latch,
  clock, the logic's 36 outputs and the CDAC's steps settling to reltol 1e-4).
- trtol. ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in it
  ("Reducing trtol to 1 for xspice 'A' devices"): the d_cosim logic made conv7, startup and
  startup_stuck take 1.5 times the time points of the same analog circuit in any other bench.
  `set xtrtol=7` (ngspice's override) puts them back on SPICE's default. A 212 ns conv7 (reset,
  warm-up, level 1) took 131.6 s against 197.8 s (6,108 points accepted against 10,084), the same
  codes, and the top plates' difference at every rising CLK edge of the holds within 5 µV of the
  trtol-1 run (only the tracking input differs, by up to 0.5 mV 14 ns into a track).
- Step limit of the whole-converter decks: kept at 0.1 ns. With 1 ns the same 212 ns took 116.7 s
  (trtol 7) but the held difference at the RS and D8 compares moved by 0.13–0.15 mV (0.07–0.08
  LSB): the floating top plates keep every step's charge error. With 0.2 ns: 5,405 points against
  6,108, and no less CPU (134.6 s; more steps rejected).
- startup_stuck three times slower per simulated ns than startup (R25): not so on one thread. CPU
  per simulated ns before this work: startup 0.86 (tt) and 0.76 (ss_hot), startup_stuck 0.89 /
  0.86 / 0.86 / 0.92 (tt / ss_cold / ss_hot / ff_hot); time points per ns 42 / 40 against 44–50.
  The operating point from the .ic state with rshunt and gmin stepping takes about 2 s (a 2 ns run:
  7.6 s of CPU in all, 266 points). The deck costs what startup's does per ns, so the 38–40 minutes
  seen in CI's run folders came from sharing the cores (not checked on CI's machine). (signoff also writes a queued run's
  deck before it starts: with -j 1 two corners' run.log.cmd carried the same second.)
- Start-up runs longer than their rows: each ran five conversions (A B A B A) where its row judges
  conversion 2 (startup, ≤ 2) or 1 (startup_stuck, ≤ 1). Now four (A B A B): conversions 1 and 2
  are each judged against a later conversion of their level, and the run ends 8.6 ns after the
  fourth EOC (727 → 627 ns, 527 → 427 ns). Three (A B A) would have left conversion 2 unjudged.
- comp_delay. Its first frame now lives in `benches/comp_delay_frame.inc` with the decision-time
  measure; `comp_delay.sp` includes it and adds the frame's other measures and both searches, and
  `comp_delay_tdec.sp` (the comparator's own configuration, whose one row is the decision time at
  the slow corners) includes it alone: 33 s of CPU at tt instead of the 622 s that repeated both
  searches. Step limits, against the figures of smaller ones (tt, extracted):

  | part | limit before → after | figure at 2 / 5 / 10 / 20 / 50 / 100 / 200 ps |
  |---|---|---|
  | frame: t_dec_ns | 5 → 10 ps | 0.81871 / 0.81879 / 0.81854 / 0.81509 / – / – / – |
  | recovery search: recovery_min_lsb | 10 → 20 ps | – / 0.0566 / 0.0566 / 0.0566 / 0.0547 / 0.0469 / 0.0137 |
  | metastable search: meta_in_uv | 10 → 100 ps | – / – / −31.88 / −32.08 / −32.51 / −32.51 / −32.48 |

  The recovery margin needs its limit: the +128 LSB overload's tail is held to reltol of the
  0.6 V nodes, about 60 µV a step, against a 0.45 mV residue; 50 ps already moves the window.
  zero_defined is 1 at every limit tried; which side q lands on in the last 1 nV window is
  arbitrary (q_meta_v −0.0005 V at 10 ps, 1.199 V at 20–200 ps), and the switching input moves by
  0.6 µV, under vntol (1 µV). At ss_hot (7d25b45, before → after): 675 → 347 s of CPU, t_dec
  1.3697 → 1.3694 ns, recovery_min_lsb 0.083984 → 0.083984, zero_defined 1 → 1, meta_in_uv −46.51 →
  −47.44, power_uw 213.64 → 213.57.
- comp_offset: step limit 200 ps (was 10 ps), 40 s a sample instead of 77. The input is DC from the
  start. At tt without mismatch 10, 50, 200 ps and 1 ns gave the same window (−0.0415 mV); over the
  30 samples each switching input moved by 0 to 20 µV (sample 12: 1.98975 / 1.99463 / 1.97998 /
  1.97510 mV at 5 / 10 / 50 / 200 ps, so 10 ps was not converged to the search's 5 µV either) and
  the sigma from 1.8918 to 1.8891 mV.
- The model's decks (`benches/model_blocks.py`, run by model and by conv7): model_sample at a
  0.3 ns limit (was 0.1 ns). CLK is held and the plates mostly hold; against a run at 0.05 ns every
  read lies within 13.6 µV at 0.3 ns as within 13.8 µV at 0.1 ns (1 ns: 105 µV, a plate offset of
  81 µV frozen into every later read), and the model's figures from the three runs (tt, before the
  switch's resizing) are SNDR 60.013 / 59.989 / 60.018 dB, SFDR 70.66 / 70.60 / 70.81 dB, lag
  745.77 / 745.41 / 746.10 ps, lag spread 14.94 / 15.15 / 14.69 ps at 0.05 / 0.1 / 0.3 ns: the
  last digits printed are the integration's. model_steps stays at 0.1 ns: 1 ns saved 11 % and moved
  the preamp's output 3.05 ns after the MSB step by 0.65 mV (0.09 LSB at its input). model_offset
  takes comp_offset's 200 ps. After the switch's resizing (this branch on 7d25b45), model at
  ss_cold: 438 s → 349 s of CPU, hd3_sample_db 74.091 → 74.087, SFDR 71.25 → 71.37 dB, SNDR
  60.447 → 60.457 dB, held cubic −0.2541 → −0.2515 LSB, lag spread 9.696 → 9.745 ps; at tt the
  same model_sample deck at 0.05 / 0.1 / 0.3 ns gives hd3_sample_db 79.49 / 79.60 / 79.32 dB and lag
  spread 5.54 / 5.46 / 5.67 ps (79.60 is the figure in 7d25b45's notes): the spread, a few ps, is
  resolved to about 0.1 ps either way.
- conv7's model_err_lsb uses noiseless codes of DC levels, which read no lag and no noise: conv7 now
  runs model_steps, model_offset and model_sample with the seven DC slots alone (no ramps, no noise
  deck; `write_decks(..., codes_only=True)`), about 30 s less a corner, the same codes.
- cdac_settle: its 0.05 ns limit is not what costs. With 0.2 ns the run took 254.8 s against
  254.6 s (the points are set by the truncation error while the comparator clocks through all
  497 ns) and err_half_lsb moved 1.619 → 1.573, lsb_mv 1.8195 → 1.8210; kept at 0.05 ns. The
  switch's configuration judges err_lsb alone, read after phase C: `cdac_settle_err.sp` includes
  `cdac_settle.sp` with `cdac_settle_no_d` set, which stops at 322 ns instead of 497 ns and leaves
  out cmp_memory_lsb; 297 s → 195 s of CPU at tt (on 7d25b45), every figure it prints equal.
- cdac_weights: 1 ns instead of 200 ps saved 22 % but moved a step by 96 µV; kept.
- Planted faults rerun their row at every corner. cdac_rs_half (RS at 8 units) was aimed at sndr,
  the model at four corners (4 × 385 s); its slip also breaks the CDAC's static transfer through
  the model's SAR algorithm, row cdac_dnl: 1.03 (tt) to 1.05 LSB (ff_hot) against 0.25, caught at
  every corner (`signoff sim ... cdac_weights` on a patched copy), 20 s a corner; the model's SNDR
  with it is 34.7 dB at tt (the same copy, bench model). Now aimed at cdac_dnl. eq_undersized stays
  on eq_residue (bootsw_stress, 4 × 273 s): no shorter bench's row sees a weak equaliser
  (cdac_settle's 14.3 ns track settles a larger start as well).
- Job counts (R30). `make check` runs the configurations one after the other, each with
  `signoff run -j $(nproc)` (nproc follows taskset), and MODEL_JOBS=1 makes conv7 and model run one
  simulation at a time, so no more simulations run at once than there are cores. One shared pool
  would need one scheduler over the three `signoff run`s, which signoff does not offer; in turn,
  the two drawn cells' configurations cost 1.2 and 4.2 minutes of wall clock on 8 cores
  (`signoff run signoff/comparator.toml -j 2`: 73 s, SIGNOFF PASS, decision time 1.308 / 1.369 ns
  at ss_cold / ss_hot), a few cores idle for those minutes, while the converter's configuration keeps
  all of them busy for half an hour or more.
  logic_flow asks the stock flow for two cores (flow/logic_flow.sh) but used 1.07 on average.
- `minutes` (wall clock): with a core a bench, each long bench's is at least twice its CPU at tt
  on this branch and 7d25b45, so that a slower corner or machine fits: conv7 30 (13.8 min of CPU),
  comp_delay 20 (6.3), startup 15 (6.0), startup_stuck 15 (4.9), model 15 (5.6), cdac_settle 15
  (5.6), bootsw_stress 15 (5.8), logic_flow 20 (5.0 of CPU, 4.7 of wall clock); comp_delay in
  comparator.toml 10 (0.6 at tt, 1.2 at the slow corners); cdac_settle in bootsw.toml 15 (3.3).
  The rest keep signoff's 30 (each under 1.5 min).
- startup_stuck on 7d25b45 (the switch resized): at tt gmin and source stepping failed with rshunt
  1e12 and ngspice's transient fallback took over; at trtol 1 (the deck of 7d25b45) it started both
  gates at 0 V, so the row was judged on a converter that was never in the state under test
  (g_start_p_v 2.6e-7, first_good 1), while at trtol 7 it happened to keep 0.6 V. Cause: the
  operating point of the resized switch with its .ic state. Fix: rshunt 1e11 (10 pA/V), with which
  gmin stepping converges at all four corners (2 ns runs: g 0.60 V, cbp 0.66 V at t = 0), and the
  deck writes no wave, so the post script fails, unless both gates start within 20 mV of 0.60 V and
  both boot plates of 0.66 V (checked both ways at tt: 1e12 at trtol 1 gives the error, 1e11 the
  wave). Full runs with 1e11 on this branch: first_good 1 at tt, ss_hot and ff_hot (codes 945 289,
  944 290, 946 289; both switches held at t = 0); ss_cold was checked by its 2 ns run only.
- Other corners run on this branch (7d25b45 under it), beside tt: conv7 at ff_hot (842 s; codes 50
  231 397 512 654 832 970, model's the same, max_err_lsb 0.5748, gain 1.0612, power 0.3685 mW),
  startup at ss_cold (355 s, first_good 1), comp_delay at ss_hot (above). Not run: the other
  corners of conv7, startup and model, and the bootsw configuration's cdac_settle_err beyond tt.

Each bench at tt, before (59e8ac8) and after (this branch before its rebase onto 7d25b45: the same
circuits), CPU of `signoff sim ... --corner tt -j 1` (comp_offset: its 30 samples, `-j 2`):

| bench | figures before → after | CPU s before → after |
|---|---|---|
| conv7 | codes 48 230 396 512 655 833 971 → same; gain 1.065 → 1.065; offset_lsb −0.0007 → −0.0007; max_err_lsb 0.4485 → 0.4485; model codes and model_err_lsb 1 → same; power_mw 0.3016 → 0.3012 (pvdda 0.25432 → 0.25383, pvref 0.043912 → 0.043999: the supply charge integrated on the trtol-7 steps, 0.13 %) | 1039 → 808 |
| startup | codes 675 288 675 288 (675) → 675 288 675 288; first_good 1 → 1 | 626 → 321 |
| startup_stuck | codes 948 288 948 288 (948) → 948 288 948 288; first_good 1 → 1; g at t = 0 0.6 / 0.6 V → same; cbp before the first track 1.1999 → 1.1999 V | 468 → 248 |
| model | sndr 59.989 → 60.018 dB, sfdr 70.598 → 70.807, enob 9.6726 → 9.6775, inl 0.2557 → 0.2557, dnl 0.3126 → 0.3126, corrected 100 → 100 %; lag 745.41 → 746.10 ps, lag spread 15.146 → 14.692 ps, held cubic −0.0674 → −0.0675 LSB, curvature −0.0600 → −0.0601; every other parameter the same (0.05 ns reference above) | 385 → 328 |
| comp_delay | t_dec 0.81879 → 0.81854 ns; recovery_ok 1 → 1; recovery_out_mv −1.5620 → −1.5628; power_uw 250.97 → 250.82; recovery_min_lsb 0.056641 → 0.056641; zero_defined 1 → 1; meta_in_uv −31.882 → −32.511; q_meta_v −0.0005 → 1.1992 V (either side is defined) | 622 → 351 |
| comp_delay (comparator.toml) | t_dec 0.81879 → 0.81854 ns (the same deck and extraction as the converter's before) | 622 → 33 |
| comp_offset | sigma of 30 1.891832 → 1.889099 mV (each sample within 20 µV) | 2325 → 1195 |
| cdac_settle (bootsw.toml; on 7d25b45) | err_lsb 0.088928 → same, and every other figure printed; cmp_memory_lsb no longer printed there | 297 → 195 |
| cdac_settle, comp_noise, preamp_qin, cdac_weights, bootsw_stress, bootsw_stuck, logic_bench, logic_flow | unchanged benches | 256, 12, 7, 20, 273, 5, 14, 301 |

CI's CPU, estimated from these: each bench's CPU at tt times its runs (four corners; comp_offset's
30 samples as measured; cdac_weights 4 + 30 runs), the faults' reruns, the drawn cells'
configurations, pytest (69 s) and `make all` with the converter's extractions (about 30 s). On the
machine above the same sum for the tree before gives 23,030 s against the 19,779 s that CI's own
run measured, so the estimate is also given scaled by 0.86.

| part | before: runs × s | after: runs × s, this branch on 7d25b45 |
|---|---|---|
| conv7 | 4 × 1039 | 4 × 830 |
| startup | 4 × 626 | 4 × 363 |
| startup_stuck | 4 × 468 | 4 × 292 |
| model | 4 × 385 | 4 × 335 |
| comp_delay | 4 × 622 | 4 × 378 |
| comp_offset (30 samples) | 2325 | 1195 |
| cdac_settle | 4 × 256 | 4 × 339 |
| cdac_weights | 34 × 20 | 34 × 20 |
| bootsw_stress | 4 × 273 | 4 × 345 |
| eq_leak (new on 7d25b45) | — | 5 × 78 |
| comp_noise, preamp_qin, bootsw_stuck | 4 × (12 + 7 + 5) | the same |
| logic_bench, logic_flow | 14 + 301 | the same |
| fault eq_undersized (bootsw_stress) | 4 × 273 | 4 × 345 |
| fault cdac_rs_half | model, 4 × 385 | cdac_weights, 4 × 20 |
| fault rs_weight_16 (logic_bench) | 14 | 14 |
| comparator.toml (drc, lvs, pex, comp_delay at 2 corners) | 41 + 2 × 622 | 110 (its whole run, measured) |
| bootsw.toml (drc, lvs, pex, cdac_settle, fault) | 39 + 4 × 214 + 10 | 39 + 4 × 195 + 10 |
| pytest, make all, extraction | 100 | 100 |
| total on this machine | 23,030 s (384 min) | 16,720 s (279 min) |
| scaled to CI's machine (× 0.86) | 19,779 s (330 min, CI's own) | about 14,400 s (240 min) |

The switch and equaliser of 7d25b45 made their benches dearer on this machine: before this work's
changes, startup_stuck 468 → 566 s, cdac_settle in bootsw.toml 214 → 297 s, bootsw_stress 273 →
345 s, cdac_settle 256 → 339 s (load noise on this machine: about ±10 %, e.g. comp_delay, whose
circuit did not change, 351 → 378 s). On the circuits of 59e8ac8 this branch's changes give about
14,930 s here, 215 minutes scaled.

Wall clock, estimated by placing the runs above greedily on N cores in signoff's order (the
configurations in turn, the faults after the benches): 8 cores about 37–40 minutes, 2 cores about
122 minutes (scaled). Not met: CPU 240 against 150 minutes, 8 cores 37–40 against 30, 2 cores 122
against 110 (`make check` and `.ci/run` were not run here).

What is left, outside this work's files, largest first:
- bootsw_stress (4 × 345 s) and its rerun by the fault eq_undersized (4 × 345 s), 16 % of the
  total: eq_residue in a bench of its own (one EQ clock after an opposite full-scale sample, about
  40 ns against 520 ns) would take the fault to about a tenth.
- The extracted comparator simulates 84 transistors where its schematic has 39 (each finger and
  dummy of the drawn cell a device): a quarter of the devices in every deck that holds it.
- cdac_settle's phase C holds for 11 clocks after its read before D's equalising clock; one clock
  would cut 71 of 497 ns (14 %) but changes what precedes D, the row comparator_track_memory's
  phase: for the comparator's designer.
- Every deck with the CDAC spends most of its points settling top plates to reltol 1e-4 of
  0.6–1.2 V (60 µV a step): the project's accuracy, not the benches', sets the floor.

### The comparator's searches (second pass)

What was run: `/usr/bin/time -v signoff sim signoff/opampfreesar.toml BENCH --corner C -j 1` (comp_offset
`--samples 30 -j 2`) on main (347df9d, "before") and on this branch ("after"), one run at a time
beside one other, `taskset -c 2-7`, on a machine shared with other sessions' simulations (load 9 to
12 on 8 cores): CPU (user + system) carries about ±10 % of load noise. One trial of each comp_delay
search was timed alone with ngspice's `rusage` at tt: a recovery trial 11.5 s (3,196 points, 90 %
of it the devices' load), a metastable trial 9.5 s (1,758 points); each `reset` after `alterparam`
costs about 0.5 s (netlist and parameter expansion 0.28–0.32 s, parsing 0.16–0.20 s).

- comp_delay's frame already holds the first trials of both searches: its R7 at −¼ LSB is the
  recovery search's third trial (−1, −½, −¼ LSB; the first two are right whenever −¼ is) and its R8
  at 0 V, after the same R7, the metastable search's first. Both searches now start from those
  decisions, on the same grids, so they close on the windows the whole searches close on: 7 + 21
  trials instead of 10 + 22. The end a frame decision sets counts as moved only when a trial of the
  search moves it too, so a frame (10 ps limit) and a search (20 ps, 100 ps) that disagree fail the
  search instead of printing (tests/test_comp_searches.py checks the windows against the whole
  searches on a stand-in comparator). With recovery_ok = 0 the recovery search runs its ten.
- Trials end 20 ps after their reading instant (comp_delay: F7, F8, 0.2 ns before; comp_offset: F2,
  0.59 ns before). q is the SR latch's output, held through the latch's reset that starts there.
- comp_offset's trials alter the two vd/2 sources (`alter`) instead of `alterparam` and `reset`;
  the sample's mismatch is drawn once either way. The model's offset deck is comp_offset.sp itself
  (`benches/model_blocks.py`), so it takes the change unchanged.
- Not done: the comp_delay trials by `alter` (the frame's sources would need series sources of
  their own in comp_delay_frame.inc, shared with comp_delay_tdec.sp; about 15 s a corner).

| bench, corner | figures before → after | CPU s before → after |
|---|---|---|
| comp_delay, tt | t_dec 0.81854 → 0.81854 ns (t_pos 0.72474, t_neg 0.81854 both); recovery_ok 1 → 1; recovery_out_mv −1.56277 → −1.56277; power_uw 250.823 → 250.823; recovery_min_lsb 0.0566406 → 0.0566406; zero_defined 1 → 1; q_meta_v 1.19922 → 1.19922; meta_in_uv −32.4225 → −32.4225 | 344.3 → 299.6 |
| comp_delay, ss_hot | t_dec 1.36939 → 1.36939 ns (t_pos 1.21244 both); recovery_ok 1 → 1; recovery_out_mv −0.906344 → −0.906344; power_uw 213.572 → 213.572; recovery_min_lsb 0.0839844 → 0.0839844; zero_defined 1 → 1; q_meta_v 1.07846 → 1.07846; meta_in_uv −47.4353 → −47.4353 | 324.7 → 273.4 |
| comp_offset, tt, 30 samples | every sample's vos_mv the same to its last printed digit (e.g. sample 1 2.08252, sample 2 −2.44873); sigma 1.889094 → 1.889094 mV | 895.5 → 848.1 |

Saving: comp_delay 45 s at tt and 51 s at ss_hot (13–16 %), about 4 × 48 = 190 s over its four
corners; comp_offset 47 s over its 30 samples (5 %, inside this machine's load noise: a 2-sample
run of the new deck took 33 s a sample, the 30-sample runs 30 and 28); the model's offset deck, run
once a corner, about 1.6 s each, 4 × 1.6 s (estimated from comp_offset's per-sample saving, not run).
About 240 s in all, 4 minutes of CI's 279 on this machine (240 scaled): far from the 90 minutes
still missing (150-minute budget) and from the 2-core wall clock's 12. comp_delay at the other corners,
the model and `make check` were not run here.

What the searches cost now, and what is left there:
- Every comp_delay trial simulates the frame from t = 0: the recovery trials repeat 47 ns of the
  54 ns before their input differs (s7), the metastable trials 54 of 61 ns (F7), 85–88 % of each
  trial. ngspice cannot return to a saved state inside one run (`snload` refuses while a circuit
  is loaded, and `stop`/`resume` only go forward). Starting each trial from the frame's node
  voltages at s7 or F7 (`.ic` and `uic`, times shifted) would take the searches to about a seventh,
  about 230 s a corner; but it drops the integration history and the devices' internal nodes, so
  each figure would have to be shown equal to the whole trial's first: a change of the bench for
  the comparator's designer to review, not done here.
- comp_offset's trials are 18 ns, most of it the 3.6 ns of tracking and the first compare that
  its row defines; 13 halvings are the fewest that leave 5 µV of ±20 mV. A narrower first window
  needs a bound on the offset that the run itself proves: R1's decision at the same input is not
  R2's (the latch's memory), so it does not give one.

### bootsw_stress, eq_residue, cdac_settle and logic_flow's cores (R25, R30)

What was run: `/usr/bin/time -v signoff sim signoff/opampfreesar.toml BENCH --corner C -j 1 --out
build/t/NAME`, one thread each, `taskset -c 2-7`, "before" on a copy of 347df9d (main) and "after"
on this branch, both with the comparator's GDS rebuilt from 347df9d's layout/comparator.py (a first
pair of runs on a GDS left from before R23's fix read cmp_memory_lsb 0.777 at tt and was discarded).
CPU is user + system; the machine carried 6–10 other simulations throughout (about ±10 %).
`make check`, `.ci/run` and logic_flow were not run.

- eq_residue has a bench of its own, `benches/eq_residue.sp` (doc/benches.md): bootsw_stress's
  switches, CDAC and comparator, a +FS sample (the first track) and a −1.1 V over-range one, each
  held 3 clocks with EQ in the last, read as the next TRACK rises; 92 ns against 520. A larger
  opposite sample leaves a larger residue (the patched copy below: 293 mV after +FS, 316 mV after
  the over-range sample at tt), so the over-range case is the worst of bootsw_stress's four; the
  +FS one is kept beside it. The fault eq_undersized reruns this bench, not bootsw_stress.
- bootsw_stress's conversions 0–2 hold for 3 clocks (the input's step at 10–12 ns, then the EQ
  clock) instead of 12; 3 and 4 keep the converter's 100 ns frame for hold_droop's two 86 ns holds.
  Every case stays: the first track, both edges of every full-scale and over-range conversion, the
  track starts after an opposite sample with EQ before them, the on-resistance track. 520 → 327 ns.
  power_mw now averages conversions 3–4 (the two whole frames) instead of 1–4.
  The stress maxima come from the same events before and after (the meas lines' `at=`): vg_max_v
  from conversion 4's turn-off (and 3's on N) at tt and ss_cold, vds_max_v from a track start after
  an opposite sample (tt: conversion 3's before, 1.28680 V; conversion 2's after, 1.28731 V). At the
  same event the peak moved by −0.3 mV (tt) and −1.7 mV (ss_cold) although the 100 ns before it
  are driven alike. Scratch copies at ss_cold with 4- and 6-clock holds gave vg_max_v 1.25043 and
  1.25105 V (12: 1.25269, 3: 1.25101), no trend with the hold, so this reads as where the time points
  fall on a peak some tens of ps wide, not as a lost case; not proven (no smaller step was run).
  ron_ohm does follow the hold at ss_cold: 163.87 / 164.86 / 164.12 / 163.93 Ω with 12 / 3 / 4 / 6
  clocks (+0.6 % with 3; at tt +0.08 %): the boost before conversion 2 is a little lower after a
  3-clock hold. ron_ohm has no row.
- cdac_settle: D follows C's read after one clock (the read is 2.9 ns after TRACK falls, so EQ can
  start no earlier than F41) instead of eleven. What D's read compares with C's is the comparator
  after an 86 ns cut-off against a 14.3 ns one; the slow state that carries the memory is the IBIAS
  node, which recovers in about 10 ns (R23 section), so 86 ns of cut-off forget whether the
  comparator converted 1 or 11 clocks before it. Those clocks convert the same held +FS (the bottoms
  never move), and D's EQ clock and 12-clock track are as before. Figures read before D are the
  same to the last digit; cmp_memory_lsb moved by under 0.001 LSB (table). 497 → 425.6 ns.
  cdac_settle_err.sp (bootsw.toml) stops at C's read and is unchanged: nothing of it is idle
  (A's 11-clock hold gives B's read the comparator's history of a conversion, which err_lsb needs).
- logic_flow asks the stock flow for one core (NUM_CORES=1): signoff counts it as one job, and with
  two it used 1.07 on average. Not run with one core here.
- The planted fault, by hand on a copy of this branch with tests/faults/eq_undersized.patch applied
  and `make -B spice/cdac.spice`: `signoff sim ... eq_residue --corner C -j 1` gave eq_residue_mv
  316.2 at tt and 588.6 at ss_cold, "row eq_residue, missed" at both (bootsw_stress on 7d25b45's copy, section above: 318.4 and
  590.3); 40.8 s and 42.6 s of CPU. ss_hot and ff_hot were not run by hand.

| bench, corner | figure | before | after |
|---|---|---|---|
| bootsw_stress, tt | vds_max_v / vg_max_v | 1.28681 / 1.31941 | 1.28731 / 1.31910 |
| | vds_first_v / vg_first_v | 1.28545 / 1.27613 | 1.28545 / 1.27613 |
| | ron_ohm (ron_vin_v) | 112.230 (1.09054) | 112.319 (1.09055) |
| | boot_start_v | 1.05222 | 1.05222 |
| | droop_lsb | 0.134196 | 0.134812 |
| | power_mw | 0.0111226 (conversions 1–4) | 0.0111562 (3–4) |
| | eq_residue_mv | 0.0670479 | (moved to eq_residue) |
| | CPU s | 293.5 | 183.1 |
| eq_residue, tt | eq_residue_mv (held_fs_v, held_or_v) | (bootsw_stress) | 0.0668665 (0.99388, −1.08793) |
| eq_residue, ss_cold | eq_residue_mv (held_fs_v, held_or_v) | 53.7674 (bootsw_stress, worst of TRACK rises 2–5) | 53.7169 (0.98922, −1.08647) |
| | CPU s, tt and ss_cold together | — | 106.0 |
| cdac_settle, tt | err_lsb / pedestal_lsb | 0.0759699 / −5.49877 | 0.0759699 / −5.49877 |
| | cmp_memory_lsb | 0.00840996 | 0.00930702 |
| | lsb_mv, err_half_lsb, held_b_v, held_c_v, hold_drift_mv_ns, tau_ns | 1.7836, 1.19337, 0.990196, 0.990331, −8.4e-5, 1.03927 | the same |
| | CPU s | 288.7 | 243.6 |
| cdac_settle, ff_hot | err_lsb / pedestal_lsb | 0.0723695 / −5.65043 | 0.0723695 / −5.65043 |
| | cmp_memory_lsb | 0.0503391 | 0.0494983 |
| | lsb_mv, err_half_lsb, held_b_v, held_c_v, hold_drift_mv_ns, tau_ns | 1.7839, 0.282471, 0.989871, 0.99, −0.015722, 0.896416 | the same |
| | CPU s | 293.4 | 245.9 |
| bootsw_stress, ss_cold | vds_max_v / vg_max_v | 1.24576 / 1.25269 | 1.24575 / 1.25101 |
| | vds_first_v / vg_first_v | 1.19046 / 1.19569 | 1.19046 / 1.19569 |
| | ron_ohm (ron_vin_v) | 163.871 (1.09358) | 164.864 (1.09360) |
| | boot_start_v / droop_lsb | 0.819623 / 0.123731 | 0.819623 / 0.124347 |
| | power_mw | 0.0091507 (1–4) | 0.00920253 (3–4) |
| | CPU s | 259.0 | 167.6 |

Saving, CPU at tt on this machine (before → after, a corner; four corners each):

| part | before | after | over CI |
|---|---|---|---|
| bootsw_stress × 4 | 293.5 | 183.1 | −442 s |
| fault eq_undersized × 4 | 293.5 (bootsw_stress) | 40.8 (eq_residue, patched) | −1011 s |
| eq_residue × 4 (new) | — | 53 | +212 s |
| cdac_settle × 4 | 288.7 | 243.6 | −180 s |
| cdac_settle_err (bootsw.toml) × 4 | unchanged | unchanged | 0 |
| total | | | −1421 s (23.7 min) |

The section's estimate above took bootsw_stress at 345 s and cdac_settle at 339 s; with these
ratios its 16,720 s become about 15,050 s here, about 216 minutes scaled by 0.86, against the
budget of 150; on 2 cores about 12 minutes less wall clock than its 122 (not placed again). Still
open: the CPU budget (most of what is left is conv7, startup, startup_stuck, model and comp_delay,
outside this work), and the other designers' benches. The first two items of "What is left" above
are done here; cdac_settle's phase C was shortened after the comparator's figures above were taken.

### What the first whole CI of this work found (808315a)

- comp_delay at ff_hot gave no value: the 17th trial of the metastable search (about 30 nV at
  the input, the latch still balanced 0.84 ns after the clock) stopped on "timestep too small" at
  vddc under the 100 ps step limit, and an ngspice error voids the run, so all five of its rows
  went unmeasured. Cause: the second pass changed which inputs the search tries (it starts from
  the frame's decisions), and one of the new ones sits where a 100 ps limit lets the step run
  into the latch's regeneration. Fix: 50 ps for the metastable trials. What was run:
  `signoff sim signoff/opampfreesar.toml comp_delay --corner C` at all four corners: zero_defined 1
  at each; meta_in_uv 35.796 (tt), 7.792 (ss_cold), 27.552 (ss_hot), 151.18 µV (ff_hot);
  recovery_min_lsb 0.0391 / 0.0449 / 0.0547 / 0.0820; t_dec 0.58763 / 0.97304 / 0.97631 /
  0.56283 ns. The deck alone at ff_hot (ngspice, one thread): 396 s of CPU at 50 ps, 493 s at 20 ps
  (the same figures to the last digit but meta_in_uv 153.09).
- Two planted faults no longer applied (signoff's faults check: "1 out of 1 hunk FAILED"):
  eq_undersized.patch after the equalizer's comment in spice/gen_cdac.py was reworded, and
  bootsw_cb_plates_swapped.patch after the boot capacitor went from 20 to 26 µm. Both patches were
  made again against the current sources; `git apply --check` passes for all four, and signoff's
  faults check of bootsw.toml passes again (LVS fails on the patched copy).

### The whole CI, measured, and a third attempt (R25, R30)

What was run: `env -u TERM HOME=EMPTY /usr/bin/time -v bash .ci/run` on clean clones, nothing else
on the machine unless said.
- 8 cores, 2e68215: exit 0, SIGNOFF PASS on bootsw, comparator and opampfreesar (the planted faults
  all caught); 12,784 s user + 99 s system = 12,884 s, 214.7 minutes of CPU; 36 min 33 s of wall
  clock (pytest 1.7 min, bootsw 4.3, comparator 1.5, the converter's benches 28.6 and its faults 1.7).
- 2 cores (`taskset -c 0,1`), 2e68215: 10,854 s of CPU (180.9 min), 93 min 17 s of wall clock, but
  not a whole run: two conv7 decks (tt and ss_cold) were ended by a SIGTERM meant for a scratch copy
  of the deck (`pkill -f "ngspice -b conv7.sp"` matches CI's runs too), so their rows gave no value
  (SIGNOFF FAIL opampfreesar, exit 2) and about 15 minutes of their CPU were never spent. Parts of
  it shared the machine with `make offset-200` (28 minutes on cores 4-7) and the crossings' reruns
  (8 minutes on cores 2-7). Repeated at 7c2e59f, below.
- 8 cores, cfbd845 (the third attempt's order of rows; the same circuits and benches): SIGNOFF PASS on all three configurations; 200.4 min of CPU, 31:16 of wall clock.
- 2 cores (`taskset -c 0,1`), 7c2e59f: exit 0, SIGNOFF PASS on all three configurations; 10975.8 s user + 83.2 s system = 184.3 min of CPU; 1:34:20 of wall clock; nothing else ran on the machine.

Each run folder's wall time, from its deck's first file to its log's last write (`signoff run` gives
no CPU a run). On 8 cores eight simulations share the machine and each takes longer than on 2
(conv7 at ff_hot 13.6 against 11.7 minutes, ss_hot 12.1 against 9.9, the 2-core run of 7c2e59f): the CPU of the same work is lower on 2 cores.

| bench (configuration opampfreesar) | runs | 8 cores, 2e68215: minutes, all runs | longest run | 2 cores, 7c2e59f: minutes, all runs | longest run |
|---|---|---|---|---|---|
| conv7 | 4 | 51.3 | 13.6 | 44.4 | 11.8 |
| comp_delay | 4 | 24.4 | 6.4 | 20.1 | 5.6 |
| startup | 4 | 23.1 | 6.2 | 17.5 | 5.0 |
| model | 4 | 19.2 | 5.1 | 16.0 | 4.4 |
| comp_offset (samples) | 30 | 18.0 | 0.7 | 11.8 | 0.5 |
| cdac_settle | 4 | 17.0 | 4.5 | 11.2 | 3.0 |
| startup_stuck | 4 | 16.8 | 4.8 | 14.8 | 4.0 |
| bootsw_stress | 4 | 12.6 | 3.3 | 11.8 | 3.2 |
| cdac_weights (samples) | 30 | 7.4 | 0.3 | 6.5 | 0.2 |
| logic_flow | 1 | 4.8 | 4.8 | 4.2 | 4.2 |
| eq_residue | 4 | 3.9 | 1.1 | 3.2 | 0.8 |
| eq_leak | 5 | 3.5 | 0.7 | 2.7 | 0.6 |
| fault eq_undersized: eq_residue | 4 | 3.2 | 0.8 | 4.8 | 2.0 |
| fault cdac_rs_half: cdac_weights | 4 | 1.0 | 0.3 | 1.7 | 0.6 |
| cdac_weights | 4 | 0.8 | 0.2 | 0.8 | 0.2 |
| comp_noise | 4 | 0.7 | 0.2 | 0.6 | 0.2 |
| fault rs_weight_16: logic_bench | 1 | 0.3 | 0.3 | 0.2 | 0.2 |
| preamp_qin | 4 | 0.2 | 0.1 | 0.2 | 0.1 |
| logic_bench | 1 | 0.2 | 0.2 | 0.2 | 0.2 |
| bootsw_stuck | 4 | 0.2 | 0.1 | 0.2 | 0.1 |
| bootsw.toml: cdac_settle (cdac_settle_err.sp) | 4 | 12.9 | 3.3 | 11.3 | 3.0 |
| comparator.toml: comp_delay (comp_delay_tdec.sp) | 2 | 1.3 | 0.7 | 1.4 | 0.7 |

Against the budgets: 215 minutes of CPU against 150 and 36.6 minutes of wall clock against 30 on
8 cores, both missed; on 2 cores, 94.3 min against 110: met.

The third attempt (after 2e68215):
- The order of the runs. signoff starts a bench's runs in the order of the rows that first need
  them, the locked rows' before the project's (read off the run folders' times): in 2e68215's run
  comp_delay at tt and ff_hot (6 minutes each, first needed by the project's overload_recovery)
  started 22 minutes into the converter's 28.5 and ended last, after the short benches. The
  project's rows now stand in the order of their benches' cost (signoff/opampfreesar.toml): the
  comp_delay rows, startup_from_stuck, bootsw_stress's, then the short ones. Placing 2e68215's
  measured runs greedily on 8 cores in the two orders: 28.5 minutes (the old order; the run itself
  took 28.5) against 25.6 (the new), about 3 minutes of wall clock; nothing on 2 cores (102.2 both),
  nothing of CPU. Not measured by a whole 8-core run.
- KLU, ngspice's other sparse solver (`.option klu`), on conv7's deck at tt (a copy of 2e68215's run
  folder, one thread): its operating point failed (gmin and source stepping, 15 times in 5 minutes,
  against the default solver's one transient operating point), and the run was stopped. Dropped.
- The smoke test of the logic with a vvp that cannot be loaded waits for a hang (30 s, 0.5 minute of
  CI's wall clock when it hangs). Its time-out was cut to 10 s in 7c2e59f's run and set back to 30 s
  after it: on a loaded machine a run that goes on with the outputs at 0 could then end by the
  time-out, and the test would pass without its checks having read those outputs.

What is left, largest first (none done: each weakens a check or needs signoff's help):
- conv7 and model each run the model's block decks at every corner (conv7 4.8 minutes a corner of
  its 13.3, model 5): about 19 minutes of CPU twice. Both benches' names and figures are locked
  (conv7.model_err_lsb, model.sndr_db) and signoff runs each in a folder of its own, so neither can
  take the other's parameters.
- comp_delay's trials repeat the frame from t = 0 (85-88 % of each trial; above, second pass).
- The whole-converter decks (conv7, startup, startup_stuck: 91 minutes on 8 cores) take their time
  points from the truncation error at reltol 1e-4, the project's accuracy.
