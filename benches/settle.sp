* beiloft settled rail: high range at amp_high, full load
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* DUT, HIGH-RANGE STRAP AND LOAD
* The rail starts charged to 1.0 V, which saves the mismatch samples the
* charge from 0 V. The high-range start from 0 V is run in the stress bench.
xdut rfp rfn vout vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)
.ic v(vout)=1.0

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn) v(env)
tran 2n 50u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=49u to=50u
meas tran emf_end avg v(env) from=49u to=50u
meas tran rail_early avg v(vout) from=35u to=40u
meas tran rail_late avg v(vout) from=45u to=50u
let amp_mv = amp_end*1000
let emf_mv = emf_end*1000
let drift_mv = abs(rail_late - rail_early)*1000
echo "amp_mv = $&amp_mv"
echo "emf_mv = $&emf_mv"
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
