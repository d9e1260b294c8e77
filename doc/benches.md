# Benches of opampfreesar

One section a bench of `signoff/opampfreesar.toml`: what it drives, which node it reads at which
instant, and what it prints. Every bench feeds its signals through a real source impedance (CLK,
inputs, logic levels through 50 Ω with 50–100 ps edges; VDD through 0.2 Ω; VREF through 50 Ω;
IBIAS 10 µA from a current source with 1 MΩ ‖ 1 pF) and loads the comparator's outputs with the
logic's input inverter (0.5/1 µm). The clock is 140 MHz (T = 7.142857 ns); F*n* and R*n* are its
falling and rising edges, as in the conversion sequence of [datasheet.md](datasheet.md). 1 LSB at
the top plates is 1.81 mV (`cdac_weights` lsb_mv) unless a section says otherwise. Run one with
`signoff sim signoff/opampfreesar.toml BENCH --corner tt -j 1 --out build/sim-BENCH`.

## conv7 (`benches/conv7.sp`, command `benches/conv7_run.py`, fit `benches/conv7_fit.py`)
The whole converter (`spice/sar_adc.spice`, logic in d_cosim) converts one over-range warm-up level
and then seven DC levels spread over ±0.85 V (one within 2 mV of mid-scale, not symmetric, each at
least 10 codes inside the range at a gain of 1.15 × 512 codes/V). The command runs the deck on
signoff's header and netlist and the model's block decks (`benches/model_blocks.py`, those of the
bench `model` that noiseless codes of DC levels need: its steps, its offset and its DC samples
without the ramps; no result is shared), beside it as a second process, or after it where
`MODEL_JOBS=1` (`make check`: one simulation a bench). trtol is 7 (`set xtrtol=7`), as in the
benches without logic; ngspice would lower it to 1 for the d_cosim device. A code is
read 2 ns after each rising edge of EOC; its input level 80 ns before that edge, during the hold.
The fit is the least-squares line code = a·v + b over the seven levels (the independently based
gain and offset of IEEE Std 1241, section 7.4.1, as "A Method to Reduce Influence of Gain Errors
and Offsets of Internal Components on Performance of Adaptive Sub-ranging ADCs", section IV.B,
applies it). Prints `code1`..`code7`, `gain` (a / 512, × 512 codes/V; the bench fails outside
1.00–1.15, review R1), `offset_lsb` (b − 511.5), `max_err_lsb` (the largest |code − (a·v + b)|),
`power_mw` and its parts `pvdda_mw`, `pvref_mw`, `pbias_mw` (VDDA, VREF and IBIAS pins over
conversions 1–7), `model_code1`..`model_code7` and `model_err_lsb` (the largest |model code −
transistor code|, the model taking its parameters from this run's block decks alone).
`doc/plot_conv7.py RUN_FOLDER` draws the codes' errors and the residue.

## model (command `benches/model_bench.py`, decks `benches/model_blocks.py`)
Four block decks on signoff's header and netlist at the corner, two at once (`MODEL_JOBS`; 1 in
`make check`): `model_sample` (both
switches, the CDAC and the comparator with CLK low: eleven held samples, seven DC levels and four
ramps, in slots of five clocks with the preamp turned on as TRACK falls as in a conversion; then,
preamp cut off, each step's down and up event a clock apart for the weights; then a 10 fC
injection for the top plates' capacitance while tracking; step limit 0.3 ns), `model_steps` (the
same cells with the
preamp converting and CLK at 140 MHz: a 10 fC injection for the capacitance while converting; for
the steps k0, RS, k1, k2, k3 a down event, two clocks of overload and an up event, the preamp's
output read at the next three compares, 3.05 ns after each step, over its gain from the LSB's
step; step limit 0.1 ns), and the comparator's `comp_noise` (.noise estimate) and `comp_offset`
(untrimmed, the
systematic offset at a corner without a mismatch sample). `model/adc.py` then converts a coherent
4096-point sine at 2007/4096 × 10 MHz, −1 dBFS of 2.0 Vpp, with kT/C and comparator noise drawn
from seeded generators, for ten fixed seeds of capacitor mismatch (1 %/√area of the netlist's
unit, σ/√N for a group of N units). Prints the parameters (`lsb_mv`, `gain`, `c_track_ff`,
`c_conv_ff`, the held sample's pedestal and curvature, the sampling lag, `settle_*_lsb`, `vos_mv`,
`vn_mv`) and the figures: `sndr_db` (worst seed; `sndr_worst_seed`), `sfdr_db`, `enob`,
`inl_max_lsb`, `dnl_max_lsb` (worst over seeds, end-point line, from a noiseless ramp of 16
points an LSB), `sndr_nominal_db` (no mismatch) and `corrected_pct` (10,000 early-decision errors,
a residue shortfall of 0–12 LSB at the MSB or RS compare, counted when the code stays within 1 LSB)
and `hd3_sample_db` (review R31; row hd3_sample_db ≥ 66 dB): how far the held sample's third
harmonic lies below the signal, without mismatch or noise. The same −1 dBFS coherent sine at
2007/4096 × 10 MHz goes through the sampling equation alone, r0 = h(v) − τ(v)·dv/dt with the fitted
cubic h and quadratic τ, and the 4096-point FFT's bin 3 × 2007 folded to 1925 is read against bin
2007. Only h's cubic (in phase) and τ's square (in quadrature, through dv/dt) put power there:
a3·A³/4 and t2·A³·ω/4 for A = 0.891 V. `model.adc.hd3_sample_db` refuses a held fit without its
four terms, a lag fit without its three, a non-finite term or a gain that is not positive.
Writes `params.json` in its run folder for `make spectrum` and `make plots`.

## startup (`benches/startup.sp`, post `benches/startup_check.py`)
- Drives: VDDA and VREF ramp from 0 in 200 ns, every node starts at 0 V (uic, no operating point),
  reset released at 220 ns; conversion 0 starts at the next falling edge (225.05 ns) and conversion
  *n* at 225.05 + 100 *n* ns. Four conversions alternate between two levels (A B A B), each input
  changing 30 ns before its conversion, so that conversions 1 and 2 (the row's) are each judged
  against a later conversion of their level; the run ends 8.6 ns after the fourth EOC. trtol 7 as in
  `conv7`.
- Reads: DOUT at each EOC (`startup_wave.txt`).
- Prints: `first_good`, the index (1 = the first conversion after reset) from which every code
  equals the settled code of its level (its last conversion) within 1 LSB; `code1`..`code4`. The
  script fails when the two settled codes are not as far apart as a gain of 1.00–1.15 × 512 codes/V
  gives.

## startup_stuck (`benches/startup_stuck.sp`, post `benches/startup_check.py`)
- Drives: the whole converter with both input switches started by `.ic` in the switch's second hold
  state (review R14): g 0.60 V, cbp 0.66 V, p at cbn (0.01 V), cbn 0 V, the switch's clock nodes at
  their hold values (TRACK, t, td, n1, n2 low; tb, k, d1, hl at VDD). Supplies are up from the start
  and the operating point is solved around those values (no uic). rshunt, 100 GΩ from every node to
  ground, lets gmin stepping converge: ngspice's transient fallback would not hold the `.ic` values,
  and 10 pA/V is nothing to any node here (1 TΩ no longer converged at tt with the switch of
  7d25b45). The run writes no wave, so gives no figure, unless both gates start at 0.6 V and both
  boot plates at 0.66 V. Such a state follows a brown-out or a long reset (reset
  holds TRACK low). Reset is released at 20 ns; conversion *n* starts at 25.05 + 100 *n* ns; four
  conversions A B A B as in `startup`, with A at +0.80 V (vinp 1.0 V), where a switch whose boost
  is short (0.64 V instead of 1.06 V) is nearly off and its first sample late. trtol 7 as in
  `conv7`.
- Reads and prints: as `startup` (`first_good`); also the switches' gates at the start and the boot
  capacitors' top plates just before the first track.

## comp_delay (`benches/comp_delay.sp`; `benches/comp_delay_tdec.sp` in `signoff/comparator.toml`)
Both decks include `benches/comp_delay_frame.inc`: the frame's circuit, its transient (10 ps step
limit: t_dec within 0.2 ps of a 2 ps limit's) and the decision-time measure, which prints
`t_dec_ns`, `t_pos_ns` and `t_neg_ns`. The comparator's own configuration has one row, the decision
time at the slow corners, and runs `comp_delay_tdec.sp`, the frame alone; `comp_delay.sp` adds the
frame's other measures and the two searches. The comparator runs one conversion-like frame of 14
clocks: TRACK high until F2 (preamp cut off), then compares on R3..R13, the input changed on the
falling edge before each, as the logic does. Rising edge *k* is at *k*·T + 0.05 ns (50 %), falling
edge *k* at *k*·T + T/2 + 0.05 ns. Each input side comes through 50 Ω onto a 5.4 pF cap_cmim (the
CDAC's top plate).

| edge | differential input | read |
|---|---|---|
| R3 | −10 mV | sets q = 0, a defined state before the first timed compare |
| R4 | +1 mV | t_pos: CLK (50 % at the clk pin) to q rising through VDD/2 |
| R5 | −1 mV | t_neg: CLK to q falling through VDD/2 (q is what the logic reads; qb rises one NAND delay earlier) |
| R6 | +128 LSB (+0.232 V) | preamp and latch in overload |
| R7 | −¼ LSB (−0.45 mV) | the step starts 3.0 ns before R7 (0.3 ns ramp into the 0.27 ns input RC); recovery_ok = 1 if q < VDD/2 at F7 (the capture edge); recovery_out_mv = the preamp's differential output at R7 (about −2 mV when recovered; positive is overload left over) |
| R8 | 0 V | moved by the metastable search below |
| R9..R13 | ±4 mV | late bits, so that the frame's supply current is a conversion's |

Prints `t_dec_ns` = max(t_pos, t_neg), `t_pos_ns`, `t_neg_ns`, `recovery_ok`, `recovery_out_mv`,
and `power_uw` (VDD and IBIAS pin power averaged over F0..F14, one conversion at 10 MS/s).

Margin of the overload recovery (review R12): the R7 residue is bisected frame by frame
(`alterparam` and `reset`; a mismatch sample keeps its draw across them; frames cut after the
capture edge, 20 ps step limit: 5, 10 and 20 ps close on the same window) over −2..0 LSB in ten
halvings (0.002 LSB). `recovery_min_lsb` is the smallest residue still decided right (q < VDD/2 at
F7) 3.0 ns after the +128 LSB residue, the upper end of the last window. If either end of the window
never moved the search did not close and no figure is printed. The frame's own R7 is the search's
third trial (−¼ LSB, after −1 and −½ LSB, which are right whenever −¼ LSB is): when the frame decides
it right (recovery_ok = 1) the search starts at 0..¼ LSB with 7 halvings left, on the same grid, so
it closes on the same window; else it runs all ten over −2..0 LSB. The upper end is then counted as
moved only by a trial of the search itself: a frame (10 ps limit) and search (20 ps) that disagree
at −¼ LSB, or a margin in the last 0.002 LSB below ¼ LSB, leave it unmoved and the search fails. Each trial ends 20 ps after F7 (q is the SR
latch's, held through the latch's reset).

Metastable case (review R13): the R8 input (after R7 left q = 0) is bisected over −2..+2 mV in 22
halvings, to 1 nV, below which the simulator's own tolerances (vntol 1 µV, reltol 1e-4) decide; the
frame is then run at the middle of the last window. The first halving (0 V) is the frame's own R8
(d8 = 0, after the same R7): its q at F8 sets one end to 0 V and 21 halvings follow; that end must
still be moved by a trial of the search (else it fails: the frame's 10 ps and the trials' 50 ps
limits disagree at 0 V, or the switching input lies in the last 1 nV below or above it). Trials end
20 ps after F8. `zero_defined` = 1 if q at F8 lies more than
0.1·VDD from VDD/2, the threshold of the logic's single-threshold bridge; `q_meta_v` is that level,
`meta_in_uv` the input. Step limit 50 ps in these frames (10 ps gave the same zero_defined, and an
input 0.6 µV away, under vntol; which side q lands on in the last 1 nV window is arbitrary). At
100 ps a trial at ff_hot with the latch balanced stopped on "timestep too small" (doc/design_notes.md).

## comp_noise (`benches/comp_noise.sp`)
ngspice has no periodic noise analysis and its devices are silent in a transient, so `vn_mv` is an
estimate from small-signal `.noise` runs at two operating points.
1. Preamp. The comparator converting (TRACK low) with its latch in reset (CLK low, the latch's input
   pair loading the preamp). The differential output noise v(outp,outn) is integrated from 10 kHz to
   20 GHz (the preamp's pole, 600–800 MHz, sets the bandwidth) and referred to the input by the DC
   gain a0 from an `.ac` run: vn_pre = onoise_total/a0. Integrating over the whole preamp bandwidth
   is pessimistic: the latch averages over its integration time.
2. Latch. A second latch cell alone (xl2), its inputs at the preamp's output common mode and its clock
   held high, frozen in its integration phase: two bench sources hold its inner output nodes
   (xl2.op, xl2.on) at VDD, so the regenerating loop is open and the tail current flows through the
   input pair and the NMOS cross-coupled pair, as while the pair integrates (the free DC point of a
   clocked latch is its metastable state, with the pair in triode: no use here). The input-referred
   density s_lat is the mean of inoise² over 1–100 MHz at v(xl2.dp, xl2.dn) (flicker included:
   pessimistic). The latch integrates its input for t_int, an equivalent noise bandwidth
   1/(2 t_int); t_int comes from a transient of a third latch cell (xl3) at 1 mV: from its internal
   clock at VDD/2 to the mean of its two output nodes falling 0.2·VDD (the start of regeneration; an
   early end, so a wide bandwidth). vn_lat = √(s_lat/(2 t_int)). Both latch copies are the
   schematic's latch cell (no wires: a shorter t_int, a wider bandwidth than the drawn latch's,
   pessimistic) in both the schematic and the extracted run.

`vn_mv` = √(vn_pre² + (vn_lat/a0)²). The 50 Ω input resistors are noiseless (`noisy=0`): the
source's noise belongs to the CDAC's kT/C budget. Also printed: `vn_pre_mv`, `vn_latch_own_mv`,
`a0`, `t_int_ns`; the preamp's pole `pole_mhz` (−3 dB of the gain from the comparator's pins to the
preamp's outputs, latch in reset as its load) and the input capacitance per side while converting
`cin_ff`, both with a differential drive at 10 MHz; the tail current `itail_ua`, from the
comparator's own supply current (a zero-volt source in its supply pin) converting minus cut off
without IBIAS (the tail is steered to VDD while tracking, so with IBIAS it would still flow);
`rload_kohm`.

Check of the rppd loads' noise: with TRACK high and IBIAS off (pair off, no current) the output noise density at
1 MHz is that of the two loads alone; `rload_noise_ratio` is it divided by √(2·4kT·R), R from the
operating points (R = 2·(VDD − output common mode)/tail current, VDD at the comparator's pin). It
must lie in 0.8–1.25, else ERROR.

Defined states. The three SR latches (the comparator's, xl2's, xl3's) are bistable and symmetric:
an operating point reached from a poor start (gmin stepping, or Newton from partial starting values)
leaves them metastable (q = qb = 0.54 V at tt), each drawing about 0.1 mA through its NAND gates and
the inverters that load q and qb, and the supply current no longer reads the tail current. So every
operating point starts from `.nodeset` values of a defined state of every latch node (q low, qb
high), and the state is checked after every op, `.ac` and `.noise` run (each solves its own
operating point): the NMOS of the bench's six inverters that load q and qb must carry under 0.5 µA
in all (metastable: about 5 µA each at tt). The transient of xl3 starts from `.ic` values of the same
state, checked at t = 0 (|q − qb| over 0.9·VDD for each latch). Any failed check, or a measure that
did not run, prints ERROR and no figure. No KLU here (it breaks `.noise`).

## comp_offset (`benches/comp_offset.sp`)
- Drives: a constant differential input vd around vcm through 50 Ω onto 5.4 pF; TRACK high until F0
  (preamp cut off), then compares on R1 and R2. The deck draws nothing itself: signoff runs it once a
  mismatch sample (seeds 1..30 at tt), and a sample keeps its mismatch across `alterparam` and
  `reset`.
- Reads: q at F2, the capture edge; q = 1 means vd is above the offset. Thirteen halvings of the
  window −20..+20 mV leave 5 µV. vd/2 and −vd/2 are sources of their own in series with vcm, which
  each trial alters (`alter`) before its transient: no `alterparam` and `reset`, which re-expanded
  the netlist and the kit's libraries every trial (about 0.5 s). A trial ends 20 ps after F2. Step limit 200 ps: the input is DC from the start; against 10 ps
  each sample's switching input moves by 0 to 20 µV (5 ps against 10 ps already by one 5 µV step:
  the last steps of the search are the integration's), and the sigma of the 30 by 0.003 mV.
- Prints: `vos_mv`, signed, the middle of the last window; a window edge never moved (offset outside
  the window) fails the run. Every trial starts with q = 0, so the search ends on the side that
  flips the SR latch (the worse one for a converter that keeps the latch's last state); the
  hysteresis against a start with q = 1 is in the design notes.

## preamp_qin (`benches/preamp_qin.sp`)
- Drives: TRACK high (tail steered to VDD, common source at VDD), CLK low (latch in reset, static charge
  only). Both inputs move as a differential full-scale input around vcm does: inp = v,
  inn = 2·vcm − v, v ramped from 0.1 to 1.1 V in 1 µs (about 0.2 µA of displacement current,
  quasi-static) through 50 Ω each. Only the comparator loads the inputs: the CDAC's own capacitor is
  linear and would hide the preamp's charge.
- Reads: Q_in(v), the time integral of the inp source's current, against v at the inp pin, on a
  1 mV grid (0.1 V + 1 mV .. 1.1 V − 1 mV).
- Prints: `qin_lin_ff`, the slope of the least-squares line through Q_in(v); `qin_nl_lsb`, the largest
  deviation from that line in LSB of top-plate charge (VREF·Cu = 1.0 V · 9.8 fF = 9.8 fC).

## cdac_settle (`benches/cdac_settle.sp`; `benches/cdac_settle_err.sp` in `signoff/bootsw.toml`)
`cdac_settle_err.sp` sets `cdac_settle_no_d` and includes `cdac_settle.sp`, which then stops after
phase C's read (322 ns) and prints everything but `cmp_memory_lsb`: the switch's own
configuration has one row, err_lsb.
A full-scale step from 50 Ω sources, sampled in one 14.3 ns track, read as the comparator sees it
(review R11). Both switches sample onto the CDAC with the comparator (its own TRACK `ctrk`, CLK,
IBIAS) on the top plates. TRACK, EQ and the bottom-plate controls change 0.526 ns after a falling
CLK edge, as the logic's do. Every node starts at 0 V (uic); supplies, reference, inputs and the
high logic levels ramp up over 10 ns, and F0 is at 30 ns (the boot capacitors charge within 10 ns,
`bootsw_stress` boot_start_v). An operating point of the floating top plates, the boot latches and
the SR latch does not always converge (x_sf: "timestep too small").

| phase | edges | what happens |
|---|---|---|
| A | F0–F2 | track −FS (vinp 0.1 V, vinn 1.1 V); hold; EQ F13–F14 (DONE) |
| B | F14–F16 | the sources step to +FS as TRACK rises (100 ps edges); TRACK falls at F16, 14.3 ns later; hold; EQ F27–F28 |
| — | F24–F26 | in B's hold, P's LSB unit (ctl16) steps from VREF to ground and back: 1 LSB of the code |
| C | F28–F40 | a long track (12 clocks, 86 ns) at the same +FS, the reference of settled plates; the preamp is cut off only for its last two clocks (ctrk F38–F40), as in B; hold one clock (C's read); EQ F41–F42 |
| D | F42–F54 | C again with the preamp cut off for the whole long track (ctrk = TRACK) |

C's hold was 11 clocks (EQ F51–F52, D F52–F64, 497 ns) until the CI's-cost work (design notes, "CI's
cost"): one clock is what C's read needs (2.9 ns after TRACK falls). What D's read depends on is the
comparator's state after D's 86 ns cut-off, which has forgotten what came before the cut-off (the
IBIAS node recovers in about 10 ns): before D the comparator converts the same held +FS for 1 clock
instead of 11 and has the same EQ clock; the run ends at 425.6 ns.

The held differential top-plate voltage is read 2.9 ns after TRACK falls: the switches have opened
(about 0.3 ns after TRACK), the preamp is on, and the first compare's CLK edge is 3.05 ns after
TRACK. The LSB is the change of the top plates' difference averaged over the clock before (F23–F24)
and the clock after (F25–F26) the ctl16 step, less the drift of the held difference (F22–F23 to
F23–F24, times two). The preamp has settled there: the held difference moves by about 1 mV over the
first 40 ns of a hold as the preamp settles after turning on, and within each clock by the latch's
kickback, so one instant early in a hold would not do. Where a plate sits above VDD (ff, 1.08 V,
105 °C: +FS puts TOPP at 1.1 V) the equalizer's PMOS leaks between the plates and the held
difference drifts.

Prints (LSB = the measured ctl16 step, differential):
- `err_lsb`: |held after B − held after C|, what the 14.3 ns track left of the step (row
  cdac_settling); the comparator's history is the same at both reads.
- `cmp_memory_lsb`: held after D − held after C, signed: what the comparator adds to the held sample
  after an 86 ns cut-off against a 14.3 ns one. The preamp's tail mirror loses its drain while cut
  off and kicks the IBIAS node, which recovers over some 10 ns; the converter's tracks all last
  14.3 ns, so it is the same in every conversion, but the first conversion after a long track (a
  paused clock) carries it. No row; an open item.
- `pedestal_lsb`: held after C − tracked after C (as TRACK crosses VDD/2 falling), signed.
- `err_half_lsb`: |tracked halfway through B (7.1 ns after the step) − tracked after C|, a margin.
- `tau_ns`: settling time constant of B from 3 and 5 ns after the step, against tracked after C
  (only where the track still approaches its level from below).
- `lsb_mv`, `held_b_v`, `held_c_v`, `hold_drift_mv_ns` (drift late in B's hold, F22–F24).

## cdac_weights (`benches/cdac_weights.sp`, generated by `benches/gen_cdac_weights.py`; post `benches/cdac_dnl.py`)
- Drives: the CDAC alone; each of the 36 bottom-plate groups steps once from its start state to the
  other level, 6 ns apart from 10 ns on, through 50 Ω. The top plates hang on 1 GΩ to vcm (τ 5 ms:
  the run sees the array alone), each loaded by a 200 fF cap_cmim standing in for the comparator's
  input while converting.
- Reads: each top plate 0.2 ns before its group's step and 0.5 ns before the next one, echoed as
  `cdac_step INDEX AFTER BEFORE`.
- Prints (post script): `dnl_max_lsb`, the largest |DNL| of the inner codes from a fine ramp through
  the SAR algorithm (`model/sar.py`) with these weights; `lsb_mv`, the average code width at the top
  plates; `dnl_mid_lsb`, the DNL at the mid-scale transition (of codes 511 and 512 the larger in
  magnitude, signed; its spread over mismatch samples is the CDAC's matching); `w_k0_lsb`, the MSB
  step (256 when ideal); `w_rs_lsb`, the RS step (16 when ideal). The script fails when a step is
  missing, repeated, garbled or of the wrong sign.

## bootsw_stress (`benches/bootsw_stress.sp`)
- Drives: two bootsw instances (P and N) sample onto the CDAC's own top plates (bottom plates held in
  the start state) with the comparator on them as in the converter (CLK falling 0.5 ns before TRACK
  and EQ change). EQ drives the CDAC's equalizer during the last clock before each TRACK. A third
  instance (xhold, P's input, no EQ) holds its sample on a 5.41 pF cap_cmim for the droop (the
  stand-in equals CDAC, wiring and preamp input; a held plate of its own has no second plate to
  equalize with). Every node starts at 0 V (uic, supplies and inputs ramp in 10 ns); TRACK first
  rises at 20 ns, high for 2 clocks (14.29 ns); conversions 0–2 hold for 3 clocks (the input's step,
  one clock, EQ) and 3–4 for the converter's 12 (100 ns frames, the droop's holds): TRACK rises at
  20, 55.7, 91.4, 127.1 and 227.1 ns, and the run ends at 327.1 ns. P-side input by conversion *k*
  (N mirrored about vcm), changed 10–12 ns after each sampling: *k* = 0: 1.1 V (first track, from
  vout = 0); 1: 0.1 V; 2: 1.1 V (ron); 3: 0.05 V (over-range); 4: 1.15 V (over-range); then 0.05 V.
  Until the CI's-cost work every conversion held for 12 clocks (520 ns): the rows read the TRACK
  edges, the input's steps and the two droop holds, which the 3-clock holds keep (design notes).
- Reads and prints:
  - `vds_max_v`, `vg_max_v`: largest |Vds|, and largest |Vgs| or |Vgd|, of any device of xdutp and
    xdutn from 30 ns on (both TRACK edges, holding). The terminal pairs are listed by hand from
    `spice/bootsw.spice`: a device added or rewired there needs its pairs in the bench.
  - `vds_first_v`, `vg_first_v`: the same over the first track after power-up (vout from 0 V).
  - `ron_ohm` (and `ron_vin_v`): xdutp's resistance at vin 1.1 V (conversion 2), when 20 mV is left
    across it.
  - `boot_start_v`: boot capacitor voltage at the end of the first TRACK, lower of P and N.
  - `droop_lsb`: change of xhold's output from 8 ns after sampling (the gate has reached 0 V at every
    corner; what moves vout before that is the pedestal) to 0.1 ns before the next TRACK (77.6 ns,
    input step included), scaled to the 86 ns hold; worse of the 1.15 V and the 0.05 V sample; in LSB
    of 1.80 mV (`cdac_weights` lsb_mv 1.793–1.796 over the corners with the first equalizer, 1.808
    with the NMOS one).
  - `power_mw`: VDD power of the two switches over conversions 3–4, the two 100 ns frames (before
    the shortened holds: conversions 1–4).
  - The equalizer's residue (row eq_residue) is read by its own bench, `eq_residue`, below; here EQ
    still closes each hold, so the track-start stress after an opposite sample is the equalized one.

## eq_residue (`benches/eq_residue.sp`)
The top plates' difference as a track starts after one clock of EQ (review R15; row eq_residue,
≤ 100 mV at every corner, and the planted fault eq_undersized).
- Drives: bootsw_stress's circuit without its hold instance: both bootsw cells sample onto the
  `cdac` cell (bottoms in the start state) with the comparator on the plates (CLK falling 0.5 ns
  before TRACK and EQ change, its TRACK with the switches', IBIAS, the logic's input inverters).
  Every node starts at 0 V (uic, supplies in 10 ns). TRACK rises at 20 ns for 2 clocks, then every
  5 clocks; each hold is 3 clocks, the last of them EQ, which falls as TRACK rises. The P input
  (N mirrored about vcm) is 1.1 V for the first track (+FS, from 0 V), 0.05 V for the second (−1.1 V
  differential, over-range), 1.15 V after, each step 10–12 ns after the sample. 92 ns.
- Reads: TOPP − TOPN as EQ rises (the held sample, `held_fs_v`, `held_or_v`) and as the next TRACK
  crosses VDD/2 rising (EQ off, the switches not yet on).
- Prints: `eq_residue_mv`, the larger |TOPP − TOPN| of the two TRACK rises, in mV; `held_fs_v`,
  `held_or_v`. It prints ERROR and no figure if an EQ or TRACK rise is missing, or the plates did not
  hold +0.9 V or more after the first track and −1.0 V or less after the second.
- Until the CI's-cost work the row read bootsw_stress at its TRACK rises 2–5 (three full-scale
  samples and one over-range, each after an 86 ns hold). The hold's length does not enter the
  residue (over 86 ns a held plate moves by under 0.25 LSB, 0.45 mV, row hold_droop), and a larger
  opposite sample leaves a larger residue (the equalizer's discharge of a symmetric pair follows one
  trajectory), so the over-range sample is the worst; the full-scale one is kept beside it.
  `tests/test_eq_residue.py` runs the measurement on known waveforms.

## bootsw_stuck (`benches/bootsw_stuck.sp`)
- Drives: one bootsw started by `.ic` in its second hold state (review R14: g 0.60 V, cbp 0.66 V,
  p 0.01 V, cbn 0 V; clock nodes at their hold values), operating point solved around those values
  (no uic); one hold (85.7 ns), then one track (14.29 ns). Load 5.41 pF cap_cmim, input at vcm.
  That state (mpn on, mp feeding g from cbp against md) drew current from VDD through mc, mp, md and
  n1, and the next track boosted by 0.64 V instead of 1.06 V, before mq1/mq2 were added.
- Prints: `stuck_exit_ns`, from the start until g falls below 0.1 V (1000 if never);
  `stuck_margin_ns`, the hold minus it; `boost_v`, cbp − cbn 0.1 ns before the end of the following
  track (1.06 V at tt from a normal start); `stuck_ivdd_ua`, VDD current over the last 10 ns of the
  hold (28 µA at tt while stuck); `g_start_v`.

## eq_leak (`benches/eq_leak.sp`)
Charge that the CDAC's top-plate equalizer, off, moves between the held plates over the exposure
that the converter gives them at full scale (reviews R19, R28; rows eq_leak at every corner and
eq_leak_ff_lowv at ff_hot with VDD 1.08 V, both ≤ 0.1 LSB).
- Drives: the converter's sampling path as it holds: both bootsw cells sample a DC +FS (vinp
  1.10 V, vinn 0.10 V through 50 Ω) onto the `cdac` cell, bottoms in the start state, with the
  comparator on the plates (its TRACK with the switches', CLK through 50 Ω, IBIAS as everywhere,
  the logic's input inverters on q and qb). EQ is on F0–F1 (the DONE clock), TRACK F1–F3, each
  0.526 ns after its CLK edge; no step follows, so the plates stay where +FS leaves them. Every node
  starts at 0 V (uic), supplies ramped over 10 ns.
- Reads: from TRACK's fall at the cell pins (the sampling edge) over one clock and the logic's
  0.5 ns (7.64 ns, to the MSB step; the switches open some 0.4 ns after TRACK's fall, so the window
  is longer than the plates' true exposure) the time integral q of the equalizer's own channel
  current, `@n.xdac.xeqn.nsg13_lv_nmos[ids]` (TOPP to TOPN). The code's unit of charge, VREF·Cu, is
  read in the same run as the charge that a lone kit unit capacitor (cap_cmim 2.5 × 2.5 µm) takes
  from a step of {vref} through 50 Ω, so the unit follows the corner's capacitor model.
- Prints: `eq_leak_lsb` = 2|q| / (VREF·Cu), the change of the held charge difference in codes (the
  plates' capacitance drops out: a charge q from TOPP to TOPN moves the difference by 2q/C, one
  code by VREF·Cu/C); `eq_leak_na`, the mean current over the window; `lsb_charge_fc`;
  `held_diff_v`, TOPP − TOPN at the window's end. It prints ERROR and no figure if TRACK never
  fell, the plates are less than 0.9 V apart, or the unit charge is outside 5–15 fC.
- Why the device's current and not the plates' drift: the held difference also moves by the
  switches' own leak (judged by hold_droop over the whole hold), and by about 1 mV as the preamp
  turns on at the sampling edge and its latch kicks back each clock, ten times the row's limit.
  Two real configurations with and without the leak do not exist (the equalizer is part of the
  cell, and a plate pair at equal voltages changes the comparator's and the switches' share too);
  the channel current is the equalizer's alone. Its gate and junction currents go to the gate
  driver and the substrate, not to the other plate, and are left out: a DC run of the device at ff,
  105 °C, 1.10 V to 0.10 V, gate at 0 V gave 33.0 nA of channel current, 0.15 nA from drain to gate
  and 5 pA of drain junction.
- Every device between TOPP and TOPN in `spice/cdac.spice` must be read here:
  `tests/test_eq_leak.py` fails otherwise. A copy of the bench on the previous CDAC (20 µm NMOS and
  80 µm PMOS, gate at VDD), reading both devices, gave 0.79 LSB at ff, 1.08 V, 105 °C: the row fails
  for the reason it exists.

## logic_bench (`tests/logic/tb_sar_logic.sv`)
The SAR logic's self-checking bench in Icarus; see [logic.md](logic.md).

## Outside CI
- `make conv7-mismatch`: conv7 at tt over five fixed seeds; `benches/conv7_seeds.py` tabulates the
  run folders (one line a run: codes, gain, offset, worst error, power, or why the fit stopped).
- `make crossings`: each block's shortest benches at six crossed corners
  (`crossings/opampfreesar.toml`); `crossings/table.py` collects figures, limits, statuses and
  margins into `build/crossings/table.md`, naming the commit.

## Sizing sweeps (`char/`, outside CI)
Generated tables in `char/tables/`, committed; each run uses one thread at a corner of
`signoff/opampfreesar.limits.toml`.
- `char/sweep.py` (`make tables`):
  - `gmid_<dev>_<corner>.csv`: per length, vgs, id/W (A/µm), gm/id (1/V), gm/gds, cgg/W (fF/µm), ft
    (GHz), vth, at |vds| = 0.6 V, W = 5 µm, ng = 1 (NMOS: source and bulk at 0, drain at 0.6 V;
    PMOS: source and bulk at VDD, drain at VDD − 0.6 V).
  - `ron_<dev>_<corner>.csv`: channel resistance of a 1 µm wide, minimum-length switch, gate at the
    rail, against the source level (bootstrap and top-plate switches, CDAC drivers).
  - `inv_delay_<corner>.csv`: 50 % delay of an inverter (Wp = 2 Wn, L = 0.13 µm) driving a load,
    50 ps input edge.
- `char/boot_ron.py`: `boot_ron_nmos_<corner>.csv`, R·W in Ω·µm of an L = 0.13 µm switch, W = 10 µm,
  ng = 2, bulk at 0, 10 mV across it, its gate held a fixed boost vboost above its source, against
  the source level. The switch is sized from it: the boost it sees is the boot capacitor's VDD less
  the charge shared with the gate side.
- `char/bootsw_sampling.py`: `bootsw_sampling_<corner>.csv`, harmonics of the held differential
  sample of two bootsw cells driven from 50 Ω by a −1 dBFS differential sine (0.891 V peak
  differential, common mode 0.6 V) at 31/64 · 10 MHz = 4.84 MHz, sampled 64 times at 10 MS/s
  (coherent: 31 cycles in 64 samples). Each switch drives a 5.41 pF cap_cmim top-plate stand-in; a
  transmission gate equalizes the two plates in the last clock before each track, as the CDAC's EQ
  does. The held value is read 8 ns after TRACK falls (after the sampling pedestal). The sine is
  fitted at the known frequency; HD2..HD5 are the DFT bins of the harmonics relative to the
  fundamental.
