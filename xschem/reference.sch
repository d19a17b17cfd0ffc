v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -160 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -800 -120 0 0 {name=p3 lab=vref}
C {devices/opin.sym} -800 -80 0 0 {name=p4 lab=ibias_ota}
C {devices/opin.sym} -800 -40 0 0 {name=p5 lab=ibias_cmp}
C {devices/opin.sym} -800 0 0 0 {name=p6 lab=ready_b}
T {CORE} 0 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {PTAT pair unit in weak inversion, 32 um2 to match MPX} 95 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M4A
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {K = 8 units, they set only the core current} 95 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M4B
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4C
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M4D
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4E
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M4F
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M4G
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 640 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 640 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M4H
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 790 0 1 {name=l33 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 760 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 760 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MR1
l=18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l37 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l39 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {triode string in place of a resistor, about 60 mV at 10 nA} 1095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=MR2
l=18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l41 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l43 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MR3
l=18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l45 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 980 40 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l47 sig_type=std_logic lab=deg3}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MR4
l=18u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l49 sig_type=std_logic lab=deg3}
C {devices/lab_pin.sym} 980 160 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MND
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l53 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {hv NMOS has no leakage at zero gate, so the dead state holds} 1095 288 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 420 0 0 {name=MN3
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l57 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 980 420 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1:1 with MND} 1095 408 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=MBL
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l61 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 540 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l64 sig_type=std_logic lab=vss}
T {leak sink beats the M4 leakage, so the core stays dead without start-up} 1095 528 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 680 0 0 {name=CPG
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l65 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {keeps pgate on vdd during the ramp} 1040 668 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CNG
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l68 sig_type=std_logic lab=vss}
T {keeps ngate low during the ramp} 1040 788 0 0 0.25 0.25 {}
T {BIAS OUTPUTS} 2000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MOA1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l69 sig_type=std_logic lab=ibias_ota}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 units give about 30 nA at tt} 2095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -80 0 0 {name=MOA2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l73 sig_type=std_logic lab=ibias_ota}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l74 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 40 0 0 {name=MOA3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l77 sig_type=std_logic lab=ibias_ota}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l78 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 160 0 0 {name=MOA4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l81 sig_type=std_logic lab=ibias_ota}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l82 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MOC1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l85 sig_type=std_logic lab=ibias_cmp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {4 units give about 30 nA at tt} 2095 288 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 420 0 0 {name=MOC2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l89 sig_type=std_logic lab=ibias_cmp}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l90 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 540 0 0 {name=MOC3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l93 sig_type=std_logic lab=ibias_cmp}
C {devices/lab_pin.sym} 1980 540 0 0 {name=l94 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 540 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 660 0 0 {name=MOC4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l97 sig_type=std_logic lab=ibias_cmp}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l98 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l100 sig_type=std_logic lab=vss}
T {VREF} 3000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPX
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l101 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {10 nA into the threshold pair} 3095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -80 0 0 {name=MH
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -80 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l107 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l108 sig_type=std_logic lab=stack}
T {hv side of the threshold pair, 32 um2 for matching} 3095 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=ML1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l109 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l110 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l111 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l112 sig_type=std_logic lab=stack}
T {lv side, 6 x 10 um2, the density ratio sets the PTAT term and vref = 0.5 V} 3095 28 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 160 0 0 {name=ML2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l113 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l114 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l115 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l116 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 280 0 0 {name=ML3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l117 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 280 0 0 {name=l118 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l119 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l120 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=ML4
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l121 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l123 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l124 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 520 0 0 {name=ML5
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l125 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l126 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l127 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l128 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 640 0 0 {name=ML6
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l129 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l130 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l131 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l132 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -200 0 0 {name=MNY1
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l133 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l134 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l135 sig_type=std_logic lab=nfold1}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {4 in series give 2.5 nA for the lv side} 4095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -80 0 0 {name=MNY2
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l137 sig_type=std_logic lab=nfold1}
C {devices/lab_pin.sym} 3980 -80 0 0 {name=l138 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l139 sig_type=std_logic lab=nfold2}
C {devices/lab_pin.sym} 4020 -80 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 40 0 0 {name=MNY3
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 10 0 1 {name=l141 sig_type=std_logic lab=nfold2}
C {devices/lab_pin.sym} 3980 40 0 0 {name=l142 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l143 sig_type=std_logic lab=nfold3}
C {devices/lab_pin.sym} 4020 40 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 160 0 0 {name=MNY4
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l145 sig_type=std_logic lab=nfold3}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l146 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4020 190 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 160 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MPF
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l150 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l151 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l152 sig_type=std_logic lab=vref}
T {follower drives vref} 4095 288 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 420 0 0 {name=MPV
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l153 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3980 420 0 0 {name=l154 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4020 390 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 420 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {follower bias at four times the core unit, so vref follows a rail moving 0.05 V/us} 4095 408 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4000 560 0 0 {name=CFOLD
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 4000 530 0 0 {name=l157 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 4000 590 0 0 {name=l158 sig_type=std_logic lab=vss}
T {dominant pole of the vref loop} 4040 548 0 0 0.25 0.25 {}
T {START-UP} 5000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=MPA
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -170 0 1 {name=l159 sig_type=std_logic lab=alive}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l160 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {pulls alive up once the core runs} 5095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -80 0 0 {name=MKA
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -110 0 1 {name=l163 sig_type=std_logic lab=alive}
C {devices/lab_pin.sym} 4980 -80 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 -50 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 -80 0 1 {name=l166 sig_type=std_logic lab=vss}
T {keeper holds alive low while the core is dead} 5095 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5000 60 0 0 {name=CALIVE
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l167 sig_type=std_logic lab=alive}
C {devices/lab_pin.sym} 5000 90 0 0 {name=l168 sig_type=std_logic lab=vss}
T {rejects coupling from the ramp} 5040 48 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 200 0 0 {name=MS
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l169 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4980 200 0 0 {name=l170 sig_type=std_logic lab=alive}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 200 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {start-up device, charges ngate while alive is low and is off once the core runs} 5095 188 0 0 0.25 0.25 {}
T {READY} 6000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -200 0 0 {name=MPQ
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -170 0 1 {name=l173 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l174 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 6020 -230 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 -200 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {replica source} 6095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -80 0 0 {name=MHQ
l=16u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l177 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 5980 -80 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 -110 0 1 {name=l179 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 6020 -80 0 1 {name=l180 sig_type=std_logic lab=rep_top}
T {needs more headroom than MH, so ready waits for the vref stack} 6095 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 40 0 0 {name=MNQ1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 10 0 1 {name=l181 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 5980 40 0 0 {name=l182 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 6020 70 0 1 {name=l183 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 6020 40 0 1 {name=l184 sig_type=std_logic lab=vss}
T {sinks half the replica current} 6095 28 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 160 0 0 {name=MNQ2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 130 0 1 {name=l185 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 5980 160 0 0 {name=l186 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 6020 190 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 160 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 280 0 0 {name=MKR
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 250 0 1 {name=l189 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 5980 280 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 310 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 280 0 1 {name=l192 sig_type=std_logic lab=vss}
T {keeper, not ready while the core is dead} 6095 268 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6000 420 0 0 {name=CREP
model=cap_cmim
w=6.5u
l=6.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 6000 390 0 0 {name=l193 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 6000 450 0 0 {name=l194 sig_type=std_logic lab=vss}
T {about 6 us from MHQ turning on to the trip, so vref has settled} 6040 408 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -200 0 0 {name=MI1P
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 -170 0 1 {name=l195 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 6980 -200 0 0 {name=l196 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 7020 -230 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 -200 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {about 0.3 of the core current as pull-up, so MI1N sets the trip} 7095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -80 0 0 {name=MI1N
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 -110 0 1 {name=l199 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 6980 -80 0 0 {name=l200 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 7020 -50 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 -80 0 1 {name=l202 sig_type=std_logic lab=vss}
T {hv input trips 0.47 to 0.63 V above vss, whatever the rail} 7095 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 40 0 0 {name=MKI
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 70 0 1 {name=l203 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 6980 40 0 0 {name=l204 sig_type=std_logic lab=alive}
C {devices/lab_pin.sym} 7020 10 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 40 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {keeper, rdy1 high while the core is dead and MI1P is off} 7095 28 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 160 0 0 {name=MI2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 190 0 1 {name=l207 sig_type=std_logic lab=rdy2}
C {devices/lab_pin.sym} 6980 160 0 0 {name=l208 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 7020 130 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 160 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 280 0 0 {name=MI2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 250 0 1 {name=l211 sig_type=std_logic lab=rdy2}
C {devices/lab_pin.sym} 6980 280 0 0 {name=l212 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 7020 310 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 280 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 400 0 0 {name=MI3P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 430 0 1 {name=l215 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 6980 400 0 0 {name=l216 sig_type=std_logic lab=rdy2}
C {devices/lab_pin.sym} 7020 370 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 400 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 520 0 0 {name=MI3N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7020 490 0 1 {name=l219 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 6980 520 0 0 {name=l220 sig_type=std_logic lab=rdy2}
C {devices/lab_pin.sym} 7020 550 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 520 0 1 {name=l222 sig_type=std_logic lab=vss}
T {WIRE LOAD} 8000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 8000 -200 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 -230 0 0 {name=l223 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 8000 -170 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 -80 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 -110 0 0 {name=l225 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 8000 -50 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 40 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 10 0 0 {name=l227 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 8000 70 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 160 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 130 0 0 {name=l229 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 8000 190 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 280 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 250 0 0 {name=l231 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 8000 310 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 400 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 370 0 0 {name=l233 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 8000 430 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8000 520 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 8000 490 0 0 {name=l235 sig_type=std_logic lab=ready_b}
C {devices/lab_pin.sym} 8000 550 0 0 {name=l236 sig_type=std_logic lab=vss}
T {RAIL SENSE} 9000 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 -200 0 0 {name=MSP
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 -170 0 1 {name=l237 sig_type=std_logic lab=railok}
C {devices/lab_pin.sym} 8980 -200 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9020 -230 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9020 -200 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {gate at vss like MH, but weak enough to need about 0.15 V more than the core,
so railok falls near 0.66 V at tt, 0.56 V at ff_hot and 0.74 V at ss_cold} 9095 -212 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 -80 0 0 {name=MSN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 -110 0 1 {name=l241 sig_type=std_logic lab=railok}
C {devices/lab_pin.sym} 8980 -80 0 0 {name=l242 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 9020 -50 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9020 -80 0 1 {name=l244 sig_type=std_logic lab=vss}
T {one core unit as pull-down, since ngate holds while the rail falls} 9095 -92 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 40 0 0 {name=MRA
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 70 0 1 {name=l245 sig_type=std_logic lab=rdy1}
C {devices/lab_pin.sym} 8980 40 0 0 {name=l246 sig_type=std_logic lab=railok}
C {devices/lab_pin.sym} 9020 10 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 9020 40 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {raises rdy1 past MI1N while railok is low, apart from the release through replica} 9095 28 0 0 0.25 0.25 {}
