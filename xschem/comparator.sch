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
C {devices/ipin.sym} -200 800 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=hold}
C {devices/opin.sym} 2800 60 0 0 {name=p7 lab=out}
N -200 -420 2700 -420 {}
N -200 420 2700 420 {}
N -200 300 -120 300 {}
C {devices/lab_pin.sym} -120 300 0 1 {name=l1 sig_type=std_logic lab=hold}
T {BIAS MIRROR} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MPB
l=10u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {diode for the 30 nA
sunk by the reference} -120 -200 0 0 0.2 0.2 {}
N 80 -330 80 -420 {}
N 80 -270 80 -250 {}
N 80 -250 40 -250 {}
N 40 -250 40 -300 {}
N 40 -300 40 -360 {}
N -200 -250 40 -250 {}
N 40 -360 1740 -360 {}
T {TAIL} 240 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MPTB
l=10u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 280 -330 280 -420 {}
N 240 -300 240 -360 {}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l4 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l90 sig_type=std_logic lab=boost_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -210 0 0 {name=MSB
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -210 0 0 {name=l6 sig_type=std_logic lab=good}
T {200 nA more while the flag is bad, so a fast rail
gets a fast rising edge, and none while good} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -120 0 0 {name=MSH
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -150 0 1 {name=l91 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -40 -90 0 1 {name=l92 sig_type=std_logic lab=boost_on}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l94 sig_type=std_logic lab=hold}
T {no boost while hold is high, because
the rail's start-up at ss_cold needs
every nA of the core's surplus} -180 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MPT
l=10u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 480 -330 480 -420 {}
N 440 -300 440 -360 {}
N 480 -270 480 -180 {}
T {40 nA and never cut, because a tail released
by hold kicked vref and sense on a slow rise} 520 -350 0 0 0.2 0.2 {}
T {INPUT PAIR} 160 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=M1A
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l8 sig_type=std_logic lab=tail}
N 180 -130 180 -180 {}
N 180 -70 180 20 {}
N 140 -100 140 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M1B
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l9 sig_type=std_logic lab=tail}
N 280 -130 280 -180 {}
N 280 -70 280 20 {}
N 240 -100 240 -40 {}
N -200 -40 140 -40 {}
N 140 -40 240 -40 {}
N 180 20 480 20 {}
T {1u/0.5u units: little gate on vref
and little capacitance on right} 150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=M2A
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l10 sig_type=std_logic lab=tail}
N 680 -130 680 -180 {}
N 640 -100 640 -40 {}
N 680 -70 680 20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=M2B
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l11 sig_type=std_logic lab=tail}
N 780 -130 780 -180 {}
N 740 -100 740 -40 {}
N 780 -70 780 20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M2C
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l12 sig_type=std_logic lab=tail}
N 880 -130 880 -180 {}
N 840 -100 840 -40 {}
N 880 -70 880 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=M2D
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l13 sig_type=std_logic lab=tail}
N 980 -130 980 -180 {}
N 940 -100 940 -40 {}
N 980 -70 980 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -100 0 0 {name=M2E
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l14 sig_type=std_logic lab=tail}
N 1080 -130 1080 -180 {}
N 1040 -100 1040 -40 {}
N 1080 -70 1080 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=M2F
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l15 sig_type=std_logic lab=tail}
N 1180 -130 1180 -180 {}
N 1140 -100 1140 -40 {}
N 1180 -70 1180 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=M2G
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l16 sig_type=std_logic lab=tail}
N 1280 -130 1280 -180 {}
N 1240 -100 1240 -40 {}
N 1280 -70 1280 -10 {}
N 180 -180 1280 -180 {}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l17 sig_type=std_logic lab=tail}
N 600 -40 640 -40 {}
N 640 -40 1240 -40 {}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l18 sig_type=std_logic lab=innf}
N 880 -10 1380 -10 {}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l19 sig_type=std_logic lab=extra}
T {equal units while bad: the flag rises
with sense at vref, a rail near 0.925 V} 650 50 0 0 0.2 0.2 {}
T {HYSTERESIS} 1340 -230 0 0 0.3 0.3 {}
N 1380 -10 1380 -80 {}
N 1380 -80 1480 -80 {}
N 1480 -80 1480 -70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -40 0 0 {name=MSX
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l21 sig_type=std_logic lab=bad}
N 1480 -10 1480 20 {}
T {adds five vref units
while good, so sense must
fall about 46 mV under vref
(rail near 0.845 V)} 1400 60 0 0 0.2 0.2 {}
N 680 20 1700 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 200 0 1 {name=l22 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 900 200 0 1 {name=l23 sig_type=std_logic lab=vss}
N 480 20 480 120 {}
N 480 120 480 170 {}
N 440 120 860 120 {}
N 440 200 440 120 {}
N 860 200 860 120 {}
N 900 170 900 20 {}
N 480 230 480 420 {}
N 900 230 900 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=MRST
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l25 sig_type=std_logic lab=hold}
T {hold empties right, so
the state restarts bad} 1180 260 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {30 nA pull-up} 1820 -345 0 0 0.2 0.2 {}
N 1780 -330 1780 -420 {}
N 1740 -300 1740 -360 {}
N 1780 -270 1780 -190 {}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l27 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -160 0 0 {name=MP8
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -160 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -160 0 0 {name=l29 sig_type=std_logic lab=right}
T {hv: off with right at
the tail, so the stage
draws nothing when good} 1800 -120 0 0 0.2 0.2 {}
N 1780 -130 1780 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {small gate keeps right fast} 1800 240 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 160 0 0 {name=MI1N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2040 -160 2040 160 {}
N 2080 -130 2080 130 {}
N 2080 -190 2080 -420 {}
N 2080 190 2080 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -160 0 0 {name=MI2P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 160 0 0 {name=MI2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2240 -160 2240 160 {}
N 2280 -130 2280 130 {}
N 2280 -190 2280 -420 {}
N 2280 190 2280 420 {}
N 2080 0 2240 0 {}
C {devices/lab_pin.sym} 2080 -60 0 1 {name=l35 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 2280 -60 0 1 {name=l36 sig_type=std_logic lab=bad}
T {long devices are the ones
off in the good state} 2100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -260 0 0 {name=MO1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -260 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 -260 0 0 {name=l38 sig_type=std_logic lab=hold}
T {out is low while hold is high} 2520 -300 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2480 -160 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 2480 -130 2480 60 {}
N 2480 60 2480 130 {}
N 2480 60 2680 60 {}
N 2680 60 2680 130 {}
N 2680 60 2800 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 160 0 0 {name=MO1N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 160 0 0 {name=l41 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 160 0 0 {name=MO2N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 160 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2480 190 2480 420 {}
N 2680 190 2680 420 {}
N 2280 -60 2420 -60 {}
N 2420 -60 2420 -160 {}
N 2420 -160 2440 -160 {}
N 2420 -60 2420 250 {}
N 2420 250 2620 250 {}
N 2620 250 2620 160 {}
N 2620 160 2640 160 {}
C {devices/lab_pin.sym} 180 20 0 0 {name=l43 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l44 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1780 -20 0 1 {name=l45 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 2480 -210 0 1 {name=l46 sig_type=std_logic lab=nor1}
T {WIRE LOAD} -200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -160 620 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -160 590 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -160 650 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 620 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -40 590 0 1 {name=l49 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -40 650 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 620 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 80 590 0 1 {name=l51 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 80 650 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 620 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 200 590 0 1 {name=l53 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 200 650 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 620 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 1 {name=l55 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 320 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 620 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 1 {name=l57 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 440 650 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 620 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 560 590 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 650 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 620 0 0 {name=CW8
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 680 590 0 1 {name=l61 sig_type=std_logic lab=extra}
C {devices/lab_pin.sym} 680 650 0 1 {name=l62 sig_type=std_logic lab=vss}
T {VREF FILTER} -200 720 0 0 0.3 0.3 {}
N -200 800 -100 800 {}
C {sg13g2_pr/rhigh.sym} -100 830 0 0 {name=RF1 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -100 910 0 0 {name=RF2 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N -100 880 -100 860 {}
C {sg13g2_pr/rhigh.sym} -100 990 0 0 {name=RF3 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N -100 960 -100 940 {}
C {sg13g2_pr/rhigh.sym} -100 1070 0 0 {name=RF4 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N -100 1040 -100 1020 {}
C {sg13g2_pr/rhigh.sym} -100 1150 0 0 {name=RF5 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N -100 1120 -100 1100 {}
C {sg13g2_pr/rhigh.sym} 40 830 2 0 {name=RF10 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 40 910 2 0 {name=RF9 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 40 880 40 860 {}
C {sg13g2_pr/rhigh.sym} 40 990 2 0 {name=RF8 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 40 960 40 940 {}
C {sg13g2_pr/rhigh.sym} 40 1070 2 0 {name=RF7 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 40 1040 40 1020 {}
C {sg13g2_pr/rhigh.sym} 40 1150 2 0 {name=RF6 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 40 1120 40 1100 {}
N -100 1180 -100 1200 {}
N -100 1200 40 1200 {}
N 40 1200 40 1180 {}
N 40 800 300 800 {}
C {devices/lab_pin.sym} 300 800 0 1 {name=l63 sig_type=std_logic lab=innf}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=MCF
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 900 0 1 {name=l64 sig_type=std_logic lab=vss}
N 300 800 300 900 {}
N 300 900 340 900 {}
N 380 870 380 850 {}
C {devices/lab_pin.sym} 380 850 0 1 {name=l65 sig_type=std_logic lab=vss}
N 380 930 380 950 {}
C {devices/lab_pin.sym} 380 950 0 1 {name=l66 sig_type=std_logic lab=vss}
T {ten rhigh units, about 1.9 Mohm, into 100 um2 of
PMOS gate held in accumulation (n-well on vss): vref
reaches the pair about 1.5 us late, so the rise that
the rail's return gives vref, and the pair's own
push on it, stay off the vref-side gates} 120 1000 0 0 0.2 0.2 {}
