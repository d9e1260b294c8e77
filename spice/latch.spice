* latch: StrongARM latch and SR output latch of opampfreesar
* A clock buffer drives a StrongARM (NMOS input pair, PMOS precharge) that evaluates while CLK is
* high and resets all four inner nodes to VDD while it is low. Buffered outputs set a NAND SR latch,
* which holds the decision through the reset: q = 1 (qb = 0) when inp > inn at CLK's rise.
.subckt latch inp inn clk q qb vdd vss
* clock buffer
xc1n ck1 clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1        $ drives 25 fF: 45 ps (inv_delay_ss_hot)
xc1p ck1 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xc2n cki ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1        $ tail, precharge gates, wire: 25 fF
xc2p cki ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* tail
xmt tl cki vss vss sg13_lv_nmos w=3u l=0.13u ng=2          $ 0.97 ns slow drawn; 1.5 um: sigma -0.03 mV, +0.2 ns
* input pair
xm1 dp inp tl vss sg13_lv_nmos w=20u l=0.4u ng=4           $ W*L 8 um2: sigma 1.95 mV, about 0.45 mV at the input
xm2 dn inn tl vss sg13_lv_nmos w=20u l=0.4u ng=4
* cross-coupled pairs
* op sits over the inp side: it falls first when inp > inn.
xm3 op on dp vss sg13_lv_nmos w=8u l=0.35u ng=2            $ W*L 2.8 um2: sigma 3.3 mV, about 0.5 mV at the input
xm4 on op dn vss sg13_lv_nmos w=8u l=0.35u ng=2
xm5 op on vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2            $ regeneration: sigma 3.5 mV, about 0.16 mV at the input
xm6 on op vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
* precharge
xp1 op cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 on cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp3 dp cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4 dn cki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* output buffers
* One inverter on each output: a NAND SR driven directly loads op and on by its state, and the
* latch then favoured its last decision (doc/design_notes.md).
xa1n opb op vss vss sg13_lv_nmos w=2u l=0.13u ng=1         $ 2:1, threshold near VDD/2: the common fall sets neither
xa1p opb op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb1n onb on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb1p onb on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa2n sn opb vss vss sg13_lv_nmos w=2u l=0.13u ng=1         $ skewed low: fast fall into the NAND
xa2p sn opb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2n rn onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb2p rn onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NAND SR latch
xq1p q sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ 30 fF of load and pin wire
xq2p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xq1n q sn sq vss sg13_lv_nmos w=4u l=0.13u ng=1            $ two in series
xq2n sq qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xr1p qb rn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr2p qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr1n qb rn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
xr2n sb q vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* No wire estimates: the cell is drawn and benches simulate its extraction.
.ends latch
