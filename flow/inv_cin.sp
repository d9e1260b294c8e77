* inv_cin: input capacitance of an input inverter (Wn 1 um, Wp 2 um), for the loads in flow/sar_logic.sdc.
* Charge drawn from the driving source over a full swing, Miller included; `make flow-loads`.
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 27

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* next stage: about a 2 um driver gate
cl out 0 5f

.control
set num_threads=1
tran 1p 5n
meas tran qr integ i(vin) from=0.9n to=2.9n
meas tran qf integ i(vin) from=2.9n to=4.9n
let c_rise = -qr / 1.2 * 1e15
let c_fall = qf / 1.2 * 1e15
echo "cin_rise_ff = $&c_rise"
echo "cin_fall_ff = $&c_fall"
.endc
.end
