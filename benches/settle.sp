* beiloft settled rail: high range at amp_high, full load
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* The envelope starts at 0.27 V, near the high-range emf, and the amplitude
* control moves it up or down at its high-range speed. It waits
* 2 us for the coil to ring up, because an error taken while the carrier
* builds would wind the integrator up.
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 2u 0 2.01u 3)
venvfix envfix 0 dc 0.27
vfade fade 0 dc 1

* DUT, HIGH-RANGE STRAP AND LOAD
* The rail starts charged to 1.0 V and the shunt gate at 0.665 V, its
* settled value at tt, which saves the mismatch samples the charge from 0 V
* and the slew of the gate from its operating point without a carrier. The
* high-range start from 0 V is run in the stress bench.
xdut rfp rfn vout vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)
.ic v(vout)=1.0 v(xdut.gate)=0.665

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(vout) v(rfp) v(rfn) v(env) v(ampset)

* RUN UNTIL SETTLED
* The rail is read every 5 us from 15 us on, and the run stops once the
* means over the last 5 us and over 10 to 15 us before differ by under
* 0.5 mV, or at 60 us.
stop when time > 15u
tran 2n 60u
let searching = 1
while searching > 0
  let now = time[length(time) - 1]
  let late_from = now - 5u
  let early_from = now - 15u
  let early_to = now - 10u
  meas tran rail_early avg v(vout) from=$&early_from to=$&early_to > /dev/null
  meas tran rail_late avg v(vout) from=$&late_from to=$&now > /dev/null
  let drift_mv = abs(rail_late - rail_early)*1000
  if drift_mv < 0.5
    let searching = 0
  end
  if now > 59.9u
    let searching = 0
  end
  if searching > 0
    let check_time = now + 5u
    delete all
    stop when time > $&check_time
    resume
  end
end

let vin = v(rfp) - v(rfn)
let amp_from = now - 1u
meas tran amp_end max vin from=$&amp_from to=$&now > /dev/null
meas tran emf_end avg v(env) from=$&amp_from to=$&now > /dev/null
let amp_mv = amp_end*1000
let emf_mv = emf_end*1000
let settle_us = now*1e6
echo "amp_mv = $&amp_mv"
echo "emf_mv = $&emf_mv"
echo "settle_us = $&settle_us"
echo "drift_mv = $&drift_mv"

wrdata amplitude.dat v(rfp) v(rfn) v(ampset)

* a rail still moving by 1 mV in 10 us has no settled value, so none is printed
if drift_mv < 1
  let vout_v = rail_late
  echo "vout_v = $&vout_v"
else
  echo "rail not settled: no vout_v"
end
.endc
.end
