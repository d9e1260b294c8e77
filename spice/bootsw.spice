* bootsw: bootstrapped NMOS input switch of opampfreesar
* While holding, the boot capacitor cb charges to VDD; while tracking (track high) it sits across the
* main switch's gate and source. A latch floating on cb drives the gate, flipped by the kick
* capacitor ck, and turns it off into cbn = vin before the late hold signal hl grounds cbn, so no
* device sees more than Vb. Operation, stress and power-up: doc/circuits.md.
.subckt bootsw vin vout track vdd vss

* sampling switch
xms vin g vout vss sg13_lv_nmos w=9u l=0.13u ng=4       $ droop 0.24 LSB at ff_hot; 174 ohm at ss_hot (vin 1.09 V)
xmb vin g cbn vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 0.9 kohm: gate side in 50 ps, no faster than vout
* Holds cbn at vin while g's last charge is dumped into it at turn-off.
xmbn vin td cbn vss sg13_lv_nmos w=1u l=0.13u ng=1      $ weak: wider, it holds cbn at the ends better than mid-rail
xmbp vin hl cbn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn cbn hl vss vss sg13_lv_nmos w=2u l=0.13u ng=1       $ late on both edges
xca cbn vss cap_cmim w=14u l=14u                        $ 296 fF anchor of cbn while g dumps into it (ss_cold)

* boot capacitor
xcb cbp cbn cap_cmim w=26u l=26u                        $ 1.02 pF: boost 0.91-0.93 VDD at ss_cold; top plate on cbp
xmc cbp g vdd cbp sg13_lv_pmos w=1u l=0.13u ng=1        $ recharge; on at power-up (g = 0): cb in a few ns

* gate latch floating on cb
xmp g p cbp cbp sg13_lv_pmos w=4u l=0.13u ng=1          $ lifts g (45 fF) 1 V in 100 ps
xmx g p cbn vss sg13_lv_nmos w=6u l=0.13u ng=2          $ vin-referred turn-off, g in 0.1 ns: lag spread 31 -> 10 ps
xmpn p g cbn vss sg13_lv_nmos w=1u l=0.13u ng=1         $ p follows cbn at turn-on
xmr p g cbp cbp sg13_lv_pmos w=2u l=0.13u ng=1          $ takes p down with cbp when hl grounds cbn
* 10 x 10 um (152 fF) left the first track unboosted at ff_hot, extracted.
xck p k cap_cmim w=13u l=13u                            $ 256 fF against 35 fF on p: kick 0.88 VDD
* hold-state reset of p
* Makes the hold state unique (bootsw_stuck); mq1 (gate VDD) keeps cbp off mq2.
xmq1 cbp vdd q vss sg13_lv_nmos w=1u l=0.13u ng=1       $ must beat mpn: 0.6 um held at ff_hot
xmq2 q tb p vss sg13_lv_nmos w=1u l=0.13u ng=1          $ gate tb: off before p is kicked
xmqp q hl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ only charges q

* ground clamp of the gate
xmd g vdd n1 vss sg13_lv_nmos w=0.3u l=1u ng=1          $ weak: lifts g at cbn by 10 mV only
* n1 = NAND(k, hl)
xmk n1 k vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmk2 n1 hl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmc2 n1 hl n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmc3 n2 k vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* clock inverters
xi1n tb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ tb falls before k (13 fF of wire)
xi1p tb track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n t tb vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 18 fF: kick inverter and delay line
xi2p t tb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi3n k t vss vss sg13_lv_nmos w=4u l=0.13u ng=1         $ drives ck: about 90 ps
xi3p k t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* delay line t -> td
* Minimum L: long-channel inverters coupled their input edge above VDD.
xd1n d1 t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ 0.25 ns a stage into 20 fF
xd1p d1 t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd1 d1 vss cap_cmim w=3.6u l=3.6u
xd2n td d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2p td d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd2 td vss cap_cmim w=3.6u l=3.6u
* late hold signal hl = NOT td
* Slow rise on purpose: cbn is grounded gradually, and mr keeps p within Vb of it.
xhn hl td vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhp hl td vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1       $ into 16 fF: about 1 ns
xch hl vss cap_cmim w=3.2u l=3.2u

* No wire estimates: the cell is drawn and benches simulate its extraction.
.ends bootsw
