# opampfreesar datasheet

**Draft.** Sections marked *to be filled* wait for the Python model, the logic's flow or CI's run.
The table of electrical characteristics is generated (`doc/datasheet_table.py`); the one below comes
from a short run outside CI and is to be refreshed from CI's run.

## What it is

opampfreesar is a 10-bit, 10 MS/s differential SAR ADC in IHP SG13G2 (sg13_lv devices, 1.2 V
nominal, 1.08–1.32 V, 0–105 °C) for on-die supply-droop and current telemetry. It needs no op-amp.
Two bootstrapped NMOS switches sample the input onto the top plates of a differential cap_cmim CDAC.
A preamplifier and a StrongARM latch compare the top plates, and SAR logic in SystemVerilog steps the
bottom plates. One residual-voltage-shift (RS) capacitor pair (16 units a side, both bottom plates
starting at ground) is switched on one side after the MSB, so that an MSB or RS decision made on a
residue that has not settled is corrected by the later bits; the logic subtracts the known shift:

    DOUT = {D9..D0} + 32·D_RS − 16, clamped to 0…1023

Full scale is 2.0 Vpp differential around 0.6 V (nominal; the code's real full scale follows from the
fitted gain, see *Input range*); the reference is 1.0 V; the clock is 140 MHz, 14 clocks a
conversion. Circuits and their sizes: [circuits.md](circuits.md); benches: [benches.md](benches.md);
the logic: [logic.md](logic.md).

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

## Pins of `sar_adc` (`spice/sar_adc.spice`)

| pin | direction | domain | function | what the benches feed, through what |
|---|---|---|---|---|
| vinp | analog in | VDDA | positive input, 0.1–1.1 V at full scale | source at vcm + vin/2 through 50 Ω |
| vinn | analog in | VDDA | negative input | source at vcm − vin/2 through 50 Ω |
| clk | digital in | VDDA | conversion clock, 140 MHz; the comparator evaluates on its rising edge, the logic acts on its falling edge | 0–VDD square through 50 Ω, 100 ps edges |
| rst_n | digital in | VDDA | asynchronous reset, active low; release it away from a falling clock edge | 0–VDD step through 50 Ω |
| vref | supply in | — | reference, 1.0 V; the bottom-plate drivers' rail and the 10 pF CREF | 1.0 V through 50 Ω |
| ibias | analog in | VDDA | bias current into the preamp's mirror, 10 µA | current source with 1 MΩ ‖ 1 pF |
| dout[9:0] | digital out | VDDA | code of the last conversion, new at F13 | d_cosim bridge output (0/VDD, 50 ps edges) |
| eoc | digital out | VDDA | high for the clock after F13: dout is new | as dout |
| vdda | supply | — | analog and logic supply, 1.08–1.32 V | source through 0.2 Ω |
| vssa | supply | — | ground | 0 V |

vcm, the input common mode, is 0.6 V. The comparator's outputs reach the logic through a bridge
with one threshold (VDD/2), so a level left by an unresolved decision still gives a defined bit. In
simulation the logic runs in Icarus through d_cosim, with a CLK-fall to output time of 0.526 ns
(`spice/sar_logic.spice`).

## Timing of one conversion

![one conversion](timing.png)

Made by `python3 doc/plot_timing.py` from a VCD of the logic bench (`tests/logic/tb_sar_logic.sv`
in Icarus, its first conversion after reset); CMP there is the bench's comparator model.

One conversion is 14 clocks (100 ns at 140 MHz). The comparator evaluates on each rising edge of
CLK (reset while CLK is low) and its SR latch holds the decision; the logic captures the decision on
the falling edge and changes all its outputs there, so each step settles for at least 3.0 ns before
the next evaluate. Falling edges F0..F13:

| edge | action |
|---|---|
| F0 | track = 1, eq = 0, eoc = 0; bottom plates in the start state (split halves "a" at VREF, "b" at ground, LSB units at VREF, both RS capacitors at ground); the preamp is cut off |
| F2 | track = 0: the sampling instant; the preamp turns on, 3.57 ns before the first compare |
| F3 | capture D9 (MSB), apply the ±256 step (split bit k = 0) |
| F4 | capture D_RS, apply the ±16 RS step (one side's RS capacitor from ground to VREF) |
| F5..F11 | capture D8..D2, apply the ±128..±2 steps (split bits k = 1..7) |
| F12 | capture D1, apply the ±1 step (one side's LSB unit from VREF to ground) |
| F13 | capture D0 (no step); dout = clamp({D9..D0} + 32·D_RS − 16, 0, 1023), eoc = 1; bottom plates back to the start state; eq = 1 shorts TOPP to TOPN while the switches are off, so every track starts from vcm |

F14 is the next conversion's F0; dout holds until the next F13. Reset (rst_n low) gives track = 0,
eq = 1, the start state, dout = 0 and eoc = 0; the first falling edge after its release is F0.
cmp = 1 means TOPP > TOPN. Which control (ctl[35:0]) moves which capacitor at each step is in
[logic.md](logic.md).

Redundancy: after the MSB step the weights left are 16 + 128 + … + 1 + ½ = 271.5 LSB, so an MSB or
RS decision wrong by up to 15.5 LSB is taken back by the later bits.

## Electrical characteristics

min and max are over the corners run: tt (1.20 V, 27 °C), ss_cold (1.08 V, 0 °C), ss_hot (1.08 V,
105 °C), ff_hot (1.32 V, 105 °C); typ is tt. The limit is the specification's or the project's own
row (`signoff/opampfreesar.toml`). Source: "extracted" names the blocks simulated as Magic's
extraction of their layouts (capacitance only); the CDAC is always its schematic with estimated wire
loads. The comparator's noise is an estimate from `.noise` (see *Estimates*).

Written by `python3 doc/datasheet_table.py RUN_FOLDER --command "..."`. **To be refreshed from CI's
run** (`signoff run signoff/opampfreesar.toml`, whose folder is build/signoff/opampfreesar), which
holds every row.

<!-- datasheet_table begin -->
From `signoff sim signoff/opampfreesar.toml comp_noise preamp_qin cdac_weights bootsw_stuck comp_delay --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/sim-datasheet` at commit 100a4ff; typ is the tt value (a sample row's statistic).

| row, `figure` | unit | min | typ (tt) | max | limit | source | run |
|---|---|---|---|---|---|---|---|
| decision_time, `comp_delay.t_dec_ns` | ns | 0.6267 | 0.8188 | 1.37 | ≤ 1.5 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| decision_time_stretch, `comp_delay.t_dec_ns` | ns | 0.6267 | 0.8188 | 1.37 | ≤ 1 (stretch) | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| comparator_noise, `comp_noise.vn_mv` | mV rms | 0.1747 | 0.2384 | 0.4252 | ≤ 0.5 | extracted comparator | `comp_noise` at tt, ss_cold, ss_hot, ff_hot |
| cdac_dnl, `cdac_weights.dnl_max_lsb` | LSB | 0.03084 | 0.03084 | 0.06237 | ≤ 0.25 | schematic | `cdac_weights` at tt, ss_cold, ss_hot, ff_hot |
| bootsw_hold_unique, `bootsw_stuck.stuck_exit_ns` | ns | 1.357 | 1.381 | 2.491 | ≤ 85.7 | extracted bootsw | `bootsw_stuck` at tt, ss_cold, ss_hot, ff_hot |
| preamp_track_charge, `preamp_qin.qin_nl_lsb` | LSB | 0.0359 | 0.03628 | 0.04769 | ≤ 0.25 | extracted comparator | `preamp_qin` at tt, ss_cold, ss_hot, ff_hot |
| overload_recovery, `comp_delay.recovery_ok` | 1 = right | 1 | 1 | 1 | ≥ 1 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| recovery_margin, `comp_delay.recovery_min_lsb` | LSB | 0.05664 | 0.05664 | 0.08398 | ≤ 0.25 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| unresolved_bit_defined, `comp_delay.zero_defined` | 1 = defined | 1 | 1 | 1 | ≥ 1 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |

Rows not in this run: bootsw_vds, bootsw_vds_power_up, bootsw_vg, bootsw_vg_power_up, cdac_mid_dnl_mismatch, cdac_settling, comparator_offset, conversion, conversion_typical, early_errors_corrected, eq_residue, hold_droop, logic_bench, logic_hold_slack, logic_reset, logic_route, logic_setup_slack, model_agreement, power, sndr, startup, startup_from_stuck.
<!-- datasheet_table end -->

## Input range — *to be filled*

The code's input range is 1024 codes divided by the fitted gain. With conv7's fitted gain of
1.065 × 512 codes/V (tt, comparator and switches extracted, `make check` at commit 98387ef), 1 LSB
is 1.83 mV at the input and the code full scale 1.88 Vpp, less than the nominal 2.0 Vpp; a −1 dBFS
sine (1.78 Vpp) is not clamped. The gain is above the CDAC weights' because the preamp loads the top
plates with less capacitance while tracking than while converting (review R17). To be filled from
CI's conv7 gain at every corner (least and greatest range).

## Power — *to be filled*

| part | pin or source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| analog supply | VDDA (conv7 pvdda_mw) | — | — | — | — |
| reference | VREF (conv7 pvref_mw) | — | — | — | — |
| bias | IBIAS (conv7 pbias_mw) | — | — | — | — |
| logic | from the flow, with the activity of the logic bench | — | — | — | — |
| total | | — | — | — | — |

To be filled once conv7 prints its power by pin and the logic's flow reports its power.

## Area — *to be filled*

| cell | area, µm² | source |
|---|---|---|
| comparator | — | signoff's lvs of `signoff/comparator.toml`, comparator.area_um2 |
| bootsw (one of two) | — | signoff's lvs of `signoff/bootsw.toml`, bootsw.area_um2 |
| CDAC | — | not drawn (schematic with estimated wire loads) |
| SAR logic | — | the flow |

## Layouts

The comparator and the bootstrapped switch are drawn, each by one KLayout script on the kit's
PCells (`layout/comparator.py`, `layout/bootsw.py`); the pictures are made by
`$PYTHON_EXE layout/comparator.py build/gds/comparator.gds doc/comparator_layout.png` and
`$PYTHON_EXE doc/plot_bootsw_layout.py`. Sizes and wiring: *to be filled* from CI's run.

![comparator layout](comparator_layout.png) ![bootsw layout](bootsw_layout.png)

## Plots — *to be filled*

- FFT of a 4.9 MHz, −1 dBFS sine at the worst corner (model): *to be filled*.
- INL and DNL with mismatch (model, or the ramp target): *to be filled*.
- SNDR against input frequency (model): *to be filled*.
- The conversion's residue and the seven codes' errors (`conv7` at tt, comparator and switches
  extracted; `python3 doc/plot_conv7.py RUN_FOLDER`):

![conv7 at tt](conv7.png)

## Estimates — *to be completed*

- Comparator noise (`comp_noise.vn_mv`): ngspice has no periodic noise analysis and its devices are
  silent in a transient, so the figure is an estimate from `.noise` at two operating points, the
  preamp converting and the latch frozen in its integration phase (method in
  [benches.md](benches.md)); it is pessimistic in the preamp's bandwidth and the latch's.
- The model's figures (SNDR, early-decision corrections): *to be filled* with what the model
  estimates and from which block simulations.

## Not run — *to be filled*

What was not run, and why: *to be filled* from CI's run and the pending list.

## Unmet rows — *to be filled*

Every row of `signoff/pending` with its best figure, from CI's run: *to be filled*. At this draft
the pending list holds the model's rows (sndr, model_agreement: no figure yet), the logic's flow
(setup and hold slack, routing: no figure yet), the stretch decision time (1.31 ns at ss_cold and
1.37 ns at ss_hot on the extracted comparator against 1.0 ns; it gates nothing) and the comparator's
memory of a long cut-off (an open design item: up to 1.08 LSB on the first conversion after a track
longer than 14.3 ns, `cdac_settle` cmp_memory_lsb at ff_hot, extracted).
