* startup: power-up of the whole converter from discharged nodes (doc/benches.md)
.include ../spice/sar_adc.spice

.param lva=0.30 lvb=-0.41
.param tclk=7.142857n

* supply and reference, 200 ns ramp
vdd vdds 0 pwl(0 0 200n {vdd})
rdd vdds vdda 0.2
vref vrefs 0 pwl(0 0 200n {vref})
rref vrefs vref 50
* IBIAS
iib 0 ibias dc 10u
rib ibias 0 1meg
cib ibias 0 1p

* CLK
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
* reset released at 220 ns
vrst rsts 0 pwl(0 0 220n 0 220.1n {vdd})
rrst rsts rst_n 50

* inputs A B A B: conversions 1 and 2 (the row's) each judged against a later one of their level
vinp vps 0 pwl(0 {vcm+lva/2} 295.05n {vcm+lva/2} 296.05n {vcm+lvb/2} 395.05n {vcm+lvb/2} 396.05n {vcm+lva/2}
+ 495.05n {vcm+lva/2} 496.05n {vcm+lvb/2})
vinn vns 0 pwl(0 {vcm-lva/2} 295.05n {vcm-lva/2} 296.05n {vcm-lvb/2} 395.05n {vcm-lvb/2} 396.05n {vcm-lva/2}
+ 495.05n {vcm-lva/2} 496.05n {vcm-lvb/2})
rinp vps vinp 50
rinn vns vinn 50

xadc vinp vinn clk rst_n vref ibias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdda 0
+ sar_adc

.control
save eoc dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda vps vns
* trtol 7, SPICE's default and that of every bench without logic: ngspice lowers it to 1 for the
* whole circuit once an XSPICE device (the d_cosim logic) is in it, which took 1.5 times the steps
* and moved no held residue by over 5 uV (doc/design_notes.md, "CI's cost")
set xtrtol=7
* to the fourth conversion's code (EOC 618.4 ns, read 2 ns later)
tran 0.1n 627n uic
let vin = v(vps) - v(vns)
wrdata startup_wave.txt v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdda) vin
.endc
.end
