* preamp: comparator preamplifier of opampfreesar (IHP SG13G2, sg13_lv devices, 1.08-1.32 V).
* NMOS differential pair on rppd loads, NMOS tail mirror (IBIAS x 16) and the track-mode cut-off:
* while TRACK is high the tail switch is open and the common source is held at VDD, so the pair
* is off (Vgs <= 0) and, with no current in the loads, both outputs sit at VDD; the pair's gate
* charge is then overlap and depletion charge only, nearly linear in the input (benches/preamp_qin.sp).
* Polarity: outp - outn > 0 when inp > inn.
* Sizes cite char/tables (gm/id tables at |vds| 0.6 V; inverter delay tables).
.subckt preamp inp inn outp outn ibias track vdd vss
* TRACK arrives as a 0/VDD logic level; one inverter makes trackb (high while converting).
* Load about 15 fF (tail switch and hold gates): 55 ps at Wn 1 um (inv_delay_ss_hot, 10-50 fF).
xmti trackb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmtp trackb track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Bias diode, one unit: 10 uA at 2.5 uA/um, L 1 um: vgs 0.37-0.41 V, gm/id 13-15 (gmid_nmos_tt,
* gmid_nmos_ss_cold), so the tail needs only about 0.15 V.
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* Tail, sixteen units of the diode: 160 uA nominal (eight units, 80 uA, with 28 um loads, left the
* drawn preamp's pole at 329 MHz and the overload recovery short: doc/design_notes.md). Twice the
* current into half the load keeps the gain and the output common mode and halves R*C.
xmt tail ibias vss vss sg13_lv_nmos w=64u l=1u ng=16
* Tail switch (on while converting): 20 um at 700-1040 ohm*um (ron_nmos_tt, ron_nmos_ss_hot) is
* about 50 ohm, an 8 mV drop at 160 uA.
xms cs trackb tail vss sg13_lv_nmos w=20u l=0.13u ng=4
* Common-source hold (on while tracking): pulls cs to VDD so the pair's Vgs <= 0.
xmh cs trackb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Input pair: W*L = 25 um2 each (sigma of the pair's Vth difference sqrt(2)*3.9 mV*um/5 um = 1.1 mV).
* 80 uA each at 1.6 uA/um, L 0.5 um: gm/id about 19 at tt (gmid_nmos_tt; 22 at half the current),
* so gm*R stays near the 4.1-5.6 that 40 uA into 28 um loads gave: a0 4.34 at tt (comp_noise).
* Input per side while converting 255 fF on the drawn cell, 217 fF on the schematic (comp_noise
* cin_ff, tt); 90 fF while tracking (preamp_qin qin_lin_ff, tt, drawn).
xm1 outn inp cs vss sg13_lv_nmos w=50u l=0.5u ng=10
xm2 outp inn cs vss sg13_lv_nmos w=50u l=0.5u ng=10
* Loads: rppd 1 x 14 um, half the 28 um ones, for twice the current: 3.67 kohm at tt, 4.08 at
* ss_hot (comp_noise rload_kohm, drawn cell); about 0.3 V drop, output common mode about 0.78 V at ss_hot.
* The pole has to be well above the 50 ohm / 5.4 pF input pole (0.27 ns) for the overload to
* be gone 3 ns after a +128 LSB step (review R12: comp_delay recovery_min_lsb): 625 MHz at tt on
* the drawn cell (comp_noise pole_mhz; 1215 MHz on the schematic, which has no wires).
* 1 um wide: rsh mismatch 1.5 %/sqrt(um2) gives 0.37 % per 28 um resistor (a 200-instance op run at
* tt with the kit's mismatch library; its script is not kept), about 0.5 % at 14 um, 0.4 mV at the input.
xr1 vdd outn vss rppd w=1u l=14u
xr2 vdd outp vss rppd w=1u l=14u
* No wire loads here: the cell is drawn (layout/comparator.py), and the benches simulate the
* extraction of its layout, whose wiring capacitance takes the place of the estimates that stood here.
.ends preamp
