* latch: clocked comparator latch of opampfreesar (IHP SG13G2, sg13_lv devices, 1.08-1.32 V).
* Clock buffer (two inverters), StrongARM with NMOS input pair and PMOS precharge, two-inverter
* buffers, NAND SR latch.
* The StrongARM evaluates while CLK is high and resets (all four inner nodes at VDD) while CLK is
* low; the SR holds the decision through the reset. q = 1 (qb = 0) when inp > inn at CLK's rise.
* Sizes cite char/tables (gm/id tables at |vds| 0.6 V; inverter delay tables).
.subckt latch inp inn clk q qb vdd vss
* Clock buffer. CLK comes from a 50 ohm source and sees only the first inverter (about 12 fF).
* The second inverter drives the tail (1 um), four 1 um precharge gates and the drawn clock wire,
* about 25 fF: 45 ps at Wn 4 um (inv_delay_ss_hot, 20-50 fF rows); the first drives the second
* and its wire (about 25 fF) at Wn 4 um too. (Widths of 1 and 2 um took 0.23 ns from CLK to cki
* at tt on the drawn cell: doc/design_notes.md.)
xc1n ck1 clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xc1p ck1 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xc2n cki ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xc2p cki ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* StrongARM tail: 2 um. A weak tail integrates longer at a lower overdrive, so the cross-coupled
* pair's mismatch counts less. Latch offset alone (a 10-seed bisection of the latch alone at tt,
* inputs at 0.93 V; its script is not kept; doc/design_notes.md): 3.2 mV sigma with a 2 um tail,
* 2.3 mV with 1 um. The 1 um tail was chosen on the schematic (decision time at ss_cold 0.94 ns,
* 1.00 ns with the wire estimates); the drawn wires made it 1.8 ns at ss_hot, and 2 um is taken
* back for speed (doc/design_notes.md).
xmt tl cki vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Input pair, driven at 0.75-1.05 V common mode by the preamp: W*L = 3.6 um2 each, sigma of the
* Vth difference sqrt(2)*3.9 mV*um/1.9 um = 2.9 mV, about 0.6 mV at the comparator input through
* the preamp's gain of 4-5.5; 12 um at L 0.3 um is about 20 fF of gate (cgg 1.3-2.1 fF/um at
* vgs 0.6 V between L 0.25 and 0.35, gmid_nmos_ss_hot), the preamp's 45 fF load budget allows it.
xm1 dp inp tl vss sg13_lv_nmos w=12u l=0.3u ng=2
xm2 dn inn tl vss sg13_lv_nmos w=12u l=0.3u ng=2
* Cross-coupled NMOS: its mismatch is the latch's largest offset term (it switches on while the
* pair integrates), so L 0.3 um and W*L 1.2 um2 (sigma 5 mV) rather than minimum length.
* Cross-coupled PMOS: L 0.2 um, 0.6 um2 (PMOS 2.2 mV*um: sigma 4 mV); it acts only in regeneration.
* op sits over the inp side: it falls first when inp > inn.
xm3 op on dp vss sg13_lv_nmos w=4u l=0.3u ng=1
xm4 on op dn vss sg13_lv_nmos w=4u l=0.3u ng=1
xm5 op on vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1
xm6 on op vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1
* Precharge to VDD while the clock is low (outputs and the pair's drains).
xp1 op cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 on cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp3 dp cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4 dn cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Buffers between the StrongARM and the SR latch. Each output drives one inverter whose input
* capacitance is the same on both sides at the start of evaluation (both inputs high): a NAND SR
* driven directly loads the two outputs by its state (the conducting side's channel charge), an
* imbalance that made the latch favour its last decision (doc/design_notes.md).
* First inverter Wn 2 um, Wp 4 um (2:1): a threshold nearer VDD/2 than the 3:1 skew first chosen
* (0.5/1.5 um), so that the common fall of both outputs while the pair integrates (to about
* VDD - |Vtp|) does not pull sn and rn low together. It drives about 20 fF of drawn wire to the
* second inverter: from op to opb the first choice took 0.22 ns at tt and 2/2 um took 0.40 ns at
* ss_hot on the drawn cell (doc/design_notes.md). The second is skewed low (Wn 2 um) for a fast falling edge into the NAND.
xa1n opb op vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa1p opb op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb1n onb on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb1p onb on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa2n sn opb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa2p sn opb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2n rn onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb2p rn onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NAND SR latch: q = NAND(sn, qb), qb = NAND(rn, q); sn follows op, rn follows on, both high
* during reset (hold). Each output drives the other NAND, one logic input and the drawn wire to
* the pin (about 30 fF on the drawn cell): Wp 2 um, Wn 4 um (two in series).
xq1p q sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xq2p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xq1n q sn sq vss sg13_lv_nmos w=4u l=0.13u ng=1
xq2n sq qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xr1p qb rn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr2p qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr1n qb rn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
xr2n sb q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* No wire loads here: the cell is drawn (layout/comparator.py), and the benches simulate the
* extraction of its layout, whose wiring capacitance takes the place of the estimates that stood here.
.ends latch
