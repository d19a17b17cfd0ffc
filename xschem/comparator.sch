v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -800 -80 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -800 -40 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -800 0 0 0 {name=p6 lab=hold}
C {devices/opin.sym} -800 40 0 0 {name=p7 lab=out}
T {BIAS} 0 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB1
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the 30 nA sunk by the reference} 95 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPB2
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MPB3
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPT
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tail, 1/3 of ibias} 95 148 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MP7
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {second stage load, 1/3 of ibias} 95 268 0 0 0.25 0.25 {}
T {INPUT PAIR} 1000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M1A
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l21 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l24 sig_type=std_logic lab=tail}
T {4 units against 10 put the trip centre about 20 mV below inn} 1095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M1B
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l25 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l28 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=M1C
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l29 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 980 40 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M1D
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l33 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 980 160 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M2A
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l37 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l40 sig_type=std_logic lab=tail}
T {PMOS input still works at the 0.8 V falling point} 2095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -80 0 0 {name=M2B
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l41 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l44 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 40 0 0 {name=M2C
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l45 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l48 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M2D
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l49 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l50 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l52 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=M2E
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l53 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l56 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M2F
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l57 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l58 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l60 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M2G
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l61 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l64 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=M2H
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l65 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l68 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 760 0 0 {name=M2I
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l69 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l70 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l72 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 880 0 0 {name=M2J
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l73 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l74 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l76 sig_type=std_logic lab=tail}
T {LOAD WITH POSITIVE FEEDBACK} 3000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=M3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l77 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l78 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {hv loads stay saturated at ff_hot, so the hysteresis holds} 3095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -80 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l81 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2980 -80 0 0 {name=l82 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 40 0 0 {name=M5A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l85 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l86 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l88 sig_type=std_logic lab=vss}
T {cross pair at 2:1 sets the hysteresis} 3095 28 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 160 0 0 {name=M5B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l89 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l90 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 280 0 0 {name=M6A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l93 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2980 280 0 0 {name=l94 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=M6B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l97 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l98 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {SECOND STAGE} 4000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -200 0 0 {name=M7A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l101 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l102 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {3 units pull stage2 fully low against MP7} 4095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -80 0 0 {name=M7B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l105 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 3980 -80 0 0 {name=l106 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -80 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 40 0 0 {name=M7C
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 10 0 1 {name=l109 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 3980 40 0 0 {name=l110 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 40 0 1 {name=l112 sig_type=std_logic lab=vss}
T {OUTPUT LOGIC} 5000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=MI1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -170 0 1 {name=l113 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l114 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -80 0 0 {name=MI1N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -110 0 1 {name=l117 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 4980 -80 0 0 {name=l118 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 5020 -50 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 -80 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 40 0 0 {name=MI2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 70 0 1 {name=l121 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 4980 40 0 0 {name=l122 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 5020 10 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 40 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 160 0 0 {name=MI2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 130 0 1 {name=l125 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 4980 160 0 0 {name=l126 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 5020 190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 160 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -200 0 0 {name=MO1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -170 0 1 {name=l129 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l130 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6020 -230 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 -200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {out is low while hold is high} 6095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -80 0 0 {name=MO2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5980 -80 0 0 {name=l134 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 6020 -110 0 1 {name=l135 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 6020 -80 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 40 0 0 {name=MO1N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 10 0 1 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5980 40 0 0 {name=l138 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6020 70 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 40 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 160 0 0 {name=MO2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 130 0 1 {name=l141 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5980 160 0 0 {name=l142 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 6020 190 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {WIRE LOAD} 7000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 7000 -200 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 -230 0 0 {name=l145 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 7000 -170 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 -80 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 -110 0 0 {name=l147 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 7000 -50 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 40 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 10 0 0 {name=l149 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 7000 70 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 160 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 130 0 0 {name=l151 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 7000 190 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 280 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 250 0 0 {name=l153 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 7000 310 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 400 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 370 0 0 {name=l155 sig_type=std_logic lab=bad}
C {devices/lab_pin.sym} 7000 430 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7000 520 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 490 0 0 {name=l157 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 7000 550 0 0 {name=l158 sig_type=std_logic lab=vss}
