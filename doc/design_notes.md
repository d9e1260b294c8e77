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
  run). Not fixed: a .nodeset and a 1 Mohm pull on q did not hold the latches. The tail current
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
