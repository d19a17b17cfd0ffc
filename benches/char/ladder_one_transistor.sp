* one-transistor ladder stages: four readings of the stage, each with the core's CCR and three pumped nodes a ladder

* Every reading uses the chosen core's devices (NMOS 150/0.5 um, PMOS 1200/0.25 um,
* 43 pF cap_cmim) and sits on its own copy of the coil with the amplitude held
* at amp_low. The rail is forced at each point of the load line.

* GATE TWO NODES BACK, ITS CAPACITOR TO THE STAGE NODE
.subckt ladder_gate_back rfp rfn vout vss
* CCR
xn1 rfp rfn cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xn2 rfn rfp cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xp1 rfp rfn cp rfn sg13_lv_pmos w=1200u l=0.25u ng=120
xp2 rfn rfp cp rfp sg13_lv_pmos w=1200u l=0.25u ng=120

* LOWER LADDER
xmn1 cn rfp n1 vss sg13_lv_nmos w=150u l=0.5u ng=15
xcn1 rfp n1 cap_cmim w=85u l=85u m=4
xmn2 n1 rfn n2 vss sg13_lv_nmos w=150u l=0.5u ng=15
xcn2 rfn n2 cap_cmim w=85u l=85u m=4
xmn3 n2 n1 n3 vss sg13_lv_nmos w=150u l=0.5u ng=15
xcn3 n1 n3 cap_cmim w=85u l=85u m=4
xmn4 n3 n2 vss vss sg13_lv_nmos w=150u l=0.5u ng=15

* UPPER LADDER
xmp1 cp rfp p1 p1 sg13_lv_pmos w=1200u l=0.25u ng=120
xcp1 p1 rfp cap_cmim w=85u l=85u m=4
xmp2 p1 rfn p2 p2 sg13_lv_pmos w=1200u l=0.25u ng=120
xcp2 p2 rfn cap_cmim w=85u l=85u m=4
xmp3 p2 p1 p3 p3 sg13_lv_pmos w=1200u l=0.25u ng=120
xcp3 p3 p1 cap_cmim w=85u l=85u m=4
xmp4 p3 p2 vout vout sg13_lv_pmos w=1200u l=0.25u ng=120
.ends ladder_gate_back

* DICKSON CHAIN, GATE ON THE CLOCK OF THE DRAIN-SIDE NODE
.subckt ladder_dickson rfp rfn vout vss
* CCR
xn1 rfp rfn cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xn2 rfn rfp cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xp1 rfp rfn cp rfn sg13_lv_pmos w=1200u l=0.25u ng=120
xp2 rfn rfp cp rfp sg13_lv_pmos w=1200u l=0.25u ng=120

* LOWER LADDER
xcn1 n1 rfp cap_cmim w=85u l=85u m=4
xcn2 n2 rfn cap_cmim w=85u l=85u m=4
xcn3 n3 rfp cap_cmim w=85u l=85u m=4
xmn1 cn rfn n1 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn2 n1 rfp n2 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn3 n2 rfn n3 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn4 n3 rfp vss vss sg13_lv_nmos w=150u l=0.5u ng=15

* UPPER LADDER
xcp1 p1 rfp cap_cmim w=85u l=85u m=4
xcp2 p2 rfn cap_cmim w=85u l=85u m=4
xcp3 p3 rfp cap_cmim w=85u l=85u m=4
xmp1 p1 rfn cp p1 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp2 p2 rfp p1 p2 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp3 p3 rfn p2 p3 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp4 vout rfp p3 vout sg13_lv_pmos w=1200u l=0.25u ng=120
.ends ladder_dickson

* PUMP CAPACITOR FROM GATE TO SOURCE
* The gate sits on the clock that pumps the transistor's own source node, so the
* pump capacitor lies across gate and source.
.subckt ladder_gate_source rfp rfn vout vss
* CCR
xn1 rfp rfn cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xn2 rfn rfp cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xp1 rfp rfn cp rfn sg13_lv_pmos w=1200u l=0.25u ng=120
xp2 rfn rfp cp rfp sg13_lv_pmos w=1200u l=0.25u ng=120

* LOWER LADDER
xcn1 n1 rfp cap_cmim w=85u l=85u m=4
xcn2 n2 rfn cap_cmim w=85u l=85u m=4
xcn3 n3 rfp cap_cmim w=85u l=85u m=4
xmn1 cn rfp n1 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn2 n1 rfn n2 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn3 n2 rfp n3 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn4 n3 rfn vss vss sg13_lv_nmos w=150u l=0.5u ng=15

* UPPER LADDER
xcp1 p1 rfp cap_cmim w=85u l=85u m=4
xcp2 p2 rfn cap_cmim w=85u l=85u m=4
xcp3 p3 rfp cap_cmim w=85u l=85u m=4
xmp1 p1 rfp cp p1 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp2 p2 rfn p1 p2 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp3 p3 rfp p2 p3 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp4 vout rfn p3 vout sg13_lv_pmos w=1200u l=0.25u ng=120
.ends ladder_gate_source

* GATES FROM THE COMPLEMENTARY LADDER
* Each transistor takes its gate from the node of the other ladder that the same
* clock pumps as its own source-side node.
.subckt ladder_complementary rfp rfn vout vss
* CCR
xn1 rfp rfn cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xn2 rfn rfp cn vss sg13_lv_nmos w=150u l=0.5u ng=15
xp1 rfp rfn cp rfn sg13_lv_pmos w=1200u l=0.25u ng=120
xp2 rfn rfp cp rfp sg13_lv_pmos w=1200u l=0.25u ng=120

* LOWER LADDER
xcn1 n1 rfp cap_cmim w=85u l=85u m=4
xcn2 n2 rfn cap_cmim w=85u l=85u m=4
xcn3 n3 rfp cap_cmim w=85u l=85u m=4
xmn1 cn p1 n1 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn2 n1 p2 n2 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn3 n2 p3 n3 vss sg13_lv_nmos w=150u l=0.5u ng=15
xmn4 n3 p2 vss vss sg13_lv_nmos w=150u l=0.5u ng=15

* UPPER LADDER
xcp1 p1 rfp cap_cmim w=85u l=85u m=4
xcp2 p2 rfn cap_cmim w=85u l=85u m=4
xcp3 p3 rfp cap_cmim w=85u l=85u m=4
xmp1 p1 n1 cp p1 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp2 p2 n2 p1 p2 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp3 p3 n3 p2 p3 sg13_lv_pmos w=1200u l=0.25u ng=120
xmp4 vout n2 p3 vout sg13_lv_pmos w=1200u l=0.25u ng=120
.ends ladder_complementary

.param ctune = {1/((2*3.14159265*carrier_hz)**2*coil_l) - 17.5p}
.param rs = {2*3.14159265*carrier_hz*coil_l/coil_q}

* BENCH 1: GATE BACK
rcoil1 emf1 coil1 {rs}
lcoil1 coil1 rfp1 {coil_l}
ctun1 rfp1 rfn1 {ctune}
rbleedp1 rfp1 0 10g
rbleedn1 rfn1 0 10g
bsquare1 square1 0 v = (v(rfp1) - v(rfn1))**2
rsquare1 square1 squaref1 1k
csquare1 squaref1 0 0.5n
bampest1 ampest1 0 v = sqrt(2*max(v(squaref1), 0))
cinteg1 integ1 0 1n
rinteg1 integ1 0 1e12
binteg1 0 integ1 i = 3e-5*(v(ampset) - v(ampest1))*v(agcon)
bemf1 emf1 rfn1 v = max(v(integ1), 0)*sin({2*3.14159265*carrier_hz}*time)
xladder1 rfp1 rfn1 vout1 0 ladder_gate_back
vrail1 vout1 force 0

* BENCH 2: DICKSON
rcoil2 emf2 coil2 {rs}
lcoil2 coil2 rfp2 {coil_l}
ctun2 rfp2 rfn2 {ctune}
rbleedp2 rfp2 0 10g
rbleedn2 rfn2 0 10g
bsquare2 square2 0 v = (v(rfp2) - v(rfn2))**2
rsquare2 square2 squaref2 1k
csquare2 squaref2 0 0.5n
bampest2 ampest2 0 v = sqrt(2*max(v(squaref2), 0))
cinteg2 integ2 0 1n
rinteg2 integ2 0 1e12
binteg2 0 integ2 i = 3e-5*(v(ampset) - v(ampest2))*v(agcon)
bemf2 emf2 rfn2 v = max(v(integ2), 0)*sin({2*3.14159265*carrier_hz}*time)
xladder2 rfp2 rfn2 vout2 0 ladder_dickson
vrail2 vout2 force 0

* BENCH 3: GATE SOURCE
rcoil3 emf3 coil3 {rs}
lcoil3 coil3 rfp3 {coil_l}
ctun3 rfp3 rfn3 {ctune}
rbleedp3 rfp3 0 10g
rbleedn3 rfn3 0 10g
bsquare3 square3 0 v = (v(rfp3) - v(rfn3))**2
rsquare3 square3 squaref3 1k
csquare3 squaref3 0 0.5n
bampest3 ampest3 0 v = sqrt(2*max(v(squaref3), 0))
cinteg3 integ3 0 1n
rinteg3 integ3 0 1e12
binteg3 0 integ3 i = 3e-5*(v(ampset) - v(ampest3))*v(agcon)
bemf3 emf3 rfn3 v = max(v(integ3), 0)*sin({2*3.14159265*carrier_hz}*time)
xladder3 rfp3 rfn3 vout3 0 ladder_gate_source
vrail3 vout3 force 0

* BENCH 4: COMPLEMENTARY
rcoil4 emf4 coil4 {rs}
lcoil4 coil4 rfp4 {coil_l}
ctun4 rfp4 rfn4 {ctune}
rbleedp4 rfp4 0 10g
rbleedn4 rfn4 0 10g
bsquare4 square4 0 v = (v(rfp4) - v(rfn4))**2
rsquare4 square4 squaref4 1k
csquare4 squaref4 0 0.5n
bampest4 ampest4 0 v = sqrt(2*max(v(squaref4), 0))
cinteg4 integ4 0 1n
rinteg4 integ4 0 1e12
binteg4 0 integ4 i = 3e-5*(v(ampset) - v(ampest4))*v(agcon)
bemf4 emf4 rfn4 v = max(v(integ4), 0)*sin({2*3.14159265*carrier_hz}*time)
xladder4 rfp4 rfn4 vout4 0 ladder_complementary
vrail4 vout4 force 0

* SHARED AMPLITUDE SET POINT AND FORCED RAIL
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1)
vforce force 0 dc 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set nomoremode
save i(vrail1) i(vrail2) i(vrail3) i(vrail4) v(rfp1) v(rfn1)
foreach vf 0 0.5 1.05
  alter vforce = $vf
  tran 2n 20u
  let tag = $vf*1000
  meas tran i1 avg i(vrail1) from=18u to=20u > /dev/null
  meas tran i2 avg i(vrail2) from=18u to=20u > /dev/null
  meas tran i3 avg i(vrail3) from=18u to=20u > /dev/null
  meas tran i4 avg i(vrail4) from=18u to=20u > /dev/null
  let ua1 = i1*1e6
  let ua2 = i2*1e6
  let ua3 = i3*1e6
  let ua4 = i4*1e6
  echo "gate_back_ua_$&tag = $&ua1"
  echo "dickson_ua_$&tag = $&ua2"
  echo "gate_source_ua_$&tag = $&ua3"
  echo "complementary_ua_$&tag = $&ua4"
end
.endc
.end
