# opampfreesar

A 10-bit, 10 MS/s differential SAR ADC in IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08–1.32 V,
0–105 °C) for on-die supply-droop and current telemetry. It needs no op-amp: two bootstrapped NMOS
switches sample the input onto the top plates of a differential cap_cmim CDAC, a preamplifier and a
StrongARM latch compare the top plates, and SAR logic in SystemVerilog steps the bottom plates.
Residual voltage shift (RS) replaces the wait for the early bits to settle: one RS capacitor pair
(16 units a side, both bottom plates starting at ground) is switched on one side after the MSB, so
any MSB or RS decision made on a residue that has not settled (always short, toward the MSB's side)
is corrected by the later bits, and the logic subtracts the known shift:
`DOUT = {D9..D0} + 32·D_RS − 16`, clamped to 0…1023. Full scale is 2.0 Vpp differential around
0.6 V; the reference is 1.0 V; the clock is 140 MHz (14 clocks a conversion).

```
              VDDA VREF(1.0 V) IBIAS(10 uA)            CLK (140 MHz)   RST_N
                |     |   |                              |               |
 VINP --50ohm--[bootsw P]--+ TOPP --+------+        [clock buffer]       |
                           |  cdac P  [EQ] |--[preamp]--[StrongARM+SR]-->CMP
 VINN --50ohm--[bootsw N]--+ TOPN --+------+   ^  ^        ^  ^          |
      (bench)     ^        |  cdac N      IBIAS mirror TRACK  CLKC       v
                  |        +-- CREF on VREF (decap)                 [sar_logic.sv]
                  +---- TRACK ------------------------------------- (d_cosim, Icarus)
                           bottom-plate drivers <--- 36 controls ------/   |
                                                          DOUT[9:0], EOC <-+
```

The datasheet is [`doc/datasheet.md`](doc/datasheet.md): pins, timing, characteristics over the
corners, power, area, layouts and the model's plots.

## Results

Every cell is from one run of `make check` (the README's test command, by `.ci/run` on a clean clone
of commit 2e68215 with an empty HOME, on 8 cores), i.e. `signoff run signoff/opampfreesar.toml`,
where the comparator and both switches are simulated as Magic's extraction of their layouts
(capacitance only) and the CDAC as its schematic with estimated wire loads, at the four locked
corners: tt (1.20 V, 27 °C), ss_cold (1.08 V, 0 °C), ss_hot (1.08 V, 105 °C), ff_hot (1.32 V,
105 °C). All three configurations ended in SIGNOFF PASS. "limit" is the specification's, or the
project's own row where marked (p). Rows marked (model) come from the converter's model with its
parameters from block simulations at the corner (comparator and switches extracted, CDAC
schematic). The schematic-only runs of the README before this one (commits 5fefcce to 26c277e) were
not repeated on the resized switch and the redrawn comparator, so no schematic column is shown.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| worst code error after gain/offset fit, LSB (`conv7`) | ≤ 2 | 0.38 | 0.49 | 0.49 | 0.40 |
| fitted gain, × 512 codes/V (`conv7`; the bench fails outside it) | 1.00–1.15 | 1.0559 | 1.0549 | 1.0549 | 1.0584 |
| fitted offset, LSB (`conv7`) | — | −0.07 | +0.23 | +0.23 | −0.09 |
| analog power at 10 MS/s, mW (`conv7`) | ≤ 0.8 at tt | 0.324 | 0.273 | 0.286 | 0.401 |
| VDDA / VREF / IBIAS power, mW (`conv7`) | — | 0.277 / 0.044 / 0.0034 | 0.221 / 0.048 / 0.0039 | 0.234 / 0.048 / 0.0035 | 0.358 / 0.040 / 0.0027 |
| model's codes against conv7's, largest difference, LSB (`conv7`) | ≤ 1 | 0 | 0 | 0 | 0 |
| first good conversion after power-up (`startup`) | ≤ 2 | 1 | 1 | 1 | 1 |
| first good conversion, switches started in their second hold state (p) (`startup_stuck`) | ≤ 1 (p) | 1 | 1 | 1 | 1 |
| switch leaves its second hold state, ns (p) (`bootsw_stuck`) | ≤ 85.7 (p) | 1.51 | 1.65 | 2.77 | 1.20 |
| decision time at 1 mV, ns (`comp_delay`) | ≤ 1.5 slow (stretch 1.0) | 0.588 | 0.973 | 0.976 | 0.563 |
| overload recovery, +128 then −¼ LSB, 1 = right (`comp_delay`) | = 1 (p) | 1 | 1 | 1 | 1 |
| recovery margin: smallest residue decided right after +128 LSB, LSB (`comp_delay`) | ≤ 0.25 (p) | 0.039 | 0.045 | 0.055 | 0.082 |
| bit defined at the switching input, 1 = yes (`comp_delay`) | = 1 (p) | 1 | 1 | 1 | 1 |
| comparator power, µW (`comp_delay`) | — | 269 | 215 | 229 | 349 |
| comparator noise, mV rms, estimate from .noise (`comp_noise`) | ≤ 0.5 | 0.201 | 0.160 | 0.236 | 0.327 |
| preamp input capacitance while converting, fF (`comp_noise`) | — | 247 | 257 | 231 | 228 |
| preamp track-mode charge nonlinearity, LSB (`preamp_qin`) | ≤ 0.25 (p) | 0.032 | 0.031 | 0.043 | 0.033 |
| held top-plate error after a full-scale step in 14.3 ns, LSB (`cdac_settle`) | ≤ 0.5 | 0.076 | 0.168 | 0.194 | 0.072 |
| track settling time constant, ns (`cdac_settle`) | — | 1.04 | 1.44 | 1.54 | 0.90 |
| pedestal, held against tracked at +FS, LSB (`cdac_settle`) | — | −5.5 | −5.7 | −6.8 | −5.7 |
| comparator's memory of a long cut-off, magnitude, LSB (`cdac_settle`) | ≤ 0.25 (p) | 0.0093 | 0.0076 | 0.0138 | 0.0495 |
| worst DNL from the CDAC's weights, LSB (`cdac_weights`) | ≤ 0.25 (p) | 0.016 | 0.016 | 0.016 | 0.015 |
| switch: largest \|Vds\|, V (`bootsw_stress`) | ≤ 1.5 (p) | 1.287 | 1.246 | 1.250 | 1.382 |
| switch: largest \|Vgs\|, \|Vgd\|, V (`bootsw_stress`) | ≤ 1.65 (p) | 1.319 | 1.251 | 1.249 | 1.451 |
| switch: on-resistance at vin 1.09 V, Ω (`bootsw_stress`) | — | 112 | 165 | 175 | 103 |
| held top-plate droop over 86 ns, LSB (`bootsw_stress`) | ≤ 0.25 (p) | 0.135 | 0.124 | 0.131 | 0.240 |
| top plates' difference as a track starts, mV (`eq_residue`) | ≤ 100 (p) | 0.067 | 53.7 | 30.0 | 0.0023 |
| equaliser's leak between the held plates at +FS, LSB (`eq_leak`) | ≤ 0.1 (p) | 0.00030 | 0.0000045 | 0.0030 | 0.065 (0.063 at 1.08 V) |
| SNDR at 4.90 MHz, −1 dBFS, worst of 10 mismatch seeds, dB (model) (`model`) | ≥ 55 | 60.28 | 60.44 | 60.21 | 59.63 |
| worst SNDR's mismatch seed (model) (`model`) | — | 8 | 8 | 6 | 8 |
| SFDR, worst seed, dB (model) (`model`) | — | 72.6 | 70.6 | 71.9 | 73.0 |
| held sample's third harmonic below the signal, dB (model) (`model`) | ≥ 66 (p) | 79.4 | 74.1 | 76.7 | 83.6 |
| ENOB, worst seed, bit (model) (`model`) | — | 9.72 | 9.75 | 9.71 | 9.61 |
| largest INL, worst seed, LSB (model) (`model`) | — | 0.28 | 0.27 | 0.25 | 0.28 |
| largest DNL, worst seed, LSB (model) (`model`) | — | 0.31 | 0.31 | 0.31 | 0.31 |
| early-decision errors corrected, % (model) (`model`) | ≥ 99 (stretch) | 100.0 | 100.0 | 100.0 | 100.0 |
| model's gain, × 512 codes/V (model) (`model`) | — | 1.0563 | 1.0547 | 1.0547 | 1.0585 |

Single-figure rows at tt: comparator offset σ over 30 fixed-seed mismatch samples (`comp_offset`,
limit 2 mV, and the project's 1.6 mV (p)) 1.14 mV; mid-scale DNL σ over 30 fixed-seed capacitor
samples (`cdac_weights`, limit 0.25 LSB (p)) 0.106 LSB; SAR logic bench failures and unknown
outputs after reset (`logic_bench`, Icarus) 0 and 0. Outside CI, `make offset-200` (the same bench
over 200 fixed seeds, at 2e68215) gave σ 1.27 mV, 95 % interval 1.16–1.41 mV, its first 30 samples
equal to CI's, and normality not rejected (Anderson–Darling p 0.65). The stretch decision time (≤ 1.0 ns at the
slow corners) is met on the extracted comparator, by 0.024 ns. The same run's table with min, typ
and max is the datasheet's (`make datasheet`).

The logic's flow (`logic_flow`, `flow/logic_flow.sh`: the stock OpenROAD flow on ihp-sg13g2 at
140 MHz, routed, timed on its SPEF at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty
corners in separate sessions with a 5 % derate; same CI run): setup slack 0.060 ns at slow (limit
≥ 0), hold slack 0.177 ns at fast (≥ 0), 0 routing violations (≤ 0); clk_cmp, the comparator's
clock, balanced to −0.007 ns of the registers' clock at both corners; 0.440 ns from clk_cmp's edge to
the slowest step output at slow, against the 0.5 ns that the transistor runs and the model assume;
the logic's power 1.12 mW at typical (Liberty, from the activity of the logic bench's 1000 random
conversions), more than the analog part's 0.32 mW. Setup slack is thin: about 25 fF more wire on
every step output would use it up (doc/design_notes.md).

The plot below is from the same CI run's conv7 at tt (`python3 doc/plot_conv7.py RUN_FOLDER` on
its `spec/conv7/tt`): left, the seven codes' errors after the fit; right, the top-plate residue
through one conversion, with the ±256 MSB step, the ±16 RS step, and the binary steps that follow.

![conv7 at tt](doc/conv7.png)

### Layouts

The comparator and the bootstrapped switch are drawn, each by one KLayout script on the kit's PCells
(`layout/comparator.py`, `layout/bootsw.py`; `make` writes `build/gds/CELL.gds`, which is never
committed). Each has its own configuration of kind analog (`signoff/comparator.toml`,
`signoff/bootsw.toml`), where signoff runs the kit's DRC decks, LVS (Magic and Netgen) and the
extraction (capacitance only); in `signoff/opampfreesar.toml` their `layout` keys make every bench
simulate the extracted netlists. The CDAC stays a schematic with estimated wire loads.

| cell | size | area | extracted wiring | matching and placement |
|---|---|---|---|---|
| comparator (preamp + StrongARM + SR) | 40.30 × 96.88 µm | 3904 µm² | 324 fF (all nets, supplies included) | mirror-symmetric about the cell's axis: preamp pair common-centroid with dummies, rppd loads side by side, StrongARM input and cross-coupled pairs mirrored; PMOS rows upside down over their NMOS rows so each latch pair's two inner nets share one short track; each differential pair's wires of equal length with the same neighbours |
| bootsw (one switch) | 44.96 × 91.40 µm | 4109 µm² | 181 fF | compact rows; the boosted nets g and cbp serve devices at the right end of the rows, under the 26 µm boot capacitor cb; vout's column on the CDAC's side |

Sizes and areas are what the scripts print and signoff's lvs reports (CELL.area_um2); wiring is
signoff's pex figure (CELL.wiring_fF), from CI's run of 2e68215.

![comparator layout](doc/comparator_layout.png) ![bootsw layout](doc/bootsw_layout.png)

### Crossed corners

Outside CI, `make crossings` runs each block's shortest benches (comp_delay, comp_noise,
preamp_qin, cdac_weights, bootsw_stress, cdac_settle, eq_leak) at six crossings that the
specification's ranges allow and the locked corners do not combine: sf and fs (1.2 V, 27 °C), ff at
1.08 V and 105 °C, ss at 1.32 V and 0 °C, ss with bcs passives (1.08 V, 0 °C) and ff with wcs
passives (1.32 V, 105 °C), with the drawn blocks extracted. Last run at commit f601cbb (the circuits
of today's build; the benches changed since only in what they cost): every row met at every
crossing. The smallest margins: hold_droop 0.008 LSB (0.2419 LSB, ff at 1.08 V, 105 °C), eq_leak
0.037 LSB (0.0628 LSB, the same crossing), bootsw_vds 0.082 V (1.418 V, ss at 1.32 V, 0 °C),
recovery_margin 0.125 LSB and comparator_track_memory 0.140 LSB (0.110 LSB; both ff with wcs
passives), decision_time 0.52 ns (0.984 ns, ss with bcs passives). The eq_residue bench, split from
bootsw_stress after that run, and comp_delay with its 50 ps metastable trials were run at the six
crossings at 402031b: eq_residue at most 34.8 mV (ss with bcs passives) against 100, comp_delay's
rows as at f601cbb. The table is in [`doc/design_notes.md`](doc/design_notes.md).

### Mismatch of the whole converter

Outside CI, `make conv7-mismatch` runs conv7 at tt over five fixed seeds of the kit's mismatch
libraries. On the schematics of the first build with the new equalizer (before the blocks were
drawn) no seed failed: worst error ≤ 0.57 LSB, fitted offsets −1.54 to +0.46 LSB, gain 1.0600 to
1.0614 (table in the design notes). It was not run again on the drawn blocks or today's circuits.

### Planted faults

Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug; signoff
applies it to a copy of the project and checks that a passing item then fails (all four caught in
CI's run of 2e68215):
- `eq_undersized.patch`: the CDAC's top-plate equalizer generated 2.4 µm wide instead of 26 µm (the
  width of one of its eleven fingers written as the total), caught by the row eq_residue of the
  bench `eq_residue` (316 mV at tt and 589 mV at ss_cold left between the plates against 100 mV,
  `signoff sim` on a patched copy).
- `bootsw_cb_plates_swapped.patch`: the switch's boot capacitor drawn with its plates swapped in
  `layout/bootsw.py`, caught by LVS in `signoff/bootsw.toml`.
- `cdac_rs_half.patch`: the RS capacitor generated with 8 units a side instead of 16 in
  `spice/gen_cdac.py`, a circuit slip that breaks the converter's transfer: the RS step no longer
  matches the 32 codes that the logic gives D_RS. Caught by the row cdac_dnl (the CDAC's simulated
  weights through the model's SAR algorithm: 1.03–1.05 LSB against 0.25 at the four corners); the
  model's SNDR with it is 34.7 dB at tt (`signoff sim` of `model` on a patched copy).
- `rs_weight_16.patch`: the RS decision weighted 16 instead of 32 codes in `rtl/sar_logic.sv`,
  caught by the row logic_bench (3437 failures in the Icarus bench).

The open items (CI's time on this machine and on 2 cores, the fine DC ramp on transistors) stand in
[`signoff/pending`](signoff/pending), which CI prints.

## Commands

The main job, the seven conversions at typical on transistors, comparator and switches extracted
(prints the seven codes, the fitted gain and offset, the worst code error and the power):

    make conv7

It prints the model's codes beside the transistors' and `model_err_lsb`, and exits 0 when its rows
are met. It runs two processes: the conv7 deck and the model's block decks that noiseless codes of
DC levels need (MODEL_JOBS=2, the default: beside each other; `make check` sets MODEL_JOBS=1, one
after the other). In CI's run of 2e68215 at tt the deck took 8.6 minutes and the block decks 4.8,
one after the other, with seven other simulations on the machine.

The tests (the project's own tests, then `signoff run` on each configuration in `signoff/`, whole):

    make check

`make check` runs the configurations one after the other, each with `signoff run -j $(nproc)` (the
cores this process may use; `taskset` narrows them), and conv7 and model run one simulation at a
time (MODEL_JOBS=1), so no more simulations run at once than there are cores. Measured by
`/usr/bin/time bash .ci/run` on clean clones with an empty HOME:

| machine | commit | wall clock | CPU (user + system) | verdict |
|---|---|---|---|---|
| 8 cores | 2e68215 | 36.6 min | 214.7 min | SIGNOFF PASS on all three configurations |
| 8 cores | cfbd845 (the rows ordered by cost) | 31.3 min | 200.4 min | SIGNOFF PASS on all three configurations |
| 2 cores (`taskset -c 0,1`) | 7c2e59f | 94.3 min | 184.3 min | SIGNOFF PASS on all three configurations |

The budgets are 150 minutes of CPU and 30 of wall clock on 8 cores, and 110 minutes of wall clock on
2; CI's own limit is 120 minutes. The CPU and the 8-core wall clock stay over their budgets after three recorded attempts and are open in `signoff/pending` (`ci-time`); the 2-core run, 94.3 min, is within its 110 minutes. What the time goes to, per bench, and what was
done to cut it (three recorded attempts): [`doc/design_notes.md`](doc/design_notes.md), "CI's cost".
Outside CI: `make crossings` (the crossed corners: 8 benches at 6 crossings, one thread a run), `make
conv7-mismatch` (five seeds at tt, two runs at once), `make offset-200` (comp_offset over 200
fixed seeds, 28 minutes at -j 4), `make ramp` (32 DC levels across the major carries on transistors
at tt against the model, about 40 minutes on 3 cores), `make spectrum` (the model's SNDR against
input frequency at every corner, about 20 minutes of CPU), `make flow` (the logic's flow by hand,
about 4 minutes on 2 cores), and `make datasheet` / `make plots` (the datasheet's table and model
plots from a run's folder).

Both need the tools of this project's machine: ngspice 45 with d_cosim and Icarus' ivlng, Icarus
Verilog 13, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`) for the layout
scripts, Magic and Netgen (through signoff), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command that this project needs and does not contain. `.ci/run` installs the Python
packages and checks for the rest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the tree

| path | what |
|---|---|
| `spice/` | one block a file: `bootsw`, `cdac` (generated by `gen_cdac.py`), `preamp`, `latch`, `comparator`, the d_cosim logic `sar_logic`, and the top `sar_adc` |
| `layout/` | the KLayout scripts of the drawn cells, `comparator.py` and `bootsw.py` |
| `rtl/` | `sar_logic.sv` (the SAR sequence, RS and output code) and its d_cosim wrapper `sar_cosim.sv` |
| `benches/` | ngspice decks named after the figures they print, and their measurement scripts |
| `model/` | the converter's model: `sar.py` (the SAR sequence with RS and the code, as the logic computes them) and `adc.py` (sampling, weights with mismatch, comparator offset and noise, per-step settling, SNDR, INL, DNL, early errors); its parameters come from `benches/model_blocks.py` at each corner |
| `flow/` | the logic's stock OpenROAD flow (`logic_flow.sh`), its configuration, SDC, hooks (clk_cmp balanced after the tree) and figure reader |
| `char/` | the sizing sweeps and their tables (generated by `char/*.py`, committed) |
| `signoff/` | the configurations (the converter, kind models; the comparator and the switch, kind analog), the locked limits (copies, never edited) and the pending list |
| `crossings/` | the crossed corners' configuration (outside CI) and the script that tabulates their runs |
| `tests/` | tests of the measurements, the model, the flow's figure reader, the datasheet's table, the logic (Icarus) and the d_cosim link; `cases/` inputs written here; `faults/` the planted faults (patches applied to a copy by signoff) |
| `doc/` | [`datasheet.md`](doc/datasheet.md) (pins, timing, characteristics, plots), `design_review.rst` (the plan's review and what covers each finding), `design_notes.md` (failures met and their fixes), `circuits.md` (how each block works and why its sizes), `benches.md` (each bench: drive, reading instant, figures), `logic.md` (the logic's sequence, controls, clk_cmp and flow) |
