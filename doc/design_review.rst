Design review of opampfreesar
=============================

The plan was reviewed once before any design work, by reading the specification, the locked limits
and the plan and working concrete cases through them by hand with the kit's numbers; nothing was
simulated in that review. A second reading of the plan later added two cases (S1, S2). The first
build (every block as transistors, on the schematic) was then reviewed by reading its netlists,
benches and measurement scripts and running short benches at one corner (R11–R18). The build with
the comparator and the switches drawn, the model and the flow was reviewed the same way, with a few
DC decks and mismatch seeds run for it (R19–R25); the plan for the work after the specification was
reviewed by hand (R26–R30), and one more finding came from the signed-off build's own figures
(R31). This table
keeps each finding: the failing case, its severity, the fix or the reason for none, and the test or
run of this project that covers it now. "Not yet" says what is missing and why.

Benches are in ``benches/``; rows are in ``signoff/opampfreesar.limits.toml`` (locked) and
``signoff/opampfreesar.toml`` (the project's own); tests are in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - serious
     - A conv7 gain window of 0.85–1.05 × 512 codes/V fails every corner with every code right:
       attenuation gives Ctot/(VREF·Cu) ≈ 1.08 × 512 codes/V.
     - Window 1.00–1.15 × 512 codes/V; the fitted gain is printed; the levels sit at least 10
       codes inside the range at the highest gain.
     - ``conv7`` prints ``gain`` and fails outside the window (``benches/conv7_fit.py``);
       ``tests/test_measurements.py``: a gain of 1.08 passes, 0.90 and 1.20 fail, each in both
       orders of the levels.
   * - R2
     - serious
     - Each bit-half drawn as one square of N units' area loses the perimeter term (the 128-unit
       half 4.6 % low): codes 511/512 missing, the RS correction off by 2 codes.
     - Every group is N unit instances of cap_cmim 2.5 × 2.5 µm (``spice/gen_cdac.py``).
     - ``cdac_weights`` prints each step's weight and ``dnl_max_lsb`` from the weights; project row
       ``cdac_dnl`` (≤ 0.25 LSB at every corner). ``tests/test_measurements.py`` holds the
       square-half case (caught). The model (``model/adc.py``) takes its weights from its own
       sampling deck's step events at the corner (bench ``model``, ``benches/model_blocks.py``), and
       prints ``inl_max_lsb`` and ``dnl_max_lsb`` over ten mismatch seeds.
   * - R3
     - serious
     - The always-on preamp's gate charge is sampled with the input and returned when the pair
       balances: up to +10 LSB at +0.88 V at ss_cold.
     - While TRACK is high the preamp tail is off and its common source and outputs are held at
       VDD (``spice/preamp.spice``).
     - ``preamp_qin`` prints the nonlinear part of the track-mode input charge
       (``qin_nl_lsb``), project row ``preamp_track_charge`` (≤ 0.25 LSB, every corner); conv7's
       levels at ±0.85 V and near mid-scale. ``make ramp`` (outside CI): 32 DC levels across the
       major carries on transistors at tt, each code against the model's (all 32 equal; recorded
       in ``doc/design_notes.md``). No fine DC ramp on transistors: the INL comes from the model
       (``inl_max_lsb``), whose held-sample curvature is measured at the corner.
   * - R4
     - serious
     - Cp under-budgeted: the code full scale drops to 1.75–1.81 Vpp and a −1 dBFS sine clamps.
     - Cu 2.5 × 2.5 µm (9.8 fF), Ctot ≈ 5.4 pF, Cp ≤ 260 fF.
     - ``conv7``'s ``gain`` at every corner (code full scale = 1024/gain); ``cdac_weights``'s
       ``lsb_mv``. The model clamps its codes as the logic does (``model/sar.py``) and its
       −1 dBFS sine uses the measured gain at the corner (``model`` prints ``gain``).
   * - R5
     - serious
     - Preamp overload: after a +128 LSB residue and the 128 step, 0.7–2.2 LSB of the overload is
       still at the input 3.0 ns later with a 210–300 MHz pole: D7 wrong.
     - rppd loads ≈ 7.5 kΩ, tail 80 µA, pole ≥ 450 MHz at ss_hot with the real load; DAC and
       preamp settle together in the 128-step budget.
     - ``comp_delay`` prints ``recovery_ok`` for +128 LSB then −¼ LSB, 3.0 ns after the step, at
       every corner (project row ``overload_recovery``), and the margin ``recovery_min_lsb`` (R12). The model's per-step settling comes from its own cdac-with-comparator transient
       (``model_steps`` in ``benches/model_blocks.py``: each step of 32 units and more with two
       clocks of overload, the preamp's output read at the next three compares), at every corner.
   * - R6
     - serious
     - Bootstrap stress: the discharge cascode sees 1.57 V static and ≈ 2.0 V at turn-off; the
       main switch sees Vgd ≈ 1.75 V at track start after an opposite full-scale sample.
     - \|Vds\| ≤ 1.5 V, \|Vgs\|, \|Vgd\| ≤ 1.65 V as design limits; a discharge that does not put
       vin + Vth across one device; EQ shorts the top plates during DONE (``spice/cdac.spice``,
       ``rtl/sar_logic.sv``).
     - ``bootsw_stress`` prints ``vds_max_v`` and ``vg_max_v`` (and the same over the first track
       after power-up); project rows ``bootsw_vds``, ``bootsw_vg``, ``bootsw_vds_power_up`` and
       ``bootsw_vg_power_up`` at every corner, on the extracted switch loaded by the ``cdac`` cell
       (with its own equaliser) and the comparator.
   * - R7
     - minor
     - Offset budget short: σ ≈ 1.7 mV, so a 30-sample estimate passes 2.0 mV only 90–95 % of
       the time.
     - Pair W·L ≥ 25 µm²; the budget counts length mismatch and the loads.
     - ``comp_offset`` over 30 fixed-seed samples (row ``comparator_offset``).
   * - R8
     - minor
     - An unresolved StrongARM leaves an intermediate level that a two-threshold bridge turns into
       an unknown bit.
     - The comparator's output enters the logic through a one-threshold bridge
       (``spice/sar_logic.spice``).
     - ``comp_delay`` prints ``zero_defined``: the level of q at the capture edge, with the input
       at the comparator's bisected switching point (R13), project row ``unresolved_bit_defined``,
       every corner, extracted comparator.
   * - R9
     - minor
     - CREF = 20 pF with the 50 Ω source leaves 0.12 LSB at D7 after the 128 step.
     - CREF = 10 pF of cap_cmim inside ``cdac``.
     - ``conv7`` runs with the 50 Ω reference and CREF; the model's ``model_steps`` transient
       (R5) carries both, so the reference's part of each step's settling is in the model's
       ``settle_*_lsb`` figures.
   * - R10
     - minor
     - The plan's "no device sees more than VDD" contradicts the discharge cascode's off-state Vds.
     - The statement removed; stress is a measured limit (R6).
     - ``bootsw_stress``.
   * - S1
     - serious
     - The routed logic's CLK-fall to ctl delay takes DAC settling time, and no row sees it: 1.2 ns
       of it leaves about 0.7 LSB after a 128 step, against ¼ LSB.
     - The d_cosim wrapper models a 0.5 ns CLK-fall to output delay, so every transistor run
       settles in what is left (``rtl/sar_cosim.sv``).
     - ``conv7`` and ``startup`` run with it; the model reads each step's residue 3.05 ns after
       the step (T/2 − 0.526 ns). ``logic_flow`` holds ctl, track and eq to T/2 − 0.5 ns before
       ``clk_cmp``'s next rising edge at slow (R18): rows ``logic_setup_slack`` and
       ``logic_hold_slack``.
   * - S2
     - serious
     - The SNDR model sees no CDAC mismatch, so an array with ten times the budgeted mismatch
       (mid-code DNL σ ≈ 1.2 LSB) changes no figure.
     - The unit capacitors are separate instances with their own mismatch draws; a row holds the
       spread of the mid-scale DNL over 30 fixed-seed samples.
     - ``cdac_weights`` at 30 mismatch samples, project row ``cdac_mid_dnl_mismatch`` (σ ≤ 0.25
       LSB). The model draws a random error for each group of unit capacitors (1 %/√area of the
       netlist's unit, σ/√N for N units) over ten fixed seeds, and ``sndr_db`` is the worst seed
       (locked row ``sndr``).
   * - R11
     - serious
     - ``cdac_settle`` read the top plates when TRACK crossed VDD/2, before the switch opened,
       against the ideal source, with a linear 200 fF for the comparator: tracked and source values
       agree once settled, so it could only fail for τ above 2 ns; the held sample differs from the
       tracked one.
     - The bench carries the real comparator on the top plates (its own TRACK, CLK and IBIAS
       through their source impedances, the logic's input inverter) and reads the held difference
       2.9 ns after TRACK falls, once after the −FS → +FS step sampled in 14.3 ns and once after an
       86 ns track at the same level, during which the preamp is cut off only for the last two
       clocks, as in every conversion; ``err_lsb`` is their difference; the pedestal (held against
       tracked) is printed apart as ``pedestal_lsb``, and the comparator's memory of a long cut-off
       as ``cmp_memory_lsb``; 1 LSB is measured in the same run.
     - ``cdac_settle``: locked row ``cdac_settling`` at every corner in ``signoff/opampfreesar.toml``
       (switch and comparator extracted) and in ``signoff/bootsw.toml`` (switch extracted, CDAC
       schematic). A scratch copy with the step's track cut to 2 ns printed 71.3 LSB (row missed).
   * - R12
     - serious
     - ``recovery_ok`` had no margin: with 15 fF on each preamp output the preamp's output after a
       +128 LSB residue had the wrong sign, and a drawn comparator carries 10–20 fF there. The first
       drawn comparator did lose it (``recovery_ok`` 0 at tt and ss_hot).
     - ``comp_delay`` bisects the smallest residue decided right 3.0 ns after a +128 LSB residue
       (``recovery_min_lsb``). Circuit: preamp tail 160 µA into 14 µm rppd loads (same gain, half
       the R·C).
     - Project row ``recovery_margin`` (≤ ¼ LSB) at every corner on the extracted comparator.
   * - R13
     - minor
     - ``zero_defined`` could not fail: at exactly 0 V the latch's remembered state tips it, and q is
       fully resolved at the capture edge.
     - ``comp_delay`` bisects the switching input to 1 nV, runs the frame there and reads q at the
       capture edge against the bridge's threshold.
     - Project row ``unresolved_bit_defined`` at every corner; a scratch copy reading q 1.5 ns after
       the rising edge printed 0 (ss_hot, extracted).
   * - R14
     - serious
     - ``bootsw`` had a second stable hold state (g 0.60 V, cbp 0.66 V, p at cbn), drawing
       15–28 µA and boosting the next track by 0.64 V instead of 1.06 V.
     - mq1 (gate VDD) and mq2 (gate tb), 1 µm each, tie p to cbp while holding; mqp holds their
       middle node at VDD while tracking (``spice/bootsw.spice``).
     - ``bootsw_stuck`` (starts in that state by ``.ic``; project row ``bootsw_hold_unique``: left
       within one hold) and ``startup_stuck`` (the whole converter, both switches started in that
       state; project row ``startup_from_stuck``: first_good ≤ 1), every corner, switch extracted.
       On the unmended netlist ``bootsw_stuck`` printed an exit at 102.5 ns (tt), and
       ``startup_stuck`` (level A at +0.80 V, ss_hot) a first code 133 short.
   * - R15
     - serious
     - The 2/4 µm equaliser has τ ≈ 30 ns at mid-rail at ss_cold against the 7 ns of DONE: each
       track started with 23–45 % of the last sample between the plates; ``bootsw_stress`` used a
       20/40 µm stand-in.
     - Equaliser sized from the ss_cold mid-rail rows of ``char/tables`` (``spice/gen_cdac.py``):
       first a 20/80 µm transmission gate, now one NMOS of 26/0.35 µm (R19). ``bootsw_stress`` loads the switches with the ``cdac`` cell and the
       comparator and prints the plates' difference as each track starts (``eq_residue_mv``).
     - Project row ``eq_residue`` (≤ 100 mV) at every corner; planted fault
       ``tests/faults/eq_undersized.patch`` (the equaliser generated 2.4 µm wide, a finger's width
       written as the total) is caught by it.
   * - R16
     - minor
     - ``make conv7``, the main job, exits non-zero while ``model_agreement`` is unmeasured, and the
       README gave no run times.
     - The README gives both commands' run times. ``conv7`` prints ``model_err_lsb`` now, so
       ``make conv7`` exits 0 when its rows are met.
     - ``make conv7`` at tt (``signoff sim signoff/opampfreesar.toml conv7 --corner tt``).
   * - R17
     - note
     - The preamp's input capacitance differs while tracking (sampled charge) and while converting
       (steps): a model with its gain from the weights alone misses ``model_agreement`` by about 11
       codes at ±0.85 V.
     - Both are printed at every corner, on the extracted comparator: ``preamp_qin``'s
       ``qin_lin_ff`` (tracking) and ``comp_noise``'s ``cin_ff`` (converting).
     - The model refers every quantity to the top plates' capacitance while tracking and scales
       the comparator's offset and noise by the ratio to the capacitance while converting, both
       measured by charge injection in its own decks at the corner; ``conv7`` prints
       ``model_err_lsb`` (locked row ``model_agreement``, ≤ 1 LSB).
   * - R18
     - serious
     - A routed clock tree takes 0.60–0.77 ns at the slow corner, so outputs change about 1.1 ns
       after CLK falls at the logic's port, not the 0.5 ns that d_cosim models; a forwarded clock
       port is left 0.2–0.4 ns early by the stock flow.
     - The comparator's clock becomes a leaf of the logic's tree (``clk_cmp``), balanced by hand
       and judged by timing against the rows ``logic_setup_slack`` and ``logic_hold_slack``.
     - ``logic_flow`` (``flow/logic_flow.sh``): ``clk_cmp`` a generated clock on its port, balanced
       after the tree with one buffer (``flow/balance.tcl``); ctl, track and eq constrained to
       3.071 ns before its next rising edge with the receiving inverters' loads, cmp 1.5 ns after
       it; rows ``logic_setup_slack``, ``logic_hold_slack`` and ``logic_route``; it also prints
       ``clk_cmp_skew_ns`` and ``clk_to_out_ns``.
   * - R19
     - serious
     - ``hold_droop`` was read on a third switch holding a bare cap_cmim, without the CDAC's
       equaliser: its 80 µm PMOS (gate at VDD) leaks 702 nA between the held plates at ff, 1.08 V,
       105 °C with +FS, about 1 LSB before the MSB step, which RS cannot correct.
     - The equaliser is one NMOS (26/0.35 µm, 11 fingers) whose gate is at 0 V when off, so a plate
       above VDD cannot turn it on (``spice/gen_cdac.py``); ``hold_droop`` stays the switch's own
       leak (R28).
     - Bench ``eq_leak``: the equaliser's own channel charge between the CDAC's held plates at +FS,
       both switches holding and the comparator converting, from the sampling edge to the MSB step;
       project rows ``eq_leak`` (≤ 0.1 LSB, every corner) and ``eq_leak_ff_lowv`` (ff_hot at
       1.08 V): 0.065 LSB at ff_hot and 0.063 LSB at 1.08 V in CI's run of 2e68215. A copy of the
       bench on the old equaliser read 0.79 LSB at ff, 1.08 V.
   * - R20
     - serious
     - ``logic_setup_slack`` (0.060 ns) is timed with gate-only loads on the ctl outputs; 100–250 µm
       routes to the CDAC's driver groups (17–43 fF) give −0.03 to −0.15 ns at slow.
     - Each output constrained with its wire from a floorplan beside the drawn CDAC.
     - Not yet: the CDAC is not drawn, so its driver pins have no place; the logic's wires come
       after it.
   * - R21
     - serious
     - The logic takes 1.12 mW at typical (clock tree 0.44, flip-flops 0.58), nearly four times the
       analog part's 0.30 mW: every flip-flop takes every 140 MHz edge.
     - Clock gating per register group with ``sg13g2_lgcp_1``, rising-edge registers behind one
       inversion.
     - Not yet: ``logic_flow`` prints ``logic_power_uw`` (1.12 mW); no row bounds it yet.
   * - R22
     - serious
     - ``comparator_offset``: σ 1.89 mV over 30 fixed seeds against 2.0 mV; a reseeded 30-sample
       run would exceed 2.0 mV about 30 % of the time.
     - The latch's offset cut: input pair 20/0.4 µm, cross-coupled NMOS 8/0.35 µm, PMOS 4/0.2 µm,
       and the preamp's loads 2 × 28 µm of the same resistance; the preamp pair unchanged (its
       capacitance sits on the top plates, R27) (``spice/latch.spice``, ``spice/preamp.spice``).
     - Project row ``comparator_offset_margin`` (σ ≤ 1.6 mV over the same 30 fixed samples,
       extracted comparator): 1.14 mV in CI's run of 2e68215. ``make offset-200`` (outside CI,
       run at 2e68215): σ 1.27 mV over 200 samples, 95 % interval 1.16–1.41 mV, Anderson–Darling
       p 0.65 (normality not rejected), recorded in ``doc/design_notes.md``.
   * - R23
     - serious
     - After a track longer than 14.3 ns the first held sample shifted by up to 1.08 LSB (ff_hot):
       the preamp's tail mirror lost its drain while TRACK cut it off.
     - While tracking, an NMOS follower (4 µm, gate on TRACK) carries the tail current to VDD, so
       the mirror keeps its current and its drain (``spice/preamp.spice``).
     - ``cdac_settle`` prints ``cmp_memory_lsb`` as a magnitude; project row
       ``comparator_track_memory`` (≤ 0.25 LSB, every corner, extracted comparator): 0.009, 0.008,
       0.014 and 0.049 LSB at tt, ss_cold, ss_hot and ff_hot in CI's run of 2e68215.
   * - R24
     - minor
     - The drawn comparator decided 1.7 times slower than its schematic (536 fF of wiring, 8981 µm²):
       the stretch decision time was missed by the layout.
     - A compact, mirror-symmetric redraw (``layout/comparator.py``: PMOS rows upside down over
       their NMOS rows, each pair's two nets on one shared track, 3904 µm², 324 fF of wiring) and a
       StrongARM tail of 3 µm.
     - ``decision_time`` (locked, in ``signoff/comparator.toml`` and the converter's configuration)
       and ``decision_time_stretch`` (printed): 0.973 and 0.976 ns at ss_cold and ss_hot against the
       stretch 1.0 ns in CI's run of 2e68215 (one recorded attempt, in ``doc/design_notes.md``).
   * - R25
     - serious
     - CI's cost: 330 min of CPU and 53 min of wall clock on 8 cores; on 2 cores past CI's 120-minute
       limit.
     - ngspice's trtol back to 7 in the whole-converter decks (the d_cosim device had lowered it to
       1 for the whole circuit), four start-up conversions where five ran past the rows, the
       comparator's own configuration on the decision-time frame alone, step limits taken as large
       as each figure's convergence allows, conv7's model decks cut to what its codes need, the
       switch's configuration stopping ``cdac_settle`` after its row's read; every figure checked
       before and after at tt (first attempt). The comparator's searches started from the frame's
       decisions, eq_residue in a bench of its own (the planted fault reruns 92 ns, not 520),
       bootsw_stress's short holds, cdac_settle's phase D one clock after C (second). The project's
       rows in the order of their benches' cost, so signoff starts the longest runs first; KLU tried
       and dropped (third). (``doc/design_notes.md``, "CI's cost".)
     - ``.ci/run``'s CPU and wall time (``/usr/bin/time``) on a clean clone, in the README: 214.7
       minutes of CPU and 36.6 of wall clock on 8 cores (2e68215), against 150 and 30: missed,
       open in ``signoff/pending`` (``ci-time``).
   * - R26
     - serious
     - A dither through the RS pair over-ranges the later bits: with D_RS forced, vin = +5 LSB gives
       code 528 instead of 516, and half the injected MSB errors go uncorrected.
     - A dither pair of its own with two drivers, switched at F2 and removed in the code, drawn with
       the CDAC.
     - Not yet: the dither pair comes with the drawn CDAC, the mode after it.
   * - R27
     - serious
     - The drawn CDAC's top-plate budget was tied to the conv7 gain window: 260 fF of wiring gives
       a gain of 1.112 × 512 codes/V, and a −1 dBFS sine clips at 1.122; a 16-unit dither pair on
       top reaches 1.143.
     - The drawn CDAC budgeted by its gain: fitted gain ≤ 1.087 × 512 codes/V at every corner,
       with the dither pair inside it.
     - Not yet: a project row on ``conv7``'s ``gain`` comes with the drawn CDAC. Today's gain is
       1.063–1.068 (README).
   * - R28
     - serious
     - R19's first fix (droop on the real plates with the equaliser over the 86 ns hold) cannot
       pass: the switch alone reads 0.239 of 0.25 LSB at ff_hot, and the plates sit at full scale
       only from sampling to the MSB step.
     - ``hold_droop`` stays the switch's leak over the hold; the equaliser's leak gets its own row
       over the real exposure (one clock and the logic's 0.5 ns).
     - Rows ``eq_leak`` and ``eq_leak_ff_lowv`` (R19).
   * - R29
     - serious
     - Sized output buffers cannot recover the setup slack with the wires of R20: at 30–45 fF the
       slack is −0.02 to −0.17 ns at slow.
     - ``clk_cmp`` deliberately later than the registers' clock by 0.2–0.3 ns at slow, taken from
       the ``cmp`` path's spare time.
     - Not yet: comes with the logic's wires (R20).
   * - R30
     - serious
     - ``make check`` started the configurations at once with fixed job counts (8, 2, 2): on 2
       cores each simulation gets a seventh of a core and conv7 runs past its ``minutes``.
     - ``make check`` runs the configurations one after the other, each with ``signoff run -j
       $(nproc)`` (nproc follows taskset); conv7 and model run one simulation at a time
       (MODEL_JOBS=1); each long bench's ``minutes`` is at least twice its CPU at tt.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, its wall time in the README:
       94.3 min at 7c2e59f (budget 110 minutes: met).
   * - R31
     - serious
     - The held sample's distortion at ss_cold: worst-seed SFDR 64.8 dB there (69–76 dB elsewhere),
       cubic −0.31 LSB at 0.95 V and an input-dependent lag of 31 ps, above the −66 dBc sampling
       budget; the switch had been tuned at ss_hot only.
     - The switch's turn-off made fast and input-independent at ss_cold: mx 6 µm, cb 1.02 pF, ca
       296 fF, mbn/mbp 1 µm (``spice/bootsw.spice``), redrawn (``layout/bootsw.py``).
     - The model prints ``hd3_sample_db`` (the held sample's third harmonic below the signal at
       4.9 MHz, −1 dBFS, no mismatch or noise); project row ``hd3_sample_db`` (≥ 66 dB, every
       corner): 74.1 dB at ss_cold (79.4, 76.7, 83.6 dB at tt, ss_hot, ff_hot), worst-seed SFDR
       70.6 dB there, in CI's run of 2e68215.
