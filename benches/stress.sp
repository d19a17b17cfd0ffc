* beiloft device stress: high range with load steps and a fade, a stepped high-range start with carrier losses, then low range
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL, FADE AND DIP
* The envelope is held from 55 us on. In the high range the fade takes the emf
* down to a tenth in 2 us at 80 us, holds it for 20 us and brings it back in
* 2 us. In the low range a dip takes the emf down to a tenth for 5 us at 60 us,
* so the rail sags to about 0.7 V and comes back at the slope of a low-range
* start-up, and pgood is judged on that dip. The stepped start takes the
* envelope that the amplitude control held at 55 us in the first run, so the
* carrier switches on at the emf that holds amp_high and rings up in the tank's
* own time, with no control. The same run then loses the carrier four times,
* each time from a regulated rail: the emf drops to zero in 10 ns, stays off
* for 15 or 20 us, and comes back at once or over 5 us. A loss this long takes
* the rail near 0 V but leaves the reference part-charged.
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 10n 1 55u 1 55.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 pwl(0 1 80u 1 82u 0.1 102u 0.1 104u 1)
.csparam amp_low_c = {amp_low}

* DUT, RANGE STRAP AND LOAD
* The strap is a bench element: 1 ohm to vout for the high range, to vss for
* the low. The load falls to 0 at 60 us and comes back at 70 us.
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1
rstraplo range_hi 0 1e12
vstep step 0 pwl(0 1 60u 1 60.1u 0 70u 0 70.1u 1)
bload vout 0 i = {iload}*v(step)*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear interp
set wr_singlescale
set wr_vecnames

* HIGH RANGE: START-UP, LOAD STEPS AND FADE
tran 5n 140u 0 2n
write stress_high.raw
let vin = v(rfp) - v(rfn)
meas tran amp_high_end max vin from=54u to=55u
let amp_high_mv = amp_high_end*1000
echo "amp_high_mv = $&amp_high_mv"
meas tran emf_high avg v(env) from=54u to=55u
set emf_high_s = "$&emf_high"
wrdata fade.dat v(vout) v(pgood)
destroy all

* STEPPED HIGH-RANGE START, THEN CARRIER LOSSES
* 15 us off from 40 us, back at once; 15 us off from 80 us, back over 5 us;
* 20 us off from 125 us, back at once; 20 us off from 170 us, back over 5 us
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $emf_high_s
alter @vfade[pwl] = [ 0 1 40u 1 40.01u 0 55u 0 55.01u 1 80u 1 80.01u 0 95u 0 100u 1 125u 1 125.01u 0 145u 0 145.01u 1 170u 1 170.01u 0 190u 0 195u 1 ]
alter @vstep[pwl] = [ 0 1 1 1 ]
stop when time > 40u
tran 5n 220u 0 2n
write stress_step.raw
let vin = v(rfp) - v(rfn)
meas tran amp_step_peak max vin from=0 to=40u
meas tran amp_step_end max vin from=39u to=40u
let emf_step_mv = $emf_high_s*1000
let amp_step_peak_mv = amp_step_peak*1000
let amp_step_mv = amp_step_end*1000
echo "emf_step_mv = $&emf_step_mv"
echo "amp_step_peak_mv = $&amp_step_peak_mv"
echo "amp_step_mv = $&amp_step_mv"
delete all
resume
write stress_loss.raw
meas tran loss_peak_15_v max v(vout) from=55u to=80u
meas tran loss_peak_15_ramp_v max v(vout) from=95u to=125u
meas tran loss_peak_20_v max v(vout) from=145u to=170u
meas tran loss_peak_20_ramp_v max v(vout) from=190u to=220u
destroy all

* LOW RANGE AT AMP_LOW FROM 0 V, WITH THE DIP
alter rstraphi = 1e12
alter rstraplo = 1
alter vampset = $&amp_low_c
alter @vagcon[pwl] = [ 0 0 10n 1 55u 1 55.01u 0 ]
alter venvfix = 0
alter @vfade[pwl] = [ 0 1 60u 1 61u 0.1 65u 0.1 66u 1 ]
alter @vstep[pwl] = [ 0 1 1 1 ]
tran 5n 100u 0 2n
write stress_low.raw
wrdata fade_low.dat v(vout) v(pgood)
let vin = v(rfp) - v(rfn)
meas tran amp_low_end max vin from=59u to=60u
let amp_low_mv = amp_low_end*1000
echo "amp_low_mv = $&amp_low_mv"
.endc
.end
