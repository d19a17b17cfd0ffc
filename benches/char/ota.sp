* OTA characterisation

* SUPPLY AND BIAS
.param supply=1.0 bias=30n
vdd vdd 0 {supply}
bbias ibias 0 i = {bias}*tanh(v(ibias)/0.05)

* INPUTS
vinn inn 0 0.5
vinp inp 0 dc 0.5 ac 1

* CELL
xota vdd 0 inp inn ibias 0 out ota
cgate out 0 1.1p

.control
set num_threads=1
option noinit

* GAIN AND OFFSET AT 1.0 V
dc vinp 0.45 0.55 0.0001
let slope = deriv(v(out))
let ota_gain_db = db(vecmax(slope))
let index = vector(length(v(out)))
let crossing = vecmin(index + 1e9*(v(out) lt 0.45))
let before = crossing - 1
let fraction = (0.45 - v(out)[before])/(v(out)[crossing] - v(out)[before])
let ota_offset_mv = (v(inp)[before] + fraction*0.0001 - 0.5)*1e3
print ota_gain_db ota_offset_mv

* OUTPUT RANGE AT 0.9 V
alterparam supply=0.9
reset
dc vinp 0.45 0.55 0.001
let ota_out_low_v = vecmin(v(out))
let ota_out_high_v = vecmax(v(out))
let ota_tail_headroom_mv = vecmin(v(vdd) - v(xota.tail))*1e3
print ota_out_low_v ota_out_high_v ota_tail_headroom_mv

* SUPPLY CURRENT, 30 AND 40 NA BIAS
alterparam supply=1.0
reset
tran 0.1u 40u
linearize i(vdd)
let ota_idd_na = -mean(i(vdd)[200,400])*1e9
print ota_idd_na
alterparam bias=40n
reset
tran 0.1u 40u
linearize i(vdd)
let ota_idd_40n_na = -mean(i(vdd)[200,400])*1e9
print ota_idd_40n_na

* UNITY GAIN WITH THE SHUNT GATE AS LOAD
alterparam bias=30n
reset
ac dec 40 1 10meg
let mag = db(v(out))
let index = vector(length(mag))
let cross = vecmin(index + 1e9*(mag gt 0))
let ota_ugf_khz = real(frequency[cross])/1e3
let ota_gm_us = 2*pi*real(frequency[cross])*1.1p*1e6
print ota_ugf_khz ota_gm_us
.endc

.end
