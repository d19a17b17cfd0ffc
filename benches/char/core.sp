* rectifier_core alone on the coil: forced-rail load line, input capacitance and free start-up

.param ctune = {1/((2*3.14159265*carrier_hz)**2*coil_l) - 23.7p}
.param rs = {2*3.14159265*carrier_hz*coil_l/coil_q}
.param vforce = 0

* COIL
rcoil emf coil {rs}
lcoil coil rfp {coil_l}
ctun rfp rfn {ctune}
rbleedp rfp 0 10g
rbleedn rfn 0 10g

* AMPLITUDE CONTROL
* Same loop as benches/agc.inc. With v(agcon) at 0 the envelope holds, and
* v(envfix) adds a fixed envelope for the free start-up.
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
bsquare square 0 v = (v(rfp) - v(rfn))**2
rsquare square squaref 1k
csquare squaref 0 0.5n
bampest ampest 0 v = sqrt(2*max(v(squaref), 0))
cinteg integ 0 1n
rinteg integ 0 1e12
binteg 0 integ i = 3e-5*(v(ampset) - v(ampest))*v(agcon)
benv env 0 v = max(v(integ), 0) + v(envfix)
bemf emf rfn v = v(env)*sin({2*3.14159265*carrier_hz}*time)

* CORE
vinp rfp rfpcore 0
xcore rfpcore rfn 0 vout 0 rectifier_core

* RAIL
* The rail is forced through vrail for the load line. For the free start-up
* the switch opens and the rail carries output_cap and the load.
vrail force 0 dc {vforce}
rforce force vout 1
xcrail vout 0 output_cap
bload vout 0 i = {iload}*tanh(v(vout)/0.05)*v(loaded)
vloaded loaded 0 dc 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set nomoremode
save v(vout) v(rfp) v(rfn) i(vrail) i(vinp) v(env)

* LOAD LINE
foreach vf 0 0.35 0.7 1.05 1.12
  alter vrail = $vf
  tran 2n 16u
  meas tran irail avg i(vrail) from=14u to=16u > /dev/null
  let core_ua = irail*1e6
  let tag = $vf*1000
  echo "core_ua_$&tag = $&core_ua"
end

* INPUT CAPACITANCE
* Taken at a 1.0 V rail from the carrier harmonic of the core's own input
* current against the pins' voltage, over the last ten cycles.
alter vrail = 1.0
tran 2n 16u
let wt = 2*pi*10e6*time
let vin = v(rfp) - v(rfn)
let vincos = vin*cos(wt)
let vinsin = vin*sin(wt)
let iincos = i(vinp)*cos(wt)
let iinsin = i(vinp)*sin(wt)
meas tran vc avg vincos from=15u to=16u > /dev/null
meas tran vs avg vinsin from=15u to=16u > /dev/null
meas tran ic avg iincos from=15u to=16u > /dev/null
meas tran is avg iinsin from=15u to=16u > /dev/null
let cin_pf = 1e12*(ic*vs - is*vc)/((vc^2 + vs^2)*2*pi*10e6)
let gin_us = 1e6*(ic*vc + is*vs)/(vc^2 + vs^2)
echo "cin_pf = $&cin_pf"
echo "gin_us = $&gin_us"
meas tran emf_cal avg v(env) from=15u to=16u > /dev/null

* FREE START-UP
* The emf that holds amp_low at a 1.0 V rail is applied as a fixed sine, and
* the rail starts from 0 V into output_cap's capacitor and the load.
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = emf_cal
alter rforce = 1e12
alter vloaded = 1
tran 2n 60u
meas tran t95 when v(vout)=0.95 rise=1
let start_us = t95*1e6
echo "start_us = $&start_us"
meas tran rail_end avg v(vout) from=58u to=60u > /dev/null
echo "rail_end_v = $&rail_end"
.endc
.end
