Design review of opampfreesar
=============================

The plan was reviewed once before any design work, by reading the specification, the locked limits
and the plan and working concrete cases through them by hand with the kit's numbers; nothing was
simulated in that review. A second reading of the plan later added two cases (S1, S2). The first
build (every block as transistors, on the schematic) was then reviewed by reading its netlists,
benches and measurement scripts and running short benches at one corner (R11–R18). This table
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
       square-half case (caught). The model's reading of the same weights: not yet (no model).
   * - R3
     - serious
     - The always-on preamp's gate charge is sampled with the input and returned when the pair
       balances: up to +10 LSB at +0.88 V at ss_cold.
     - While TRACK is high the preamp tail is off and its common source and outputs are held at
       VDD (``spice/preamp.spice``).
     - ``preamp_qin`` prints the nonlinear part of the track-mode input charge
       (``qin_nl_lsb``), project row ``preamp_track_charge`` (≤ 0.25 LSB, every corner); conv7's
       levels at ±0.85 V and near mid-scale. The fine DC ramp (make
       target, INL after the fit): not yet.
   * - R4
     - serious
     - Cp under-budgeted: the code full scale drops to 1.75–1.81 Vpp and a −1 dBFS sine clamps.
     - Cu 2.5 × 2.5 µm (9.8 fF), Ctot ≈ 5.4 pF, Cp ≤ 260 fF.
     - ``conv7``'s ``gain`` at every corner (code full scale = 1024/gain); ``cdac_weights``'s
       ``lsb_mv``. The model's SNDR with the clamp: not yet (no model).
   * - R5
     - serious
     - Preamp overload: after a +128 LSB residue and the 128 step, 0.7–2.2 LSB of the overload is
       still at the input 3.0 ns later with a 210–300 MHz pole: D7 wrong.
     - rppd loads ≈ 7.5 kΩ, tail 80 µA, pole ≥ 450 MHz at ss_hot with the real load; DAC and
       preamp settle together in the 128-step budget.
     - ``comp_delay`` prints ``recovery_ok`` for +128 LSB then −¼ LSB, 3.0 ns after the step, at
       every corner (project row ``overload_recovery``), and the margin ``recovery_min_lsb`` (R12). The model's per-step settling from a cdac-with-comparator transient: not yet.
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
     - ``conv7`` runs with the 50 Ω reference and CREF. The cdac-with-comparator transient
       behind R5: not yet.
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
     - ``conv7`` and ``startup`` run with it. The flow's constraint (CLK-fall to ctl, track, eq
       ≤ 0.5 ns at the slow corner) and the model's settling time: not yet (no flow, no model);
       listed in ``signoff/pending``.
   * - S2
     - serious
     - The SNDR model sees no CDAC mismatch, so an array with ten times the budgeted mismatch
       (mid-code DNL σ ≈ 1.2 LSB) changes no figure.
     - The unit capacitors are separate instances with their own mismatch draws; a row holds the
       spread of the mid-scale DNL over 30 fixed-seed samples.
     - ``cdac_weights`` at 30 mismatch samples, project row ``cdac_mid_dnl_mismatch`` (σ ≤ 0.25
       LSB). The model's random capacitor errors and worst SNDR over seeds: not yet (no model);
       listed in ``signoff/pending``.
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
     - Equaliser NMOS 20 µm, PMOS 80 µm, sized from the ss_cold mid-rail rows of ``char/tables``
       (``spice/gen_cdac.py``). ``bootsw_stress`` loads the switches with the ``cdac`` cell and the
       comparator and prints the plates' difference as each track starts (``eq_residue_mv``).
     - Project row ``eq_residue`` (≤ 100 mV) at every corner; planted fault
       ``tests/faults/eq_undersized.patch`` (the 2/4 µm gate again) is caught by it.
   * - R16
     - minor
     - ``make conv7``, the main job, exits non-zero while ``model_agreement`` is unmeasured, and the
       README gave no run times.
     - The README gives both commands' run times. The exit status is not fixed: ``signoff sim``
       counts every row of the bench, and ``model_agreement`` has no figure until the model exists.
     - Not yet; listed in ``signoff/pending`` (``main-job-exit``).
   * - R17
     - note
     - The preamp's input capacitance differs while tracking (sampled charge) and while converting
       (steps): a model with its gain from the weights alone misses ``model_agreement`` by about 11
       codes at ±0.85 V.
     - Both are printed at every corner, on the extracted comparator: ``preamp_qin``'s
       ``qin_lin_ff`` (tracking) and ``comp_noise``'s ``cin_ff`` (converting).
     - The model's use of them: not yet (no model); listed in ``signoff/pending``.
   * - R18
     - serious
     - A routed clock tree takes 0.60–0.77 ns at the slow corner, so outputs change about 1.1 ns
       after CLK falls at the logic's port, not the 0.5 ns that d_cosim models; a forwarded clock
       port is left 0.2–0.4 ns early by the stock flow.
     - The comparator's clock becomes a leaf of the logic's tree (``clk_cmp``), balanced by hand
       and judged by timing against the rows ``logic_setup_slack`` and ``logic_hold_slack``.
     - Not yet (no flow script); listed in ``signoff/pending``.
