* Shunt, gate hold and clamp characterisation

* SOURCES
.param rail=1.0 rsource=1 drive=0.5 rdrive=1 holdgain=0 gatesink=0
vrail source 0 dc {rail} pwl(0 0 20u 1.0 60u 1.0)
rsource source vout {rsource}
vgate drive 0 {drive}
rgate drive gate {rdrive}
igate gate 0 {gatesink}
ehold hold 0 vout 0 {holdgain}

* CELL
xshunt vout 0 gate hold shunt

.control
set num_threads=1
option noinit

* SHUNT I-V AT 1.0 V, HOLD LOW
dc vgate 0 1.0 0.001
let ishunt = i(vrail)[0] - i(vrail)
let index = vector(length(ishunt))
let at50n = vecmin(index + 1e9*(ishunt lt 50n))
let at150u = vecmin(index + 1e9*(ishunt lt 150u))
let shunt_gate_50na_v = v(gate)[at50n]
let shunt_gate_150ua_v = v(gate)[at150u]
let shunt_i_gate400_ua = ishunt[400]*1e6
let shunt_i_gate600_ua = ishunt[600]*1e6
print shunt_gate_50na_v shunt_gate_150ua_v shunt_i_gate400_ua shunt_i_gate600_ua

* SENSOR AND LEAKAGE WITH THE GATE AT THE OTA FLOOR
* The cell current is then the sensor plus the shunt leakage.
alterparam drive=0.01
reset
save i(vrail) @n.xshunt.xmshunt.nsg13_hv_nmos[ids]
dc vrail 0.9 1.2 0.01
let icell = -i(vrail)
let sensor_100_na = icell[10]*1e9
let sensor_110_na = icell[20]*1e9
let shunt_leak_110_pa = @n.xshunt.xmshunt.nsg13_hv_nmos[ids][20]*1e12
print sensor_100_na sensor_110_na shunt_leak_110_pa

* GATE CURRENT BELOW THE KNEE
* The gate is held at 0.45 V, a regulating level. Positive is current into the gate node.
alterparam drive=0.45
reset
save all
dc vrail 0.9 1.2 0.01
let gate_push_100_pa = i(vgate)[10]*1e12
let gate_push_110_pa = i(vgate)[20]*1e12
print gate_push_100_pa gate_push_110_pa

* CLAMP, HOLD HIGH
* The rail is fed through 10 kohm, so the sweep covers 0 to about 250 uA of surplus.
alterparam rsource=10k
alterparam rdrive=1e12
alterparam holdgain=1
reset
dc vrail 0.9 3.5 0.002
let isurplus = (v(source) - v(vout))/10k
let index = vector(length(isurplus))
let at1u = vecmin(index + 1e9*(isurplus lt 1u))
let at150u = vecmin(index + 1e9*(isurplus lt 150u))
let clamp_knee_v = v(vout)[at1u]
let clamp_150ua_v = v(vout)[at150u]
print clamp_knee_v clamp_150ua_v

* CLAMP, OTA RUNNING AND PULLING THE GATE LOW
* Hold is low and 40 nA is sunk from the gate, more than the OTA tail can take.
alterparam holdgain=0
alterparam gatesink=40n
reset
dc vrail 0.9 3.5 0.002
let isurplus = (v(source) - v(vout))/10k
let index = vector(length(isurplus))
let at150u = vecmin(index + 1e9*(isurplus lt 150u))
let clamp_ota_150ua_v = v(vout)[at150u]
print clamp_ota_150ua_v

* HOLD AGAINST THE OTA TAIL
* Hold follows the rail and 20 nA, the OTA tail at 40 nA of bias, is pushed into the gate.
alterparam rsource=1
alterparam holdgain=1
alterparam gatesink=-20n
reset
dc vrail 0.6 1.0 0.4
let hold_gate_060_v = v(gate)[0]
let hold_gate_100_v = v(gate)[1]
print hold_gate_060_v hold_gate_100_v

* HOLD AGAINST THE VOUT-TO-GATE CAPACITOR
* Rail ramp 0 to 1.0 V at 0.05 V/us with hold following the rail and nothing else on the gate.
alterparam gatesink=0
reset
save v(vout) v(gate) @n.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 10n 30u uic
linearize v(vout) v(gate) @n.xshunt.xmshunt.nsg13_hv_nmos[ids]
let ramp_gate_max_v = vecmax(v(gate))
let ramp_shunt_max_na = vecmax(@n.xshunt.xmshunt.nsg13_hv_nmos[ids])*1e9
print ramp_gate_max_v ramp_shunt_max_na
.endc

.end
