# SAR logic

`rtl/sar_logic.sv`: the sequencer, the decision registers and the RS code correction. Ports:
`clk rst_n cmp -> clk_cmp track eq ctl[35:0] dout[9:0] eoc`.

## Sequence

The comparator evaluates on each rising edge of its clock `clk_cmp` and holds its decision in an SR
latch. The logic works on the falling edge of `clk` only: it captures `cmp` there and changes all
its outputs there. One conversion is 14 clocks (100 ns at 140 MHz), falling edges F0 to F13:

| edge | action |
|---|---|
| F0 | track = 1, eq = 0, eoc = 0; bottom plates in the start state |
| F2 | track = 0 (sampling instant) |
| F3 | capture D9 (MSB), the ±256 step (split bit k = 0) |
| F4 | capture D_RS, the ±16 RS step (one side's RS capacitor GND → VREF) |
| F5…F11 | capture D8…D2, the ±128…±2 steps (split bits k = 1…7) |
| F12 | capture D1, the ±1 step (one side's LSB unit VREF → GND) |
| F13 | capture D0 (no step); dout = clamp({D9..D0} + 32·D_RS − 16, 0, 1023), eoc = 1, bottom plates back to the start state, eq = 1 (switches still off) |

F14 is the next conversion's F0; dout holds until the next F13. After the MSB step the weights left
are 16 + 128 + … + 1 + ½ = 271.5 LSB, so an MSB or RS decision wrong by up to 15.5 LSB is taken back
by the later bits; the −16 removes the known shift of the RS pair's ground start.

Reset (rst_n low) acts at once: track = 0, eq = 1, ctl in the start state, dout = 0, eoc = 0. The
first falling edge after its release is F0. It must be released away from a falling edge
(recovery and removal); the benches release it a quarter period after a rising edge.

## ctl layout

`cmp` = 1 means TOPP > TOPN (a positive residue). ctl = 1 puts a bottom plate at VREF, 0 at ground.
Offset o = 0 for the P side, 18 for the N side:

| bit | capacitor | start | step |
|---|---|---|---|
| ctl[o+2k] | half "a" of split bit k (k = 0: 128 units … k = 7: 1 unit) | VREF | can only fall |
| ctl[o+2k+1] | half "b" of split bit k | GND | can only rise |
| ctl[o+16] | LSB unit, 1 Cu | VREF | after D1 |
| ctl[o+17] | RS capacitor, 16 Cu | GND (both sides) | after D_RS |

Steps, after decision D:
- split bit k: D = 1: P a-half 1 → 0 and N b-half 0 → 1 (the residue falls by 2^(8−k) LSB);
  D = 0: P b-half 0 → 1 and N a-half 1 → 0 (it rises by as much);
- LSB: D1 = 1: P LSB unit 1 → 0 (falls by 1); D1 = 0: N LSB unit 1 → 0 (rises by 1);
- RS: D_RS = 1: N RS 0 → 1 (falls by 16); D_RS = 0: P RS 0 → 1 (rises by 16).

## Bench (`tests/logic/tb_sar_logic.sv`, bench `logic_bench`)

Models, independent of the design's internals:
- CDAC: residue = vin_s + Q(ctl P side) − Q(ctl N side), in LSB, where Q sums w_i·(ctl_i − start_i)
  over one side's capacitors (split halves 128 >> k, LSB unit 1, RS 16) and vin_s is the
  differential input held when track falls. One LSB is one code.
- comparator: cmp <= (residue seen > 0) on each rising edge; the residue seen is the residue plus
  an injected early-decision error at the MSB compare (first after sampling) and the RS compare
  (second). Outside the eleven compares of a conversion cmp is random: the logic must not use it.

Expected code, from {D9..D0} + 32·D_RS − 16 of a converged search (final residue in (−1, 1],
D0 = residue > 0): DOUT = ceil(vin) + 511, clamped to 0…1023. Code k covers vin in (k − 512,
k − 511], centred on k − 511.5; vin = 0 gives 511, vin = 1/64 gives 512.

Sections: reset (unknown outputs, reset values, the first edge after release is F0); the ideal
sweep of −540…+540 LSB, every code edge and 1000 random inputs (exact codes); early-decision errors
of up to 12 LSB at the MSB and RS compares (codes within 1 LSB); one error of 20 LSB, beyond the
redundancy, an expected miss that must be missed; reset in mid-conversion. Throughout: the 14-clock
sequence edge by edge, outputs changing only at falling edges, no unknown output, clk_cmp equal to
clk, and the wrapper's outputs equal to the logic's.

Plusargs: `+perturb_expected=N` adds N to every expected code (a planted wrong expectation that
must be reported); `+vcd=FILE` dumps the logic over the 1000 random conversions and stops there
(the flow's power workload).

## Timing: clk_cmp and the 0.5 ns

Each step has T/2 − 0.5 ns = 3.07 ns to settle before the next compare: the logic's outputs change
at most 0.5 ns after the comparator's clock edge. The routed clock tree takes about 0.6 ns at the
slow corner, so this holds only against a clock that has passed through the same tree (review R18).
`clk_cmp` is that clock: in RTL it is `clk` itself, and the flow balances its port with the
registers' clock pins once the tree is built. The comparator takes `clk_cmp`.

In simulation the tree is ideal: the comparator and d_cosim both take CLK (`spice/sar_logic.spice`
has no clk_cmp pin), and d_cosim's 0.5 ns delay stands for the routed clock-to-output. From CLK's
falling edge through vdd/2 to an output's vdd/2 crossing: adc_bridge 1 ps + d_cosim 0.5 ns + half of
the 50 ps output edge = 0.526 ns (`tests/test_logic.py` measures 0.4–0.6 ns).

## The flow (`flow/`, bench `logic_flow`)

`flow/logic_flow.sh` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, CORNERS = slow
fast, the platform's Liberty) on `rtl/sar_logic.sv` at 140 MHz with `flow/config.mk`, then times
the routed block (6_final.odb with its SPEF) at slow and at fast, each in an OpenROAD session of its
own, and takes the power at typical. The work folder is `$SIGNOFF_DIR/orfs` (or
`build/logic_flow/orfs`); `make flow` runs it by hand.

Constraints (`flow/sar_logic.sdc`): clk at 7.143 ns, 5 % derate early and late. Once the tree is
built, clk_cmp is a generated clock on its port; ctl, track and eq carry an output delay of
3.071 ns (−1.5 ns for hold: they hold until the decision) against it, and cmp arrives 1.5 ns after
its rising edge (the decision-time limit). Loads are the input inverters of the receiving blocks.

Steps the flow adds (`flow/pre_cts.tcl`, `flow/post_cts.tcl`, `flow/balance.tcl`):
1. Before the tree, the buffer that `buffer_ports` put before clk_cmp is marked as netlist: as a
   timing buffer the tree builder skips the whole clock net (CTS-0105) and builds no tree.
2. After the tree: the SDC again (with the generated clock); the port buffers in front of ctl,
   track and eq removed (0.13 ns of the 0.5 ns at slow); then buffers inserted before clk_cmp's port
   until its rising edge lies within 0.03 ns of the registers' mean clock-pin latency at slow, the
   cells of the chain chosen together for the smallest skew; then the stock timing repair.
3. The skew is read where clk's edge leaves the chain (the generated clock's latency at the port
   mixes the corners in the flow's two-corner session); the sign-off sessions read it at the port.

Figures (`flow/flow_figures.py`): setup_slack_ns (slow), hold_slack_ns (fast), route_violations
(last DRT-0199 count), clk_to_out_ns (0.5 ns minus the worst slack of ctl, track and eq at slow:
the latest output after clk_cmp's edge as timed, derates included), clk_cmp_skew_ns (slow; also at
fast), logic_power_uw (typical Liberty, 1.2 V, 25 °C, activity from the logic bench's 1000 random
conversions as a VCD, `+vcd=FILE`).

## Results

One run of `signoff sim signoff/opampfreesar.toml logic_flow --corner tt -j 1` at commit 65c4179
(routed block, SPEF of 6_final; slow: the platform's sg13g2 Liberty at 1.08 V, 125 °C; fast: 1.32 V,
−40 °C; typical: 1.2 V, 25 °C):

| figure | value | limit |
|---|---|---|
| setup slack at slow, 5 % derate (setup_slack_ns) | 0.060 ns | ≥ 0 |
| hold slack at fast, 5 % derate (hold_slack_ns) | 0.177 ns | ≥ 0 |
| routing violations, last DRT-0199 (route_violations) | 0 | 0 |
| setup slack at fast / hold slack at slow | 0.310 / 0.419 ns | — |
| clk_cmp's edge to the latest of ctl, track, eq at slow (clk_to_out_ns) | 0.440 ns | 0.5 ns (the SDC's budget) |
| clk_cmp against the registers' mean clock-pin latency, slow / fast (clk_cmp_skew_ns) | −0.007 / −0.007 ns | ±0.03 ns (balance) |
| power at typical, the bench's 1000 random conversions (logic_power_uw) | 1116 µW | — |
| registers; core area | 63; 6624 µm² at 51 % | — |
| run time (wall clock, ORFS on two cores) | 3.3 min | — |

The worst setup path is the step output: ctl[2], 0.060 ns inside the 0.5 ns that d_cosim and the
model assume. Of the power, the clock tree takes 0.44 mW and the flip-flops' internal power 0.58 mW.

![routed sar_logic](sar_logic_layout.png)

The picture: `$PYTHON_EXE doc/plot_logic_layout.py GDS doc/sar_logic_layout.png` on that run's
6_final.gds (152.9 × 152.9 µm with the power ring); `make doc/sar_logic_layout.png` does the same
after `make flow`.
