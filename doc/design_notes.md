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
