* beiloft load step: high range at amp_high, load iload to 0 and back
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* The emf envelope is held from 50 us on, so the steps see a fixed emf.
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 10n 1 50u 1 50.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* DUT, HIGH-RANGE STRAP AND STEPPED LOAD
* The load falls to 0 at 55 us and comes back at 70 us, with 100 ns edges.
* The rail starts charged to 1.0 V, as in the settle bench.
xdut rfp rfn vout vout pgood 0 beiloft
vstep step 0 pwl(0 1 55u 1 55.1u 0 70u 0 70.1u 1)
bload vout 0 i = {iload}*v(step)*tanh(v(vout)/0.05)
.ic v(vout)=1.0

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn)
tran 2n 85u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=54u to=55u
meas tran settled avg v(vout) from=50u to=55u
meas tran drift_early avg v(vout) from=40u to=45u
meas tran ripple_hi max v(vout) from=50u to=55u
meas tran ripple_lo min v(vout) from=50u to=55u
meas tran rail_max max v(vout) from=55u to=85u
meas tran rail_min min v(vout) from=55u to=85u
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
