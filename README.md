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

Each cell reads **extracted / schematic**. Extracted: one run of `make check` (the README's test
command, by `.ci/run`) on a clean clone of commit 4588027, i.e. `signoff run signoff/opampfreesar.toml`, where the
comparator and both switches are simulated as Magic's extraction of their layouts (capacitance only)
and the CDAC as its schematic with estimated wire loads, at the four locked corners: tt (1.20 V,
27 °C), ss_cold (1.08 V, 0 °C), ss_hot (1.08 V, 105 °C), ff_hot (1.32 V, 105 °C). Schematic: the same
benches on the same circuits with `--schematic` (every block its schematic; the drawn blocks'
schematics carry no wire estimates), `signoff sim signoff/opampfreesar.toml BENCHES --schematic
--corner tt,ss_cold,ss_hot,ff_hot --samples 0`, run outside CI at commits 5fefcce (conv7, startup,
startup_stuck, bootsw_stress, bootsw_stuck, cdac_weights, comp_noise), e94da18 (comp_delay,
preamp_qin) and 26c277e (cdac_settle); those commits hold the same circuits as 4588027 (since then:
an rshunt for conv7's operating point, comments, and the logic's clock output clk_cmp, which the
simulations do not use). The figures of the previous CI run (98387ef) were the same to the digits
shown. "limit" is the specification's, or the project's own row where marked (p). Rows marked
(model) come from the converter's model with its parameters from block simulations at the corner
(comparator and switches extracted, CDAC schematic); they have no schematic column.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| worst code error after gain/offset fit, LSB (`conv7`) | ≤ 2 | 0.45 / 0.18 | 0.38 / 0.18 | 0.36 / 0.18 | 0.46 / 0.36 |
| fitted gain, × 512 codes/V (`conv7`) | 1.00–1.15 | 1.065 / 1.060 | 1.063 / 1.060 | 1.063 / 1.060 | 1.068 / 1.063 |
| fitted offset, LSB (`conv7`) | — | -0.00 / -0.10 | +0.02 / -0.10 | +0.16 / -0.10 | +0.11 / +0.16 |
| analog power at 10 MS/s, mW (`conv7`) | ≤ 0.8 at tt | 0.302 / 0.262 | 0.258 / 0.225 | 0.269 / 0.236 | 0.370 / 0.321 |
| first good conversion after power-up (`startup`) | ≤ 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| first good conversion, switches started in their second hold state (p) (`startup_stuck`) | ≤ 1 (p) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| switch leaves its second hold state, ns (p) (`bootsw_stuck`) | ≤ 85.7 (p) | 1.38 / 1.00 | 1.45 / 1.01 | 2.49 / 1.84 | 1.36 / 1.15 |
| decision time at 1 mV, ns (`comp_delay`) | ≤ 1.5 slow (stretch 1.0) | 0.82 / 0.48 | 1.31 / 0.78 | 1.37 / 0.78 | 0.63 / 0.46 |
| overload recovery, +128 then −¼ LSB, 1 = right (`comp_delay`) | = 1 (p) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| recovery margin: smallest residue decided right after +128 LSB, LSB (`comp_delay`) | ≤ 0.25 (p) | 0.057 / 0.014 | 0.070 / 0.020 | 0.084 / 0.021 | 0.064 / 0.016 |
| bit defined at the switching input, 1 = yes (`comp_delay`) | = 1 (p) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| comparator power, µW (`comp_delay`) | — | 251 / 213 | 199 / 171 | 214 / 184 | 325 / 278 |
| comparator noise, mV rms, estimate from .noise (`comp_noise`) | ≤ 0.5 | 0.238 / 0.277 | 0.175 / 0.216 | 0.266 / 0.320 | 0.425 / 0.463 |
| preamp input capacitance while converting, fF (`comp_noise`) | — | 255 / 217 | 265 / 224 | 239 / 202 | 237 / 202 |
| preamp track-mode charge nonlinearity, LSB (`preamp_qin`) | ≤ 0.25 (p) | 0.036 / 0.022 | 0.036 / 0.023 | 0.048 / 0.037 | 0.038 / 0.022 |
| preamp input capacitance while tracking, fF (`preamp_qin`) | — | 89.8 / 65.1 | 89.2 / 64.4 | 89.5 / 64.6 | 90.3 / 65.6 |
| held top-plate error after a full-scale step in 14.3 ns, LSB (`cdac_settle`) | ≤ 0.5 | 0.128 / 0.095 | 0.309 / 0.118 | 0.324 / 0.126 | 0.126 / 0.096 |
| track settling time constant, ns (`cdac_settle`) | — | 1.10 / 1.02 | 1.54 / 1.38 | 1.63 / 1.49 | 0.92 / 0.87 |
| pedestal, held against tracked at +FS, LSB (`cdac_settle`) | — | -6.6 / -6.8 | -6.5 / -6.8 | -7.3 / -7.7 | -6.7 / -6.7 |
| comparator's memory of a long cut-off, LSB (`cdac_settle`) | — (open item) | -0.77 / -0.86 | -0.58 / -0.66 | -0.73 / -0.84 | -1.08 / -1.20 |
| worst DNL from the CDAC's weights, LSB (`cdac_weights`) | ≤ 0.25 (p) | 0.031 / 0.031 | 0.047 / 0.047 | 0.062 / 0.062 | 0.045 / 0.045 |
| switch: largest \|Vds\|, V (`bootsw_stress`) | ≤ 1.5 (p) | 1.29 / 1.36 | 1.23 / 1.24 | 1.23 / 1.26 | 1.38 / 1.48 |
| switch: largest \|Vgs\|, \|Vgd\|, V (`bootsw_stress`) | ≤ 1.65 (p) | 1.32 / 1.35 | 1.25 / 1.25 | 1.24 / 1.26 | 1.45 / 1.47 |
| switch: on-resistance at vin 1.09 V, Ω (`bootsw_stress`) | — | 127 / 110 | 194 / 158 | 200 / 169 | 110 / 100 |
| held top-plate droop over 86 ns, LSB (`bootsw_stress`) | ≤ 0.25 (p) | 0.134 / 0.001 | 0.121 / 0.000 | 0.126 / 0.002 | 0.239 / 0.094 |
| top plates' difference as a track starts, mV (`bootsw_stress`) | ≤ 100 (p) | 0.00941 / 0.0104 | 15.3 / 14.6 | 1.11 / 1.04 | 0.0016 / 0.0011 |
| model's codes against conv7's, largest difference, LSB (`conv7`) | ≤ 1 | 1 | 0 | 1 | 0 |
| VDDA / VREF / IBIAS power, mW (`conv7`) | — | 0.254 / 0.044 / 0.0034 | 0.206 / 0.048 / 0.0039 | 0.217 / 0.048 / 0.0035 | 0.327 / 0.040 / 0.0027 |
| SNDR at 4.90 MHz, −1 dBFS, worst of 10 mismatch seeds, dB (model) (`model`) | ≥ 55 | 59.99 | 59.37 | 59.81 | 59.08 |
| worst SNDR's mismatch seed (model) (`model`) | — | 6 | 8 | 2 | 10 |
| SFDR, worst seed, dB (model) (`model`) | — | 70.6 | 64.8 | 69.1 | 75.6 |
| ENOB, worst seed, bit (model) (`model`) | — | 9.67 | 9.57 | 9.64 | 9.52 |
| largest INL, worst seed, LSB (model) (`model`) | — | 0.26 | 0.34 | 0.32 | 0.31 |
| largest DNL, worst seed, LSB (model) (`model`) | — | 0.31 | 0.31 | 0.31 | 0.31 |
| early-decision errors corrected, % (model) (`model`) | ≥ 99 (stretch) | 100.0 | 100.0 | 100.0 | 100.0 |
| model's gain, × 512 codes/V (model) (`model`) | — | 1.0656 | 1.0635 | 1.0635 | 1.0683 |

Single-figure rows at tt: comparator offset σ over 30 fixed-seed mismatch samples (`comp_offset`,
limit 2 mV) 1.89 mV extracted / 1.58 mV schematic; mid-scale DNL σ over 30 fixed-seed capacitor
samples (`cdac_weights`, limit 0.25 LSB (p)) 0.099 LSB; SAR logic bench failures and unknown
outputs after reset (`logic_bench`, Icarus) 0 and 0. The stretch decision time (≤ 1.0 ns at the
slow corners) is missed on the extracted comparator.

The logic's flow (`logic_flow`, `flow/logic_flow.sh`: the stock OpenROAD flow on ihp-sg13g2 at
140 MHz, routed, timed on its SPEF at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty
corners in separate sessions with a 5 % derate; same CI run): setup slack 0.060 ns at slow (limit
≥ 0), hold slack 0.177 ns at fast (≥ 0), 0 routing violations (≤ 0); clk_cmp, the comparator's
clock, balanced to −0.007 ns of the registers' clock at both corners; 0.440 ns from clk_cmp's edge to
the slowest step output at slow, against the 0.5 ns that the transistor runs and the model assume;
the logic's power 1.12 mW at typical (Liberty, from the activity of the logic bench's 1000 random
conversions), more than the analog part's 0.30 mW. Setup slack is thin: about 25 fF more wire on
every step output would use it up (doc/design_notes.md).

The comparator's memory of a long cut-off (`cdac_settle`'s cmp_memory_lsb) is an open design item:
after a track longer than the converter's 14.3 ns (a paused clock) the first held sample shifts by
up to about 1 LSB. The cdac_settle row reads with the comparator's history of every conversion.


The plot below is from that `signoff sim signoff/opampfreesar.toml conv7 --corner tt` run (commit
98387ef, comparator and switches extracted) and `python3 doc/plot_conv7.py RUN_FOLDER`: left, the seven codes' errors after the fit; right, the top-plate residue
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
| comparator (preamp + StrongARM + SR) | 55.98 × 160.44 µm | 8981 µm² | 536 fF (all nets, supplies included) | preamp pair ABBA common-centroid (20 devices of 5 µm) with dummies at both ends; rppd loads side by side with dummies; StrongARM input and both cross-coupled pairs mirrored about the cell's axis; each differential pair's wires of equal length with the same neighbours |
| bootsw (one switch) | 38.96 × 82.90 µm | 3229 µm² | 170 fF | compact rows; the boosted nets g and cbp serve devices at the right end of the rows, under cb; vout's column on the CDAC's side |

Sizes and areas are what the scripts print and signoff's lvs reports (CELL.area_um2); wiring is
signoff's pex figure (CELL.wiring_fF), from CI's run.

![comparator layout](doc/comparator_layout.png) ![bootsw layout](doc/bootsw_layout.png)

### Crossed corners

Outside CI, `make crossings` runs each block's shortest benches (comp_delay, comp_noise,
preamp_qin, cdac_weights, bootsw_stress, cdac_settle) at six crossings that the specification's
ranges allow and the locked corners do not combine: sf and fs (1.2 V, 27 °C), ff at 1.08 V and
105 °C, ss at 1.32 V and 0 °C, ss with bcs passives (1.08 V, 0 °C) and ff with wcs passives
(1.32 V, 105 °C), with the drawn blocks extracted. Every row is met at every crossing; the smallest
margins are hold_droop 0.010 LSB (ff, 1.08 V, 105 °C), bootsw_vds 0.078 V (ss, 1.32 V, 0 °C) and
decision_time 0.17 ns (ss with bcs passives). The table, with the commit of each run, is in
[`doc/design_notes.md`](doc/design_notes.md).

### Mismatch of the whole converter

Outside CI, `make conv7-mismatch` runs conv7 at tt over five fixed seeds of the kit's mismatch
libraries. On the schematics of the first build with the new equalizer (before the blocks were
drawn) no seed failed: worst error ≤ 0.57 LSB, fitted offsets −1.54 to +0.46 LSB, gain 1.0600 to
1.0614 (table in the design notes). It was not run again on the drawn blocks.

### Planted faults

Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug; signoff
applies it to a copy of the project and checks that a passing item then fails:
- `eq_undersized.patch`: the CDAC's top-plate equalizer back at 2/4 µm (the first build's slip,
  review R15), caught by the row eq_residue of `bootsw_stress` (184–374 mV left between the plates
  at tt, ss_cold and ss_hot against 100 mV).
- `bootsw_cb_plates_swapped.patch`: the switch's boot capacitor drawn with its plates swapped in
  `layout/bootsw.py`, caught by LVS in `signoff/bootsw.toml`.
- `cdac_rs_half.patch`: the RS capacitor generated with 8 units a side instead of 16 in
  `spice/gen_cdac.py`, a circuit slip that moves the model: the RS step no longer matches the 32
  codes that the logic gives D_RS, and the model's SNDR falls to 34.7 dB at tt (`signoff sim` of
  `model` on a patched copy), caught by the row sndr of `model` (≥ 55 dB).
- `rs_weight_16.patch`: the RS decision weighted 16 instead of 32 codes in `rtl/sar_logic.sv`,
  caught by the row logic_bench (3437 failures in the Icarus bench).

The open items (the stretch decision time, the comparator's memory of a long cut-off, the fine DC
ramp on transistors) stand in [`signoff/pending`](signoff/pending), which CI prints.

## Commands

The main job, the seven conversions at typical on transistors, comparator and switches extracted
(prints the seven codes, the fitted gain and offset, the worst code error and the power):

    make conv7

It prints the model's codes beside the transistors' and `model_err_lsb`, and exits 0 when its rows
are met. It runs two processes: the conv7 deck (about 11 minutes on one thread, 649 s of CPU at tt
with the comparator and switches extracted, measured before the model was added) and, beside it,
the model's block decks (about 5 minutes of CPU); 14 minutes of wall clock and 21.7 minutes of CPU
at tt (`signoff sim signoff/opampfreesar.toml conv7 --corner tt -j 1`).

The tests (the project's own tests, then `signoff run` on each configuration in `signoff/`, whole):

    make check

It took 66 minutes on this project's 8-core machine (`.ci/run` on a clean clone of 4588027 with an
empty HOME: 3955 s; the three configurations at once, the drawn cells' each about 20 minutes, the
converter's 54 minutes of benches and 11 of planted faults), over the specification's 30-minute
aim. What the time goes to: the whole converter on transistors (conv7, startup, startup_stuck at
four corners, 8-14 minutes each on one thread), conv7 and model each running the model's block
decks at four corners (about 5 minutes of CPU each), comp_delay's two bisections (10 minutes a
corner), and the planted faults rerunning model and bootsw_stress at every corner. That run ended
SIGNOFF PASS on all three configurations. Outside CI: `make crossings` (the crossed
corners, about 10 minutes on 4 cores), `make conv7-mismatch` (five seeds at tt, two runs at once),
`make ramp` (32 DC levels across the major carries on transistors at tt against the model, about
40 minutes on 3 cores), `make spectrum` (the model's SNDR against input frequency at every corner,
about 15 minutes on 2 cores), `make flow` (the logic's flow by hand, about 4 minutes on 2 cores),
and `make datasheet` / `make plots` (the datasheet's table and model plots from a run's folder).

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
