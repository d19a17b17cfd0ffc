* beiloft shunt loop: load steps of a fifth of the shunt current at the light and heavy points
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc

.param emf_low = {1.3*amp_low/coil_q}
.param emf_high = {2*amp_high/coil_q}
.csparam emf_low = {1.3*amp_low/coil_q}
.csparam emf_high = {2*amp_high/coil_q}
.csparam amp_low_c = {amp_low}
.csparam amp_high_c = {amp_high}
.csparam carrier = {carrier_hz}
.csparam iload_c = {iload}
vemf emf rfn sin(0 {emf_low} {carrier_hz})

* DUT, RANGE STRAP AND LOAD
* The load is a base current plus a step at 30 us with a 100 ns edge.
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1e12
rstraplo range_hi 0 1
vbase base 0 dc {iload}
vstep step 0 pwl(0 0 30u 0 30.1u 0)
bload vout 0 i = (v(base) + v(step))*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames

* LIGHT POINT: LOW RANGE, FULL LOAD
save v(vout) v(rfp) v(rfn)
tran 2n 30u
let vin = v(rfp) - v(rfn)
meas tran cal_light max vin from=29u to=30u
let emf_run = emf_low*amp_low_c/cal_light
alter @vemf[sin] = [ 0 $&emf_run $&carrier ]
save v(vout) v(rfp) v(rfn) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 50u
meas tran light_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=25u to=30u
let vin = v(rfp) - v(rfn)
meas tran light_amp max vin from=29u to=30u
wrdata base_light.dat v(vout)
let light_step = 0.2*light_shunt
let light_shunt_na = light_shunt*1e9
let light_amp_mv = light_amp*1000
echo "light_shunt_na = $&light_shunt_na"
echo "light_amp_mv = $&light_amp_mv"
alter @vstep[pwl] = [ 0 0 30u 0 30.1u $&light_step ]
save v(vout)
tran 2n 50u
wrdata step_light.dat v(vout)

* HEAVY POINT: HIGH RANGE, NO LOAD
alter rstraphi = 1
alter rstraplo = 1e12
alter vbase dc = 0
alter @vstep[pwl] = [ 0 0 30u 0 30.1u 0 ]
alter @vemf[sin] = [ 0 $&emf_high $&carrier ]
save v(vout) v(rfp) v(rfn)
tran 2n 30u
let vin = v(rfp) - v(rfn)
meas tran cal_heavy max vin from=29u to=30u
let emf_run = emf_high*amp_high_c/cal_heavy
alter @vemf[sin] = [ 0 $&emf_run $&carrier ]
save v(vout) v(rfp) v(rfn) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 50u
meas tran heavy_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=25u to=30u
let vin = v(rfp) - v(rfn)
meas tran heavy_amp max vin from=29u to=30u
wrdata base_heavy.dat v(vout)
let heavy_step = 0.2*heavy_shunt
let heavy_shunt_ua = heavy_shunt*1e6
let heavy_amp_mv = heavy_amp*1000
echo "heavy_shunt_ua = $&heavy_shunt_ua"
echo "heavy_amp_mv = $&heavy_amp_mv"
alter @vstep[pwl] = [ 0 0 30u 0 30.1u $&heavy_step ]
save v(vout)
tran 2n 50u
wrdata step_heavy.dat v(vout)
.endc
.end
