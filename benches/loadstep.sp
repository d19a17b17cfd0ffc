* beiloft load step: high range at amp_high, load 0 to iload and back
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
vemf emf rfn sin(0 {emf} {carrier_hz})

.param emf = {2*amp_high/coil_q}
.csparam amp_target = {amp_high}
.csparam carrier = {carrier_hz}
.csparam emf_first = {emf}

* DUT, HIGH-RANGE STRAP AND STEPPED LOAD
* The load steps with 100 ns edges at 35 us and back at 47.5 us.
xdut rfp rfn vout vout pgood 0 beiloft
vstep step 0 pwl(0 0 35u 0 35.1u 1 47.5u 1 47.6u 0)
bload vout 0 i = {iload}*v(step)*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn)

* EMF CALIBRATION AT FULL LOAD
alter @vstep[pwl] = [ 0 1 60u 1 ]
tran 2n 40u
let vin = v(rfp) - v(rfn)
meas tran cal_amp max vin from=39u to=40u
let emf_run = emf_first*amp_target/cal_amp
alter @vemf[sin] = [ 0 $&emf_run $&carrier ]
alter @vstep[pwl] = [ 0 0 35u 0 35.1u 1 47.5u 1 47.6u 0 ]

* STEP RUN
tran 2n 60u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=34u to=35u
meas tran settled avg v(vout) from=30u to=35u
meas tran ripple_hi max v(vout) from=30u to=35u
meas tran ripple_lo min v(vout) from=30u to=35u
meas tran rail_max max v(vout) from=35u to=60u
meas tran rail_min min v(vout) from=35u to=60u
meas tran drift_early avg v(vout) from=20u to=25u
let amp_mv = amp_end*1000
let ripple_mv = (ripple_hi - ripple_lo)*1000
let dip_mv = (settled - rail_min)*1000
let rise_mv = (rail_max - settled)*1000
let dev_mv = dip_mv
if rise_mv > dip_mv
  let dev_mv = rise_mv
end
let droop_mv = dev_mv - ripple_mv/2
let drift_mv = abs(settled - drift_early)*1000
echo "amp_mv = $&amp_mv"
echo "ripple_mv = $&ripple_mv"
echo "droop_mv = $&droop_mv"
echo "drift_mv = $&drift_mv"
if drift_mv < 1
  echo "dev_mv = $&dev_mv"
else
  echo "rail not settled before the step: no dev_mv"
end
.endc
.end
