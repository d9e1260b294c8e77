* preamp: comparator preamplifier of opampfreesar
* An NMOS pair on rppd loads with an NMOS tail mirror (IBIAS x 16). While TRACK is high the tail is
* steered away from the pair to VDD and the common source held at VDD, so the pair is off and its
* gate charge nearly linear in the input, while the mirror keeps its current and its drain, and the
* pair turns on from the same state after any length of track (doc/circuits.md).
* outp - outn > 0 when inp > inn.
.subckt preamp inp inn outp outn ibias track vdd vss
* track inverter
xmti trackb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 15 fF: 55 ps (inv_delay_ss_hot)
xmtp trackb track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* bias mirror
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1        $ 10 uA at 2.5 uA/um: gm/id 13-15, vgs 0.37-0.41 V
xmt tail ibias vss vss sg13_lv_nmos w=64u l=1u ng=16       $ 16 units of 4 um (the diode's width; 8 um fingers: +22 %)
* tail switch and common-source hold
xms cs trackb tail vss sg13_lv_nmos w=20u l=0.13u ng=4     $ about 50 ohm, 8 mV at 160 uA
xmh cs trackb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ cs to VDD while tracking: pair off
xmv vdd track tail vss sg13_lv_nmos w=4u l=0.13u ng=1      $ tail to VDD while tracking: a follower, tail 0.34-0.67 V
* input pair
xm1 outn inp cs vss sg13_lv_nmos w=50u l=0.5u ng=8         $ W*L 25 um2: sigma 1.1 mV; gm/id 19, a0 4.45 drawn
xm2 outp inn cs vss sg13_lv_nmos w=50u l=0.5u ng=8
* loads
xr1 vdd outn vss rppd w=2u l=28u                           $ 3.7 kohm: 0.3 V drop; 56 um2: 0.18 mV at the input
xr2 vdd outp vss rppd w=2u l=28u
* No wire estimates: the cell is drawn and benches simulate its extraction.
.ends preamp
