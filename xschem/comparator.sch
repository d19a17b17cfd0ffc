v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 420 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -250 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=hold}
C {devices/opin.sym} 2800 60 0 0 {name=p7 lab=out}
N -200 -420 2700 -420 {}
N -200 420 2700 420 {}
N -200 300 -120 300 {}
C {devices/lab_pin.sym} -120 300 0 1 {name=l8 sig_type=std_logic lab=hold}
T {BIAS MIRROR} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MPB
l=10u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {diode for the 30 nA
sunk by the reference} 0 -270 0 0 0.2 0.2 {}
N 80 -330 80 -420 {}
N 80 -270 80 -250 {}
N 80 -250 40 -250 {}
N 40 -250 40 -300 {}
N 40 -300 40 -360 {}
N -200 -250 40 -250 {}
N 40 -360 1740 -360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MPT
l=10u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {tail at 4 x ibias, so both
edges settle within 1 us} 520 -345 0 0 0.2 0.2 {}
N 480 -330 480 -420 {}
N 440 -300 440 -360 {}
N 480 -270 480 -240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -210 0 0 {name=MCH
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -210 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {cuts the tail while hold is high, to
leave its 120 nA to the rail in start-up} 520 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -210 0 0 {name=l12 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 -255 0 1 {name=l13 sig_type=std_logic lab=source}
T {INPUT PAIR} 160 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=M1A
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l14 sig_type=std_logic lab=tail}
N 180 -130 180 -180 {}
N 180 -70 180 20 {}
N 140 -100 140 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M1B
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l15 sig_type=std_logic lab=tail}
N 280 -130 280 -180 {}
N 280 -70 280 20 {}
N 240 -100 240 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 0 {name=M1C
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l16 sig_type=std_logic lab=tail}
N 380 -130 380 -180 {}
N 380 -70 380 20 {}
N 340 -100 340 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=M1D
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l17 sig_type=std_logic lab=tail}
N 480 -130 480 -180 {}
N 480 -70 480 20 {}
N 440 -100 440 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=M2A
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l18 sig_type=std_logic lab=tail}
N 680 -130 680 -180 {}
N 680 -70 680 20 {}
N 640 -100 640 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=M2B
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l19 sig_type=std_logic lab=tail}
N 780 -130 780 -180 {}
N 780 -70 780 20 {}
N 740 -100 740 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M2C
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l20 sig_type=std_logic lab=tail}
N 880 -130 880 -180 {}
N 880 -70 880 20 {}
N 840 -100 840 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=M2D
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l21 sig_type=std_logic lab=tail}
N 980 -130 980 -180 {}
N 980 -70 980 20 {}
N 940 -100 940 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -100 0 0 {name=M2E
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l22 sig_type=std_logic lab=tail}
N 1080 -130 1080 -180 {}
N 1080 -70 1080 20 {}
N 1040 -100 1040 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=M2F
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l23 sig_type=std_logic lab=tail}
N 1180 -130 1180 -180 {}
N 1180 -70 1180 20 {}
N 1140 -100 1140 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=M2G
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l24 sig_type=std_logic lab=tail}
N 1280 -130 1280 -180 {}
N 1280 -70 1280 20 {}
N 1240 -100 1240 -40 {}
T {2u/0.5u units: weak inversion keeps the tail's headroom at 0.75 V, ss_cold,
small gates keep the rail's slope off vref, and small drains keep right fast} 150 -20 0 0 0.2 0.2 {}
T {7 units on inn against 4 on inp
put the rising trip near 0.91 V} 650 -20 0 0 0.2 0.2 {}
N 180 -180 1280 -180 {}
N -200 -40 140 -40 {}
N 140 -40 440 -40 {}
N -200 80 600 80 {}
N 600 80 600 -40 {}
N 600 -40 640 -40 {}
N 640 -40 1240 -40 {}
N 180 20 480 20 {}
N 680 20 1700 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {lv load leaves the pair
headroom at ss_cold} 320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=M4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 200 0 1 {name=l26 sig_type=std_logic lab=vss}
N 480 20 480 120 {}
N 480 120 480 170 {}
N 440 120 860 120 {}
N 440 200 440 120 {}
N 860 200 860 120 {}
N 900 170 900 20 {}
N 480 230 480 420 {}
N 900 230 900 420 {}
T {HYSTERESIS} 1340 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MPH
l=10u
w=3.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {a third of the tail, about
45 mV of rail hysteresis} 1620 -260 0 0 0.2 0.2 {}
N 1580 -330 1580 -420 {}
N 1540 -300 1540 -360 {}
N 1580 -270 1580 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MSW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {on while stage2 is low} 1600 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l29 sig_type=std_logic lab=stage2}
N 1580 -70 1580 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=MRST
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {hold empties right, so
the state restarts low} 1180 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l31 sig_type=std_logic lab=hold}
N 1380 170 1380 20 {}
N 1380 230 1380 420 {}
T {SECOND STAGE} 1700 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MP7
l=10u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {load equal to ibias} 1820 -345 0 0 0.2 0.2 {}
N 1780 -330 1780 -420 {}
N 1740 -300 1740 -360 {}
N 1780 -270 1780 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {lv threshold, so right needs a short
swing to raise pgood on a fast rail} 1800 240 0 0 0.2 0.2 {}
N 1700 20 1700 200 {}
N 1700 200 1740 200 {}
N 1780 230 1780 420 {}
N 1780 60 2040 60 {}
T {OUTPUT LOGIC} 2040 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -160 0 0 {name=MI1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 160 0 0 {name=MI1N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2040 -160 2040 160 {}
N 2080 -130 2080 130 {}
N 2080 -190 2080 -420 {}
N 2080 190 2080 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -160 0 0 {name=MI2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 160 0 0 {name=MI2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l37 sig_type=std_logic lab=vss}
N 2240 -160 2240 160 {}
N 2280 -130 2280 130 {}
N 2280 -190 2280 -420 {}
N 2280 190 2280 420 {}
N 2080 0 2240 0 {}
C {devices/lab_pin.sym} 2080 -60 0 1 {name=l38 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 2280 -60 0 1 {name=l39 sig_type=std_logic lab=bad}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -260 0 0 {name=MO1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {out is low while hold is high} 2520 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 -260 0 0 {name=l41 sig_type=std_logic lab=hold}
N 2480 -290 2480 -420 {}
N 2480 -230 2480 -190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -160 0 0 {name=MO2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -160 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 2480 -130 2480 60 {}
N 2480 60 2480 130 {}
N 2480 60 2680 60 {}
N 2680 60 2680 130 {}
N 2680 60 2800 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 160 0 0 {name=MO1N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 160 0 0 {name=l44 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 160 0 0 {name=MO2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 160 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2480 190 2480 420 {}
N 2680 190 2680 420 {}
N 2280 -60 2420 -60 {}
N 2420 -60 2420 -160 {}
N 2420 -160 2440 -160 {}
N 2420 -60 2420 250 {}
N 2420 250 2620 250 {}
N 2620 250 2620 160 {}
N 2620 160 2640 160 {}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 20 0 0 {name=l47 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l48 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1780 -20 0 1 {name=l49 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l50 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 2480 -210 0 1 {name=l51 sig_type=std_logic lab=nor1}
T {WIRE LOAD} -200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -160 620 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -160 590 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -160 650 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 620 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -40 590 0 1 {name=l54 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -40 650 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 620 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 80 590 0 1 {name=l56 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 80 650 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 620 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 200 590 0 1 {name=l58 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 200 650 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 620 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 1 {name=l60 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 320 650 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 620 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 1 {name=l62 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 440 650 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 620 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 560 590 0 1 {name=l64 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 650 0 1 {name=l65 sig_type=std_logic lab=vss}
