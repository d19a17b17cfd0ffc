* beiloft shunt loop: load steps of a fifth of the shunt current at the light and heavy points
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* Each point first finds the emf that holds its amplitude, with the amplitude
* control on and the rail starting from 0 V, as in the start-up bench. The
* two runs of the point then start from 0 V again on that fixed emf, one with
* the load step and one without, and the one without is subtracted. Every run
* starts from a reset circuit, because an operating point solved from the
* previous run's state can land elsewhere and the two runs must track each
* other exactly until the step. The high-range calibration starts the
* envelope at heavy_emf_start, near the high-range emf (0.28 V at ss_cold),
* and waits 2 us for the coil to ring up, as the settle bench does.
.param heavy_emf_start = 0.26
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1
.csparam amp_high_c = {amp_high}
.csparam heavy_emf_start_c = {heavy_emf_start}

* DUT, RANGE STRAP AND LOAD
* The load is a base current plus a step with a 100 ns edge, at 55 us in the
* low range, where the rail starts slowly at ss_cold, and at 30 us in the
* high range. The strap is a bench element: 1 ohm to vss for the low range,
* to vout for the high.
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1e12
rstraplo range_hi 0 1
vbase base 0 dc {iload}
vstep step 0 pwl(0 0 1 0)
bload vout 0 i = (v(base) + v(step))*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames

* LIGHT POINT: LOW RANGE, FULL LOAD
save v(env)
tran 2n 60u
meas tran emf_light avg v(env) from=59u to=60u
set emf_light_s = "$&emf_light"

reset
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $emf_light_s
save v(vout) v(rfp) v(rfn) v(ampset) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 80u
meas tran light_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=50u to=55u
let vin = v(rfp) - v(rfn)
meas tran light_amp max vin from=54u to=55u
wrdata base_light.dat v(vout)
wrdata amp_light.dat v(rfp) v(rfn) v(ampset)
let light_step = 0.2*light_shunt
let light_shunt_na = light_shunt*1e9
let light_amp_mv = light_amp*1000
let light_emf_mv = $emf_light_s*1000
echo "light_shunt_na = $&light_shunt_na"
echo "light_amp_mv = $&light_amp_mv"
echo "light_emf_mv = $&light_emf_mv"
set light_step_s = "$&light_step"

reset
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $emf_light_s
alter @vstep[pwl] = [ 0 0 55u 0 55.1u $light_step_s ]
save v(vout)
tran 2n 80u
wrdata step_light.dat v(vout)

* HEAVY POINT: HIGH RANGE, NO LOAD
reset
alter rstraphi = 1
alter rstraplo = 1e12
alter vbase = 0
alter vampset = $&amp_high_c
alter venvfix = $&heavy_emf_start_c
alter @vagcon[pwl] = [ 0 0 2u 0 2.01u 3 ]
save v(env)
tran 2n 50u
meas tran emf_heavy avg v(env) from=49u to=50u
set emf_heavy_s = "$&emf_heavy"

reset
alter rstraphi = 1
alter rstraplo = 1e12
alter vbase = 0
alter vampset = $&amp_high_c
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $emf_heavy_s
save v(vout) v(rfp) v(rfn) v(ampset) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 55u
meas tran heavy_shunt avg @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids] from=25u to=30u
let vin = v(rfp) - v(rfn)
meas tran heavy_amp max vin from=29u to=30u
wrdata base_heavy.dat v(vout)
wrdata amp_heavy.dat v(rfp) v(rfn) v(ampset)
let heavy_step = 0.2*heavy_shunt
let heavy_shunt_ua = heavy_shunt*1e6
let heavy_amp_mv = heavy_amp*1000
let heavy_emf_mv = $emf_heavy_s*1000
echo "heavy_shunt_ua = $&heavy_shunt_ua"
echo "heavy_amp_mv = $&heavy_amp_mv"
echo "heavy_emf_mv = $&heavy_emf_mv"
set heavy_step_s = "$&heavy_step"

reset
alter rstraphi = 1
alter rstraplo = 1e12
alter vbase = 0
alter vampset = $&amp_high_c
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $emf_heavy_s
alter @vstep[pwl] = [ 0 0 30u 0 30.1u $heavy_step_s ]
save v(vout)
tran 2n 55u
wrdata step_heavy.dat v(vout)
.endc
.end
