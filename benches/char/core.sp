* rectifier_core alone: coil, rail capacitor and load around the core

.param emf = 0.032
.param ctune = {1/((2*3.14159265*carrier_hz)**2*coil_l) - 8p}
.param crail = 100p
.param rs = {2*3.14159265*carrier_hz*coil_l/coil_q}

* COIL
vemf emf rfn sin(0 {emf} {carrier_hz})
rcoil emf coil {rs}
lcoil coil rfp {coil_l}
ctun rfp rfn {ctune}
rbleedp rfp 0 10g
rbleedn rfn 0 10g

* CORE, RAIL CAPACITOR AND LOAD
xcore rfp rfn 0 vout 0 rectifier_core
crail vout 0 {crail}
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn) i(lcoil)
tran 2n 60u
let amp = v(rfp) - v(rfn)
let pin = amp*i(lcoil)
meas tran vout_v avg v(vout) from=58u to=60u
meas tran vout_25us avg v(vout) from=24.5u to=25u
meas tran amp_mv_max max amp from=59u to=60u
meas tran pin_w avg pin from=58u to=60u
let amp_mv = amp_mv_max*1000
let pce = 100*5e-6*vout_v/pin_w
echo "amp_mv = $&amp_mv"
echo "pce_pct = $&pce"
.endc
.end
