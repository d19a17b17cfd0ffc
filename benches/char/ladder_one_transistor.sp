* one-transistor ladder stages: CCR with three such stages above and below
* Each stage is one MOS whose gate sits on the node two places back and one
* cap_cmim from that gate to the stage node, so the cap holds two ladder
* steps of gate bias. The drive is an ideal 350 mV differential source
* (design aid only) and the load is iload from the rail.

.param weak = 200u

* DRIVE
vp rfp cm sin(0 {amp_low/2} {carrier_hz})
vn cm rfn sin(0 {amp_low/2} {carrier_hz})
rcm cm 0 10g

* CCR
xn1 rfp rfn cn 0 sg13_lv_nmos w={weak} l=0.13u ng=20
xn2 rfn rfp cn 0 sg13_lv_nmos w={weak} l=0.13u ng=20
xp1 rfp rfn cp cp sg13_lv_pmos w={weak} l=0.13u ng=20
xp2 rfn rfp cp cp sg13_lv_pmos w={weak} l=0.13u ng=20

* LOWER LADDER
xmn1 cn rfp n1 0 sg13_lv_nmos w={weak} l=0.13u ng=20
xcn1 rfp n1 cap_cmim w=81.6u l=81.6u
xmn2 n1 rfn n2 0 sg13_lv_nmos w={weak} l=0.13u ng=20
xcn2 rfn n2 cap_cmim w=81.6u l=81.6u
xmn3 n2 n1 n3 0 sg13_lv_nmos w={weak} l=0.13u ng=20
xcn3 n1 n3 cap_cmim w=81.6u l=81.6u
xmn4 n3 n2 0 0 sg13_lv_nmos w={weak} l=0.13u ng=20

* UPPER LADDER
xmp1 cp rfp p1 p1 sg13_lv_pmos w={weak} l=0.13u ng=20
xcp1 p1 rfp cap_cmim w=81.6u l=81.6u
xmp2 p1 rfn p2 p2 sg13_lv_pmos w={weak} l=0.13u ng=20
xcp2 p2 rfn cap_cmim w=81.6u l=81.6u
xmp3 p2 p1 p3 p3 sg13_lv_pmos w={weak} l=0.13u ng=20
xcp3 p3 p1 cap_cmim w=81.6u l=81.6u
xmp4 p3 p2 vout vout sg13_lv_pmos w={weak} l=0.13u ng=20

* RAIL
crail vout 0 100p
bload vout 0 i = {iload}*tanh(v(vout)/0.05)*v(loaded)
vloaded loaded 0 0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(cp) v(cn)
tran 2n 60u
meas tran open_v avg v(vout) from=58u to=60u
echo "open_v = $&open_v"
alter vloaded = 1
tran 2n 60u
meas tran loaded_v avg v(vout) from=58u to=60u
echo "loaded_v = $&loaded_v"
.endc
.end
