* beiloft device stress: high range with load steps and a fade, then low range
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc

* EMF WITH AN ENVELOPE
.param emf_unit = {2*amp_high/coil_q}
.csparam emf_unit = {2*amp_high/coil_q}
.csparam amp_high_c = {amp_high}
.csparam amp_low_c = {amp_low}
venv env 0 pwl(0 {emf_unit} 1 {emf_unit})
bemf emf rfn v = v(env)*sin({twopi*carrier_hz}*time)

* DUT, RANGE STRAP AND LOAD
* The strap is a bench element: 1 ohm to vout for the high range, to vss for the low.
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1
rstraplo range_hi 0 1t
vstep step 0 pwl(0 1 1 1)
bload vout 0 i = {iload}*v(step)*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear interp
save v(vout) v(rfp) v(rfn)

* HIGH-RANGE EMF CALIBRATION
tran 5n 30u 0 2n
let vin = v(rfp) - v(rfn)
meas tran cal_high max vin from=29u to=30u
let env_high = emf_unit*amp_high_c/cal_high

* HIGH RANGE: START-UP, LOAD STEPS, 20 US FADE
* The fade takes the emf down to a tenth in 2 us, holds it for 20 us and
* brings it back in 2 us.
let env_fade = 0.1*env_high
alter @venv[pwl] = [ 0 $&env_high 60u $&env_high 62u $&env_fade 82u $&env_fade 84u $&env_high ]
alter @vstep[pwl] = [ 0 1 40u 1 40.1u 0 50u 0 50.1u 1 ]
save all
tran 5n 130u 0 2n
write stress_high.raw
let vin = v(rfp) - v(rfn)
meas tran amp_high_end max vin from=59u to=60u
let amp_high_mv = amp_high_end*1000
echo "amp_high_mv = $&amp_high_mv"
set wr_singlescale
set wr_vecnames
wrdata fade.dat v(vout) v(pgood)
let env_low = env_high*amp_low_c/amp_high_c
set env_low_s = "$&env_low"
set amp_low_s = "$&amp_low_c"
destroy all

* LOW RANGE AT AMP_LOW FROM 0 V
alter rstraphi = 1e12
alter rstraplo = 1
alter @vstep[pwl] = [ 0 1 1 1 ]
let env_low = $env_low_s
alter @venv[pwl] = [ 0 $&env_low 1 $&env_low ]
save v(vout) v(rfp) v(rfn)
tran 5n 50u 0 2n
let vin = v(rfp) - v(rfn)
meas tran cal_low max vin from=49u to=50u
let env_run = $env_low_s*$amp_low_s/cal_low
alter @venv[pwl] = [ 0 $&env_run 1 $&env_run ]
save all
tran 5n 50u 0 2n
write stress_low.raw
let vin = v(rfp) - v(rfn)
meas tran amp_low_end max vin from=49u to=50u
let amp_low_mv = amp_low_end*1000
echo "amp_low_mv = $&amp_low_mv"
.endc
.end
