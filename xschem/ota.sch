v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -200 400 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 -50 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/ipin.sym} -200 -250 0 0 {name=p5 lab=ibias sim_pinnumber=5}
C {devices/ipin.sym} -200 -180 0 0 {name=p6 lab=hold sim_pinnumber=6}
C {devices/opin.sym} 1400 60 0 0 {name=p7 lab=out sim_pinnumber=7}
N -200 -400 1300 -400 {}
N -200 400 1300 400 {}
T {BIAS AND TAIL} -200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=M5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode for the 20 to 40 nA
sunk at ibias} 0 -270 0 0 0.2 0.2 {}
N 80 -330 80 -400 {}
N 80 -270 80 -250 {}
N 80 -250 40 -250 {}
N 40 -250 40 -300 {}
N 40 -300 40 -350 {}
N -200 -250 40 -250 {}
N 40 -350 980 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=M6
l=4u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {tail at 1.5 x ibias, so the shunt
gate slews 0.15 V in about 6 us} 520 -345 0 0 0.2 0.2 {}
N 480 -330 480 -400 {}
N 440 -300 440 -350 {}
N 480 -270 480 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MHOLD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {cuts the tail while hold is high,
so a lagging vref cannot raise the gate} 520 -190 0 0 0.2 0.2 {}
N -200 -180 -120 -180 {}
C {devices/lab_pin.sym} -120 -180 0 1 {name=l11 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l12 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l13 sig_type=std_logic lab=source}
N 480 -170 480 -130 {}
N 380 -130 580 -130 {}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l14 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -50 0 0 {name=M1
l=2u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l15 sig_type=std_logic lab=tail}
T {48 um2 for offset} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=M2
l=2u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l16 sig_type=std_logic lab=tail}
T {matched to M1} 600 -20 0 0 0.2 0.2 {}
N 380 -80 380 -130 {}
N 580 -80 580 -130 {}
N -200 -50 340 -50 {}
N -200 60 500 60 {}
N 500 60 500 -50 {}
N 500 -50 540 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=M3
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {hv load for gain} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=M4
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matched to M3} 600 260 0 0 0.2 0.2 {}
N 380 -20 380 120 {}
N 380 120 380 170 {}
N 340 120 540 120 {}
N 340 200 340 120 {}
N 540 200 540 120 {}
C {devices/lab_pin.sym} 380 40 0 1 {name=l19 sig_type=std_logic lab=mirror}
N 380 230 380 400 {}
N 580 230 580 400 {}
N 580 -20 580 60 {}
N 580 60 580 170 {}
N 580 60 1400 60 {}
T {OUTPUT FLOOR} 780 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MFB
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {a quarter of ibias
into the replica} 1060 -345 0 0 0.2 0.2 {}
N 1020 -330 1020 -400 {}
N 980 -300 980 -350 {}
N 1020 -270 1020 -200 {}
N 1020 -200 1020 -150 {}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l21 sig_type=std_logic lab=fbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=MFD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l22 sig_type=std_logic lab=vss}
T {sets the follower gate} 1040 -90 0 0 0.2 0.2 {}
N 980 -120 980 -190 {}
N 980 -190 1020 -190 {}
N 1020 -90 1020 130 {}
N 1020 130 1020 170 {}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l23 sig_type=std_logic lab=frep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MFR
l=0.45u
w=72u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {replica of the shunt at 1/5.6 of its width,
the floor leaves it under 50 nA at tt and ss_cold} 1040 250 0 0 0.2 0.2 {}
N 980 200 980 130 {}
N 980 130 1020 130 {}
N 1020 230 1020 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MFL
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
T {15 times weaker than MFD, so the floor sits
about 0.1 V under the replica, off once out is above it} 1240 -160 0 0 0.2 0.2 {}
N 1220 -130 1220 -400 {}
N 1020 -200 1160 -200 {}
N 1160 -200 1160 -100 {}
N 1160 -100 1180 -100 {}
N 1220 -70 1220 60 {}
T {WIRE LOAD} -200 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -160 600 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -160 570 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -160 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 600 0 0 {name=C2
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} -20 570 0 1 {name=l28 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 630 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 600 0 0 {name=C3
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 630 0 1 {name=l31 sig_type=std_logic lab=vss}
