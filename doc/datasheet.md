# opampfreesar datasheet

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

Written by `make datasheet` (`python3 doc/datasheet_table.py RUN_FOLDER --command "..." [--also RUN
CONFIG]`), which reads CI's folders build/signoff/opampfreesar and build/signoff/bootsw; the
model's and conv7's figures that no row judges (SFDR, ENOB, INL, DNL, gains, power by pin) and the
logic's power follow in a second table. The tables below are from CI's run (`.ci/run` on a clean
clone of commit 2e68215, 8 cores, all three configurations SIGNOFF PASS). The logic's rows say
"schematic" because no analog block is in their run: they are the RTL in Icarus and the routed block
of the stock flow. The figures quoted further down are from the same run unless they name another.

<!-- datasheet_table begin -->
From `make check (.ci/run on a clean clone)` at commit 2e68215; typ is the tt value (a sample row's statistic).

| row, `figure` | unit | min | typ (tt) | max | limit | source | run |
|---|---|---|---|---|---|---|---|
| conversion_typical, `conv7.max_err_lsb` | LSB | 0.3823 | 0.3823 | 0.3823 | ≤ 2 | extracted bootsw, comparator | `conv7` at tt |
| conversion, `conv7.max_err_lsb` | LSB | 0.3823 | 0.3823 | 0.4914 | ≤ 2 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| startup, `startup.first_good` | conversion | 1 | 1 | 1 | ≤ 2 | extracted bootsw, comparator | `startup` at tt, ss_cold, ss_hot, ff_hot |
| power, `conv7.power_mw` | mW | 0.3245 | 0.3245 | 0.3245 | ≤ 0.8 | extracted bootsw, comparator | `conv7` at tt |
| decision_time, `comp_delay.t_dec_ns` | ns | 0.973 | — | 0.9763 | ≤ 1.5 | extracted comparator | `comp_delay` at ss_cold, ss_hot |
| decision_time_stretch, `comp_delay.t_dec_ns` | ns | 0.973 | — | 0.9763 | ≤ 1 (stretch) | extracted comparator | `comp_delay` at ss_cold, ss_hot |
| comparator_noise, `comp_noise.vn_mv` | mV rms | 0.1599 | 0.2008 | 0.3267 | ≤ 0.5 | extracted comparator | `comp_noise` at tt, ss_cold, ss_hot, ff_hot |
| comparator_offset, `comp_offset.vos_mv` | mV | — | 1.14 | — | ≤ 2 | extracted comparator | `comp_offset` at tt: sigma of 30 samples |
| cdac_settling, `cdac_settle.err_lsb` | LSB | 0.07237 | 0.07597 | 0.1943 | ≤ 0.5 | extracted bootsw, comparator | `cdac_settle` at tt, ss_cold, ss_hot, ff_hot |
| sndr, `model.sndr_db` | dB | 59.63 | 60.28 | 60.44 | ≥ 55 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| model_agreement, `conv7.model_err_lsb` | LSB | 0 | 0 | 0 | ≤ 1 | model; blocks extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| early_errors_corrected, `model.corrected_pct` | % | 100 | 100 | 100 | ≥ 99 (stretch) | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| logic_bench, `logic_bench.failures` | failures | 0 | 0 | 0 | ≤ 0 | schematic | `logic_bench` at tt |
| logic_reset, `logic_bench.unknown_outputs` | outputs | 0 | 0 | 0 | ≤ 0 | schematic | `logic_bench` at tt |
| logic_setup_slack, `logic_flow.setup_slack_ns` | ns | 0.0599 | 0.0599 | 0.0599 | ≥ 0 | schematic | `logic_flow` at tt |
| logic_hold_slack, `logic_flow.hold_slack_ns` | ns | 0.1773 | 0.1773 | 0.1773 | ≥ 0 | schematic | `logic_flow` at tt |
| logic_route, `logic_flow.route_violations` | violations | 0 | 0 | 0 | ≤ 0 | schematic | `logic_flow` at tt |
| cdac_dnl, `cdac_weights.dnl_max_lsb` | LSB | 0.01538 | 0.01603 | 0.01603 | ≤ 0.25 | schematic | `cdac_weights` at tt, ss_cold, ss_hot, ff_hot |
| cdac_mid_dnl_mismatch, `cdac_weights.dnl_mid_lsb` | LSB | — | 0.1056 | — | ≤ 0.25 | schematic | `cdac_weights` at tt: sigma of 30 samples |
| bootsw_vds, `bootsw_stress.vds_max_v` | V | 1.246 | 1.287 | 1.382 | ≤ 1.5 | extracted bootsw, comparator | `bootsw_stress` at tt, ss_cold, ss_hot, ff_hot |
| bootsw_vg, `bootsw_stress.vg_max_v` | V | 1.249 | 1.319 | 1.451 | ≤ 1.65 | extracted bootsw, comparator | `bootsw_stress` at tt, ss_cold, ss_hot, ff_hot |
| bootsw_vds_power_up, `bootsw_stress.vds_first_v` | V | 1.175 | 1.285 | 1.379 | ≤ 1.5 | extracted bootsw, comparator | `bootsw_stress` at tt, ss_cold, ss_hot, ff_hot |
| bootsw_vg_power_up, `bootsw_stress.vg_first_v` | V | 1.174 | 1.276 | 1.404 | ≤ 1.65 | extracted bootsw, comparator | `bootsw_stress` at tt, ss_cold, ss_hot, ff_hot |
| hold_droop, `bootsw_stress.droop_lsb` | LSB | 0.1243 | 0.1348 | 0.2401 | ≤ 0.25 | extracted bootsw, comparator | `bootsw_stress` at tt, ss_cold, ss_hot, ff_hot |
| bootsw_hold_unique, `bootsw_stuck.stuck_exit_ns` | ns | 1.203 | 1.509 | 2.768 | ≤ 85.7 | extracted bootsw | `bootsw_stuck` at tt, ss_cold, ss_hot, ff_hot |
| startup_from_stuck, `startup_stuck.first_good` | conversion | 1 | 1 | 1 | ≤ 1 | extracted bootsw, comparator | `startup_stuck` at tt, ss_cold, ss_hot, ff_hot |
| preamp_track_charge, `preamp_qin.qin_nl_lsb` | LSB | 0.03137 | 0.03164 | 0.04284 | ≤ 0.25 | extracted comparator | `preamp_qin` at tt, ss_cold, ss_hot, ff_hot |
| overload_recovery, `comp_delay.recovery_ok` | 1 = right | 1 | 1 | 1 | ≥ 1 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| recovery_margin, `comp_delay.recovery_min_lsb` | LSB | 0.03906 | 0.03906 | 0.08203 | ≤ 0.25 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| unresolved_bit_defined, `comp_delay.zero_defined` | 1 = defined | 1 | 1 | 1 | ≥ 1 | extracted comparator | `comp_delay` at tt, ss_cold, ss_hot, ff_hot |
| eq_residue, `eq_residue.eq_residue_mv` | mV | 0.002259 | 0.06687 | 53.72 | ≤ 100 | extracted bootsw, comparator | `eq_residue` at tt, ss_cold, ss_hot, ff_hot |
| hd3_sample_db, `model.hd3_sample_db` | dB | 74.13 | 79.37 | 83.59 | ≥ 66 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| eq_leak, `eq_leak.eq_leak_lsb` | LSB | 4.508e-06 | 0.0002952 | 0.06487 | ≤ 0.1 | extracted bootsw, comparator | `eq_leak` at tt, ss_cold, ss_hot, ff_hot |
| eq_leak_ff_lowv, `eq_leak.eq_leak_lsb` | LSB | 0.06279 | — | 0.06279 | ≤ 0.1 | extracted bootsw, comparator | `eq_leak` at ff_hot vdd=1.08 |
| comparator_offset_margin, `comp_offset.vos_mv` | mV | — | 1.14 | — | ≤ 1.6 | extracted comparator | `comp_offset` at tt: sigma of 30 samples |
| comparator_track_memory, `cdac_settle.cmp_memory_lsb` | LSB | 0.007646 | 0.009307 | 0.0495 | ≤ 0.25 | extracted bootsw, comparator | `cdac_settle` at tt, ss_cold, ss_hot, ff_hot |
| cdac_settling, `cdac_settle.err_lsb` | LSB | 0.06135 | 0.06392 | 0.1901 | ≤ 0.5 | extracted bootsw | `cdac_settle` at tt, ss_cold, ss_hot, ff_hot (bootsw) |

Figures of the same run that no row judges:

| figure | unit | min | typ (tt) | max | source | run |
|---|---|---|---|---|---|---|
| SNDR without mismatch, 4.90 MHz, -1 dBFS, `model.sndr_nominal_db` | dB | 59.86 | 60.6 | 60.79 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| SFDR, worst of the mismatch seeds, `model.sfdr_db` | dB | 70.63 | 72.56 | 73 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| ENOB, worst of the mismatch seeds, `model.enob` | bit | 9.613 | 9.72 | 9.747 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| largest INL magnitude, worst of the mismatch seeds, `model.inl_max_lsb` | LSB | 0.252 | 0.2766 | 0.2771 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| largest DNL magnitude, worst of the mismatch seeds, `model.dnl_max_lsb` | LSB | 0.3127 | 0.3127 | 0.3128 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| model's gain, `model.gain` | x 512 codes/V | 1.055 | 1.056 | 1.058 | model; blocks extracted bootsw, comparator | `model` at tt, ss_cold, ss_hot, ff_hot |
| fitted gain, `conv7.gain` | x 512 codes/V | 1.055 | 1.056 | 1.058 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| fitted offset, `conv7.offset_lsb` | LSB | -0.0869 | -0.065 | 0.2293 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| power from VDDA, `conv7.pvdda_mw` | mW | 0.2208 | 0.2771 | 0.3584 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| power from VREF, `conv7.pvref_mw` | mW | 0.03989 | 0.04404 | 0.04839 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| power from IBIAS, `conv7.pbias_mw` | mW | 0.002669 | 0.003369 | 0.003875 | extracted bootsw, comparator | `conv7` at tt, ss_cold, ss_hot, ff_hot |
| logic's power, typical Liberty, the logic bench's activity, `logic_flow.logic_power_uw` | µW | 1116 | 1116 | 1116 | schematic | `logic_flow` at tt |
| clk_cmp to the slowest step output, slow, `logic_flow.clk_to_out_ns` | ns | 0.4401 | 0.4401 | 0.4401 | schematic | `logic_flow` at tt |
<!-- datasheet_table end -->

## Input range

The code's input range is 1024 codes divided by the gain: full scale = 2 / gain Vpp differential,
with the gain in units of 512 codes/V. The gain is above the CDAC weights' because the preamp loads
the top plates with less capacitance while tracking than while converting (review R17).

| corner | conv7's fitted gain, × 512 codes/V | code full scale, Vpp | 1 LSB at the input, mV | model's gain | model's full scale, Vpp |
|---|---|---|---|---|---|
| tt | 1.0559 | 1.894 | 1.850 | 1.0563 | 1.893 |
| ss_cold | 1.0549 | 1.896 | 1.851 | 1.0547 | 1.896 |
| ss_hot | 1.0549 | 1.896 | 1.851 | 1.0547 | 1.896 |
| ff_hot | 1.0584 | 1.890 | 1.845 | 1.0585 | 1.890 |

Both gains from CI's run of 2e68215 (conv7's fit of its seven codes; the model's `gain` line from
its block decks), comparator and switches extracted. The least range is 1.890 Vpp at ff_hot, the
greatest 1.896 Vpp at ss_cold and ss_hot, all less than the nominal 2.0 Vpp; a −1 dBFS sine of the
nominal full scale (1.783 Vpp) is not clamped at any corner. The gain is about 0.01 below the
previous build's (1.063–1.068); this build changed the equalizer, the switch and the comparator
together, and which of them moved it was not separated by a run.

## Power

At 10 MS/s, 140 MHz clock. Analog pins: conv7 (seven conversions, comparator and switches
extracted, CDAC schematic) in CI's run of 2e68215. The logic: the routed block of the logic's flow
(`logic_flow` in the same run), typical Liberty (1.2 V, 25 °C), with the activity of the logic
bench's 1000 random conversions.

| part | pin or source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| analog supply | VDDA (conv7 pvdda_mw) | 0.277 mW | 0.221 mW | 0.234 mW | 0.358 mW |
| reference | VREF (conv7 pvref_mw) | 0.044 mW | 0.048 mW | 0.048 mW | 0.040 mW |
| bias | IBIAS (conv7 pbias_mw) | 0.003 mW | 0.004 mW | 0.003 mW | 0.003 mW |
| analog, total | conv7 power_mw (limit 0.8 mW at tt) | 0.324 mW | 0.273 mW | 0.286 mW | 0.401 mW |
| logic | logic_flow logic_power_uw, typical Liberty | 1.116 mW | — | — | — |
| total | | 1.44 mW | — | — | — |

The analog power rose from 0.302 mW at tt (the previous build) by the comparator's preamp tail,
which now flows to VDD while tracking (review R23; comp_delay's power_uw 269 against 251 µW), and the
switch's larger devices. The logic's power is only known at typical (one Liberty corner); it is more
than the analog part's, more than three times: of its 1.12 mW the clock tree takes 0.44 mW and the
flip-flops' internal power 0.58 mW ([logic.md](logic.md)). The specification's 0.8 mW bounds the
analog supply only.

## Area

| cell | area, µm² | source |
|---|---|---|
| comparator (preamp + StrongARM + SR) | 3904 (40.30 × 96.88 µm) | `signoff run signoff/comparator.toml`: comparator.area_um2 = 3904.3 (CI at 2e68215) |
| bootsw, one of two | 4109 (44.96 × 91.40 µm) | `signoff run signoff/bootsw.toml`: bootsw.area_um2 = 4108.9 (CI at 2e68215) |
| bootsw, both | 8218 | twice the above |
| SAR logic, routed | 6624 core at 51 % utilisation (152.9 × 152.9 µm with the power ring) | the logic's flow at commit 65c4179 ([logic.md](logic.md)) |
| CDAC | **not known**: not drawn. Lower bound: its 1054 unit capacitors' own area, 1054 × 2.5 × 2.5 µm = 6588 | schematic with estimated wire loads |
| total | **at least 25 334** (drawn cells, logic core, CDAC lower bound; no wiring between blocks) | sum of the above |

## Layouts

The comparator and the bootstrapped switch are drawn, each by one KLayout script on the kit's
PCells (`layout/comparator.py`, `layout/bootsw.py`); the pictures are made by
`$PYTHON_EXE layout/comparator.py build/gds/comparator.gds doc/comparator_layout.png` and
`$PYTHON_EXE doc/plot_bootsw_layout.py`. Signoff's DRC (the kit's decks), LVS (Magic and Netgen)
and extraction (capacitance only) pass on both (`signoff/comparator.toml`, `signoff/bootsw.toml`;
CI's `make check` on a clean clone of commit 2e68215).

| cell | size | extracted wiring | matching and placement |
|---|---|---|---|
| comparator | 40.30 × 96.88 µm | 324 fF (all nets, supplies included) | mirror-symmetric about the cell's axis: preamp pair common-centroid with dummies, rppd loads side by side, StrongARM input and cross-coupled pairs mirrored; PMOS rows upside down over their NMOS rows so each latch pair's two inner nets share one short track; each differential pair's wires of equal length with the same neighbours |
| bootsw (one switch) | 44.96 × 91.40 µm | 181 fF | compact rows; the boosted nets g and cbp serve devices at the right end of the rows, under the 26 µm boot capacitor cb; vout's column on the CDAC's side |

![comparator layout](comparator_layout.png) ![bootsw layout](bootsw_layout.png)

The routed SAR logic (the stock OpenROAD flow on `rtl/sar_logic.sv`, IHP's standard cells; `make
doc/sar_logic_layout.png` after `make flow`, the run of commit 65c4179):

![routed sar_logic](sar_logic_layout.png)

## Plots

The model's plots are made by `make plots` (`python3 doc/plot_model.py RUN_FOLDER COMMIT`) from a
run of the bench model at every corner; each names its run. Today's: CI's run (`make check`) of
commit 2e68215, comparator and switches extracted.

FFT of a 4.90 MHz, −1 dBFS sine at the worst corner and mismatch seed (the lowest SNDR of the four
corners × ten seeds: ff_hot, seed 8; SNDR 59.63 dB, SFDR 73.0 dB, ENOB 9.61):

![model FFT](model_fft.png)

INL and DNL of every mismatch seed (thin) and without mismatch (black) at that corner, ff_hot, from
a noiseless ramp of 16 points an LSB (so DNL reads in steps of 1/16 LSB), end-point line: |DNL| ≤
0.313 LSB, |INL| ≤ 0.277 LSB:

![model INL and DNL](model_inl_dnl.png)

SNDR against input frequency, worst of the ten seeds at each corner (`python3
benches/model_spectrum.py RUN doc/sndr_vs_fin.png TEXT` on the model runs of CI's run of 2e68215,
the same sum as `make spectrum`'s; 59.5–60.5 dB from 76 kHz to 4.90 MHz, flat within 0.3 dB at each
corner):

![SNDR against input frequency](sndr_vs_fin.png)

The conversion's residue and the seven codes' errors (`conv7` at tt, comparator and switches
extracted, CI's `make check` at commit 2e68215; `python3 doc/plot_conv7.py RUN_FOLDER`):

![conv7 at tt](conv7.png)

## Estimates

- Comparator offset: the row's σ is over 30 fixed mismatch samples (1.14 mV). Over 200 fixed
  samples (`make offset-200` at 2e68215, outside CI): σ 1.27 mV, 95 % interval 1.16–1.41 mV,
  mean +0.08 mV, normality not rejected (Anderson–Darling p 0.65).
- Comparator noise (`comp_noise.vn_mv`): ngspice has no periodic noise analysis and its devices are
  silent in a transient, so the figure is an estimate from `.noise` at two operating points, the
  preamp converting and the latch frozen in its integration phase (method in
  [benches.md](benches.md)); it is pessimistic in the preamp's bandwidth and the latch's.
- The model's SNDR takes that estimate as white noise at each compare. Worst SNDR over the ten
  seeds at 4.90 MHz, −1 dBFS, with the estimate and with the comparator's noise off (the model's
  other terms unchanged; `make plots` on CI's run of commit 2e68215):

  | corner | vn_mv (comp_noise) | in LSB at the compare | worst SNDR, dB | the same, noise off |
  |---|---|---|---|---|
  | tt | 0.201 | 0.111 | 60.28 | 60.86 |
  | ss_cold | 0.160 | 0.089 | 60.44 | 60.73 |
  | ss_hot | 0.236 | 0.131 | 60.21 | 60.90 |
  | ff_hot | 0.327 | 0.182 | 59.63 | 60.88 |

  The noise estimate costs up to 1.25 dB (ff_hot). The held sample's distortion at ss_cold, which
  set that corner before (SFDR 64.8 dB), is mended (review R31: hd3_sample_db 74.1 dB, SFDR 70.6 dB).
- The model itself is an estimate: the sampled held curve and lag, the step weights and the per-step
  residues come from block transients at each corner ([design_notes.md](design_notes.md), "Model");
  its codes agree with conv7's transistor-level codes (model_agreement: 0 codes apart at every
  corner in CI's run of 2e68215), and `make ramp` found all 32 carry levels equal (commit 6142457,
  the previous build's circuits; not rerun).
- The logic's power: Liberty at one typical corner with the switching activity of the logic bench
  (a VCD of 1000 random conversions), not a simulation of the converter's own activity.

## Not run

- The CDAC is not drawn: its area is not known, and every bench simulates its schematic with
  estimated wire loads. The wires between the logic and the CDAC, switches and comparator are not
  drawn either; the flow's timing assumes only the receiving gates' loads (1.2–18 fF), and about
  25 fF more on every step output would use up the setup slack (design notes, "Logic flow").
- `make conv7-mismatch` (conv7 at tt over five mismatch seeds) ran on the schematics of the first
  build with the new equalizer; it was not rerun on the drawn, extracted blocks or on this build.
- The crossed corners (`make crossings`) were last run at commit f601cbb, this build's circuits with
  the drawn blocks extracted, and eq_residue and comp_delay again at 402031b (README, "Crossed
  corners").
- No fine DC ramp through the converter on transistors: `make ramp` checks 32 levels across the
  major carries against the model (commit 6142457, the previous build's circuits: all 32 equal; not
  rerun on this build); the model's INL and DNL above are the model's, not a transistor-level ramp.
- The model's sampling deck uses five-clock sample slots; it was checked against six-clock slots only
  (lag 749.2 against 749.5 ps), not against the converter's fourteen.
- The planted RS fault (`tests/faults/cdac_rs_half.patch`) is caught by cdac_dnl at the four corners
  in signoff's fault run; its effect on the model's SNDR (34.7 dB) was run by hand at tt only.
- The power by pin and the logic's power at corners other than tt (typical Liberty only).
- Everything in this datasheet is simulation; no silicon.

## Unmet rows

Every row of `signoff/pending` with its best figure:

| key of signoff/pending | best figure | run |
|---|---|---|
| ramp-inl (in part) | no fine DC ramp on transistors; `make ramp`'s 32 levels across the major carries: ramp_err_lsb 0 against the model at tt; the INL given is the model's (0.25–0.28 LSB, worst seed) | `make ramp` at 6142457; the model's INL from CI's run of 2e68215 |
| ci-time | 214.7 min of CPU and 36.6 min of wall clock on 8 cores against 150 and 30 (missed); 94.3 min of wall clock on 2 cores against 110 (met) | `.ci/run` on clean clones of 2e68215 (8 cores) and 7c2e59f (`taskset -c 0,1`) |
