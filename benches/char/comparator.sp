* comparator alone: rail thresholds with a slow ramp up and down, hold and supply current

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

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 100n 640u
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
.endc

.end
