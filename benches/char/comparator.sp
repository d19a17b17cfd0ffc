* comparator alone: rail thresholds on slow and fast ramps, hold reset and supply current

* RAIL
vsup src 0 pwl(0 0.7 300u 1.05 340u 1.05 640u 0.7)
rsup src vdd 1k
crail vdd 0 10p

* INPUTS
esense sense 0 vdd 0 0.54
vref vref 0 0.5
vhold hold 0 pwl(0 0 315u 0 316u {vdd} 325u {vdd} 326u 0)
ibias ibias 0 30n

* CELL
vmeas vdd vcell 0
xcmp vcell 0 sense vref ibias hold out comparator

.option method=gear reltol=1e-4 trtol=20 chgtol=1e-13

.control
set num_threads=1
tran 100n 640u 0 50n
let tend = time[length(time) - 1]
let half = v(out) - 0.5*v(vdd)

* THRESHOLDS
let trise = -1
let tfall = -1
meas tran trise when half=0 rise=1 > /dev/null
meas tran tfall when half=0 fall=last > /dev/null

* HOLD AND CURRENT
let vout_free = -1
let vout_hold = -1
let isup = 0
meas tran vout_free avg v(out) from=305u to=314u > /dev/null
meas tran vout_hold avg v(out) from=318u to=324u > /dev/null
meas tran isup avg i(vmeas) from=252u to=262u > /dev/null

* REPORT
if tend < 639u | trise < 0 | tfall < 0 | tfall < trise | vout_free < 0 | vout_hold < 0 | isup <= 0
  echo "ERROR: a measurement of the comparator failed"
else
  let rise_v = -1
  let fall_v = -1
  meas tran rise_v find v(vdd) at=trise > /dev/null
  meas tran fall_v find v(vdd) at=tfall > /dev/null
  let hold_low_v = vout_hold
  let high_v = vout_free
  let iq_na = isup*1e9
  if rise_v < 0 | fall_v < 0
    echo "ERROR: the rail at a threshold was not found"
  else
    echo "rise_v = $&rise_v"
    echo "fall_v = $&fall_v"
    echo "out_high_v = $&high_v"
    echo "out_hold_v = $&hold_low_v"
    echo "iq_na = $&iq_na"
  end
end

* FAST RAMPS AND HOLD RESET
* The rail rises and falls at 0.05 V/us. In between it rests at 0.89 V, inside
* the hysteresis, while hold pulses: out must stay low after the pulse.
alter @vsup[pwl] = [ 0 0.7 7u 1.05 20u 1.05 24u 0.89 38u 0.89 41u 1.05 50u 1.05 57u 0.7 60u 0.7 ]
alter @vhold[pwl] = [ 0 0 30u 0 30.1u 1 32u 1 32.1u 0 ]
tran 10n 60u
let half = v(out) - 0.5*v(vdd)
let trise = -1
let tfall = -1
let out_reset = -1
meas tran trise when half=0 rise=1 > /dev/null
meas tran tfall when half=0 fall=last > /dev/null
meas tran out_reset avg v(out) from=34u to=38u > /dev/null
if trise < 0 | tfall < 45u | out_reset < 0
  echo "ERROR: a fast-ramp measurement of the comparator failed"
else
  let rise_fast_v = -1
  let fall_fast_v = -1
  meas tran rise_fast_v find v(vdd) at=trise > /dev/null
  meas tran fall_fast_v find v(vdd) at=tfall > /dev/null
  let out_reset_v = out_reset
  echo "rise_fast_v = $&rise_fast_v"
  echo "fall_fast_v = $&fall_fast_v"
  echo "out_after_hold_v = $&out_reset_v"
end
.endc

.end
