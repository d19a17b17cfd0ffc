* beiloft settled rail: high range at amp_high, full load, rail from 0 V
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
vemf emf rfn sin(0 {emf} {carrier_hz})

.param emf = {2*amp_high/coil_q}
.csparam amp_target = {amp_high}
.csparam carrier = {carrier_hz}
.csparam emf_first = {emf}

* DUT, HIGH-RANGE STRAP AND LOAD
xdut rfp rfn vout vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn)

* EMF CALIBRATION
tran 2n 30u
let vin = v(rfp) - v(rfn)
meas tran cal_amp max vin from=29u to=30u
let emf_run = emf_first*amp_target/cal_amp
alter @vemf[sin] = [ 0 $&emf_run $&carrier ]

* SETTLED RAIL
tran 2n 30u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=29u to=30u
meas tran rail_early avg v(vout) from=15u to=20u
meas tran rail_late avg v(vout) from=25u to=30u
let amp_mv = amp_end*1000
let drift_mv = abs(rail_late - rail_early)*1000
echo "amp_mv = $&amp_mv"
echo "drift_mv = $&drift_mv"

* a rail still moving by 1 mV in 10 us has no settled value, so none is printed
if drift_mv < 1
  let vout_v = rail_late
  echo "vout_v = $&vout_v"
else
  echo "rail not settled: no vout_v"
end
.endc
.end
