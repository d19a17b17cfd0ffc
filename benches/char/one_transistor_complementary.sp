* one-transistor stages, each gate on the mirror node of the complementary ladder
.include $ROOT/benches/agc.inc

.param wide = 300u
.param long = 0.13u
.param fingers = 30
.param pump = 100u
.param cinput = 26p    ; stage input capacitance at tt, measured as cin_pf

* COIL
.param twopi = 6.283185307179586
.param ctune = {1/((twopi*carrier_hz)**2*coil_l) - cinput}
.param rcoil = {twopi*carrier_hz*coil_l/coil_q}
rcoil emf coil {rcoil}
lcoil coil rfp {coil_l}
ctune rfp rfn {ctune}
rbleedp rfp 0 10g
rbleedn rfn 0 10g

* AMPLITUDE CONTROL
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* CCR
xccrna rfp rfn cn 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xccrnb rfn rfp cn 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xccrpa rfp rfn cp cp sg13_lv_pmos w={wide} l={long} ng={fingers}
xccrpb rfn rfp cp cp sg13_lv_pmos w={wide} l={long} ng={fingers}

* LCPN
* Mirror pairs about the CCR: n3 with p1, n2 with p2, n1 with p3. Each NMOS
* takes the mirror of its drain-side node, which swings in phase with it. The
* bottom stage has no pumped drain side and takes p2 (antiphase to n1).
xmn1 0 p2 n1 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xmn2 n1 p3 n2 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xmn3 n2 p2 n3 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xmn4 n3 p1 cn 0 sg13_lv_nmos w={wide} l={long} ng={fingers}
xcn1 rfp n1 cap_cmim w={pump} l={pump}
xcn2 rfn n2 cap_cmim w={pump} l={pump}
xcn3 rfp n3 cap_cmim w={pump} l={pump}

* LCPP
* Each PMOS takes the mirror of its drain-side node. The top stage has no
* pumped drain side and takes n2 (antiphase to p3).
xmp1 p1 n3 cp p1 sg13_lv_pmos w={wide} l={long} ng={fingers}
xmp2 p2 n2 p1 p2 sg13_lv_pmos w={wide} l={long} ng={fingers}
xmp3 p3 n1 p2 p3 sg13_lv_pmos w={wide} l={long} ng={fingers}
xmp4 vout n2 p3 vout sg13_lv_pmos w={wide} l={long} ng={fingers}
xcp1 rfp p1 cap_cmim w={pump} l={pump}
xcp2 rfn p2 cap_cmim w={pump} l={pump}
xcp3 rfp p3 cap_cmim w={pump} l={pump}

* RAIL
* The rail is forced through vforce while the switch is closed, then left on
* crail alone for the open-circuit reading.
crail vout 0 20p
sforce vout force forced 0 railswitch
.model railswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vforced forced 0 pwl(0 1 80u 1 80.1u 0)
vforce force 0 pwl(0 0 20u 0 20.5u 0.35 35u 0.35 35.5u 0.7 50u 0.7 50.5u 1.05 65u 1.05 65.5u 1.12 80u 1.12)

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn) v(env) i(vforce) i(lcoil)
tran 2n 100u

* LOAD LINE
let amp = v(rfp) - v(rfn)
meas tran rail_000 avg i(vforce) from=17u to=20u
meas tran rail_035 avg i(vforce) from=32u to=35u
meas tran rail_070 avg i(vforce) from=47u to=50u
meas tran rail_105 avg i(vforce) from=62u to=65u
meas tran rail_112 avg i(vforce) from=77u to=80u
meas tran amp_105 max amp from=64u to=65u
meas tran emf_105 avg v(env) from=62u to=65u
meas tran open_v avg v(vout) from=98u to=100u
meas tran open_early avg v(vout) from=93u to=95u
let i000 = 1e6*rail_000
let i035 = 1e6*rail_035
let i070 = 1e6*rail_070
let i105 = 1e6*rail_105
let i112 = 1e6*rail_112
let amp_mv = 1000*amp_105
let emf_mv = 1000*emf_105
let drift_mv = 1000*(open_v - open_early)

* INPUT CAPACITANCE
* Quadrature part of the current into the stage at the 1.05 V point. The
* tt value sets cinput, so ctune resonates the coil with the stage.
let slope = deriv(amp)
let iin = i(lcoil) - @ctune[capacitance]*slope
let quad = iin*slope
let norm = slope*slope
meas tran quad_int integ quad from=62u to=65u
meas tran norm_int integ norm from=62u to=65u
let cin_pf = 1e12*quad_int/norm_int

echo "rail_ua 0.00 = $&i000"
echo "rail_ua 0.35 = $&i035"
echo "rail_ua 0.70 = $&i070"
echo "rail_ua 1.05 = $&i105"
echo "rail_ua 1.12 = $&i112"
echo "open_v = $&open_v"
echo "open_drift_mv = $&drift_mv"
echo "amp_mv = $&amp_mv"
echo "emf_mv = $&emf_mv"
echo "cin_pf = $&cin_pf"
.endc
.end
