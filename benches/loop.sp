* beiloft shunt loop: load steps of a fifth of the shunt current at the light and heavy points
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* The emf envelope is held from 15 us on, so the step sees a fixed emf. The
* rail starts charged to 1.0 V and need not have settled by then, because the
* run without the step is subtracted. The high-range runs start the envelope
* at heavy_emf_start, near the high-range emf (0.28 V at ss_cold), because
* the amplitude control settles slowly in that range.
.param heavy_emf_start = 0.26
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1 15u 1 15.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 dc 1
.csparam amp_high_c = {amp_high}
.csparam heavy_emf_start_c = {heavy_emf_start}

* DUT, RANGE STRAP AND LOAD
* The load is a base current plus a step at 20 us with a 100 ns edge. The
* strap is a bench element: 1 ohm to vss for the low range, to vout for the high.
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1e12
rstraplo range_hi 0 1
vbase base 0 dc {iload}
vstep step 0 pwl(0 0 20u 0 20.1u 0)
bload vout 0 i = (v(base) + v(step))*tanh(v(vout)/0.05)
.ic v(vout)=1.0

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames

* LIGHT POINT: LOW RANGE, FULL LOAD
save v(vout) v(rfp) v(rfn) v(ampset) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 45u
meas tran light_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=15u to=20u
let vin = v(rfp) - v(rfn)
meas tran light_amp max vin from=19u to=20u
wrdata base_light.dat v(vout)
wrdata amp_light.dat v(rfp) v(rfn) v(ampset)
let light_step = 0.2*light_shunt
let light_shunt_na = light_shunt*1e9
let light_amp_mv = light_amp*1000
echo "light_shunt_na = $&light_shunt_na"
echo "light_amp_mv = $&light_amp_mv"
alter @vstep[pwl] = [ 0 0 20u 0 20.1u $&light_step ]
save v(vout)
tran 2n 45u
wrdata step_light.dat v(vout)

* HEAVY POINT: HIGH RANGE, NO LOAD
alter rstraphi = 1
alter rstraplo = 1e12
alter vbase = 0
alter vampset = $&amp_high_c
alter venvfix = $&heavy_emf_start_c
alter @vstep[pwl] = [ 0 0 20u 0 20.1u 0 ]
save v(vout) v(rfp) v(rfn) v(ampset) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 45u
meas tran heavy_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=15u to=20u
let vin = v(rfp) - v(rfn)
meas tran heavy_amp max vin from=19u to=20u
wrdata base_heavy.dat v(vout)
wrdata amp_heavy.dat v(rfp) v(rfn) v(ampset)
let heavy_step = 0.2*heavy_shunt
let heavy_shunt_ua = heavy_shunt*1e6
let heavy_amp_mv = heavy_amp*1000
echo "heavy_shunt_ua = $&heavy_shunt_ua"
echo "heavy_amp_mv = $&heavy_amp_mv"
alter @vstep[pwl] = [ 0 0 20u 0 20.1u $&heavy_step ]
save v(vout)
tran 2n 45u
wrdata step_heavy.dat v(vout)
.endc
.end
