* beiloft load step: high range at amp_high, load iload to 0 and back
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* The emf envelope is held from 35 us on, so the steps see a fixed emf. The
* amplitude control runs at its high-range speed, as in the settle bench.
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 10n 3 35u 3 35.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* DUT, HIGH-RANGE STRAP AND STEPPED LOAD
* The load falls to 0 at 40 us and comes back at 55 us, with 100 ns edges.
* The rail and the shunt gate start as in the settle bench.
xdut rfp rfn vout vout pgood 0 beiloft
vstep step 0 pwl(0 1 40u 1 40.1u 0 55u 0 55.1u 1)
bload vout 0 i = {iload}*v(step)*tanh(v(vout)/0.05)
.ic v(vout)=1.0 v(xdut.gate)=0.665

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(vout) v(rfp) v(rfn) v(ampset)
tran 2n 70u
wrdata amplitude.dat v(rfp) v(rfn) v(ampset)
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=39u to=40u
meas tran settled avg v(vout) from=35u to=40u
meas tran drift_early avg v(vout) from=25u to=30u
meas tran ripple_hi max v(vout) from=35u to=40u
meas tran ripple_lo min v(vout) from=35u to=40u
meas tran rail_max max v(vout) from=40u to=70u
meas tran rail_min min v(vout) from=40u to=70u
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
