v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=vout sim_pinnumber=1}
C {iopin.sym} -1000 -470 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -1000 -440 0 0 {name=p3 lab=gate sim_pinnumber=3}
C {ipin.sym} -1000 -410 0 0 {name=p4 lab=hold sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mshunt w=400u l=0.45u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {150 uA at ss_cold with the gate at
0.71 V, hv so that it leaks about
1 nA at ff_hot} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=vout}
C {lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=gate}
T {1 pF, the shunt answers a load
step in about 1/gm} -440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 0 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -700 -30 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} -700 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gate wiring} -740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 2 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 -100 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 -70 2 0 {name=l11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 520 -100 2 0 {name=l12 sig_type=std_logic lab=vss}
T {weak hold, beats the OTA tail and
the ramp through C1, loses to M7} 460 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M9 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 2 0 {name=l13 sig_type=std_logic lab=stack}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 180 2 0 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 520 150 2 0 {name=l16 sig_type=std_logic lab=vss}
T {stacked with M2 to cut the leakage
that the OTA must supply} 460 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R29 w=0.5u l=280u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l17 sig_type=std_logic lab=source}
C {lab_pin.sym} 500 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {5 Mohm, keeps the hold current
near 0.2 uA at 1.4 V so that C1
limits a fast rise} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 2 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 700 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 670 2 0 {name=l21 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 700 2 0 {name=l22 sig_type=std_logic lab=vout}
T {mirror diode for the lv branch} -40 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M6 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 730 2 0 {name=l23 sig_type=std_logic lab=diff}
C {lab_pin.sym} 480 700 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 670 2 0 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 700 2 0 {name=l26 sig_type=std_logic lab=vout}
T {feeds the lv branch current into
diff} 460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=M8 w=0.3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 2 0 {name=l27 sig_type=std_logic lab=diff}
C {lab_pin.sym} 980 700 0 0 {name=l28 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1020 670 2 0 {name=l29 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1020 700 2 0 {name=l30 sig_type=std_logic lab=vout}
T {takes the excess of the hv branch
above the knee} 960 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 700 0 0 {name=M7 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 2 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1480 700 0 0 {name=l32 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1520 670 2 0 {name=l33 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1520 700 2 0 {name=l34 sig_type=std_logic lab=vout}
T {copies the excess about 350 times
into the gate, small because only
the sensor's few nA move diff} 1460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=C3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l35 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1900 730 0 0 {name=l36 sig_type=std_logic lab=vss}
T {diff wiring} 1860 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M4 w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1000 0 0 {name=l38 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 1030 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 2 0 {name=l40 sig_type=std_logic lab=vss}
T {lv branch, long so that it stays
near 15 nA at ff_hot and 1.1 V} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=M3 w=1u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 2 0 {name=l41 sig_type=std_logic lab=diff}
C {lab_pin.sym} 480 1000 0 0 {name=l42 sig_type=std_logic lab=high}
C {lab_pin.sym} 520 1030 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1000 2 0 {name=l44 sig_type=std_logic lab=vss}
T {hv branch, its threshold above M4
sets the knee near 1.25 V} 460 1045 0 0 0.2 0.2 {}
T {The hv branch sees 11/28 of vout and the lv branch 4/28. Their currents cross where
(11 - 4)/28 of vout equals the hv-lv threshold difference, which tracks over
process and temperature far better than a threshold stack.} -40 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2400 700 0 0 {name=R1 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2400 730 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 590 0 0 {name=R2 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 560 0 0 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2400 620 0 0 {name=l48 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 2400 480 0 0 {name=R3 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l49 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 510 0 0 {name=l50 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 2400 370 0 0 {name=R4 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 340 0 0 {name=l51 sig_type=std_logic lab=low}
C {lab_pin.sym} 2400 400 0 0 {name=l52 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 2400 260 0 0 {name=R5 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l53 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2400 290 0 0 {name=l54 sig_type=std_logic lab=low}
C {sg13g2_pr/rhigh.sym} 2400 150 0 0 {name=R6 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 120 0 0 {name=l55 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2400 180 0 0 {name=l56 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 2400 40 0 0 {name=R7 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2400 10 0 0 {name=l57 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2400 70 0 0 {name=l58 sig_type=std_logic lab=n6}
C {sg13g2_pr/rhigh.sym} 2620 700 0 0 {name=R8 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l59 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2620 730 0 0 {name=l60 sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 2620 590 0 0 {name=R9 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 560 0 0 {name=l61 sig_type=std_logic lab=n9}
C {lab_pin.sym} 2620 620 0 0 {name=l62 sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 2620 480 0 0 {name=R10 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 450 0 0 {name=l63 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2620 510 0 0 {name=l64 sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 2620 370 0 0 {name=R11 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 340 0 0 {name=l65 sig_type=std_logic lab=high}
C {lab_pin.sym} 2620 400 0 0 {name=l66 sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 2620 260 0 0 {name=R12 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l67 sig_type=std_logic lab=n12}
C {lab_pin.sym} 2620 290 0 0 {name=l68 sig_type=std_logic lab=high}
C {sg13g2_pr/rhigh.sym} 2620 150 0 0 {name=R13 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 120 0 0 {name=l69 sig_type=std_logic lab=n13}
C {lab_pin.sym} 2620 180 0 0 {name=l70 sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 2620 40 0 0 {name=R14 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2620 10 0 0 {name=l71 sig_type=std_logic lab=n14}
C {lab_pin.sym} 2620 70 0 0 {name=l72 sig_type=std_logic lab=n13}
C {sg13g2_pr/rhigh.sym} 2840 700 0 0 {name=R15 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 670 0 0 {name=l73 sig_type=std_logic lab=n15}
C {lab_pin.sym} 2840 730 0 0 {name=l74 sig_type=std_logic lab=n14}
C {sg13g2_pr/rhigh.sym} 2840 590 0 0 {name=R16 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 560 0 0 {name=l75 sig_type=std_logic lab=n16}
C {lab_pin.sym} 2840 620 0 0 {name=l76 sig_type=std_logic lab=n15}
C {sg13g2_pr/rhigh.sym} 2840 480 0 0 {name=R17 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 450 0 0 {name=l77 sig_type=std_logic lab=n17}
C {lab_pin.sym} 2840 510 0 0 {name=l78 sig_type=std_logic lab=n16}
C {sg13g2_pr/rhigh.sym} 2840 370 0 0 {name=R18 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 340 0 0 {name=l79 sig_type=std_logic lab=n18}
C {lab_pin.sym} 2840 400 0 0 {name=l80 sig_type=std_logic lab=n17}
C {sg13g2_pr/rhigh.sym} 2840 260 0 0 {name=R19 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 230 0 0 {name=l81 sig_type=std_logic lab=n19}
C {lab_pin.sym} 2840 290 0 0 {name=l82 sig_type=std_logic lab=n18}
C {sg13g2_pr/rhigh.sym} 2840 150 0 0 {name=R20 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 120 0 0 {name=l83 sig_type=std_logic lab=n20}
C {lab_pin.sym} 2840 180 0 0 {name=l84 sig_type=std_logic lab=n19}
C {sg13g2_pr/rhigh.sym} 2840 40 0 0 {name=R21 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 2840 10 0 0 {name=l85 sig_type=std_logic lab=n21}
C {lab_pin.sym} 2840 70 0 0 {name=l86 sig_type=std_logic lab=n20}
C {sg13g2_pr/rhigh.sym} 3060 700 0 0 {name=R22 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 670 0 0 {name=l87 sig_type=std_logic lab=n22}
C {lab_pin.sym} 3060 730 0 0 {name=l88 sig_type=std_logic lab=n21}
C {sg13g2_pr/rhigh.sym} 3060 590 0 0 {name=R23 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 560 0 0 {name=l89 sig_type=std_logic lab=n23}
C {lab_pin.sym} 3060 620 0 0 {name=l90 sig_type=std_logic lab=n22}
C {sg13g2_pr/rhigh.sym} 3060 480 0 0 {name=R24 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 450 0 0 {name=l91 sig_type=std_logic lab=n24}
C {lab_pin.sym} 3060 510 0 0 {name=l92 sig_type=std_logic lab=n23}
C {sg13g2_pr/rhigh.sym} 3060 370 0 0 {name=R25 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 340 0 0 {name=l93 sig_type=std_logic lab=n25}
C {lab_pin.sym} 3060 400 0 0 {name=l94 sig_type=std_logic lab=n24}
C {sg13g2_pr/rhigh.sym} 3060 260 0 0 {name=R26 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 230 0 0 {name=l95 sig_type=std_logic lab=n26}
C {lab_pin.sym} 3060 290 0 0 {name=l96 sig_type=std_logic lab=n25}
C {sg13g2_pr/rhigh.sym} 3060 150 0 0 {name=R27 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 120 0 0 {name=l97 sig_type=std_logic lab=n27}
C {lab_pin.sym} 3060 180 0 0 {name=l98 sig_type=std_logic lab=n26}
C {sg13g2_pr/rhigh.sym} 3060 40 0 0 {name=R28 w=0.5u l=60u b=5 body=vss m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 3060 10 0 0 {name=l99 sig_type=std_logic lab=vout}
C {lab_pin.sym} 3060 70 0 0 {name=l100 sig_type=std_logic lab=n27}
T {Sensor divider, 28 equal units of about 1.07 Mohm
(high at 11/28, low at 4/28).} 2360 790 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=C4 w=22u l=22u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l101 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2400 1030 0 0 {name=l102 sig_type=std_logic lab=high}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=C5 w=22u l=22u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l103 sig_type=std_logic lab=high}
C {lab_pin.sym} 2700 1030 0 0 {name=l104 sig_type=std_logic lab=low}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=C6 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l105 sig_type=std_logic lab=low}
C {lab_pin.sym} 3000 1030 0 0 {name=l106 sig_type=std_logic lab=vss}
T {C4, C5 and C6 make the taps follow a fast rail, together with the string's own
capacitance to the substrate (about 34 fF a unit). C4 is a little large, so the
taps lead a rise of 0.1 V/us or more by a few percent.} 2360 1090 0 0 0.25 0.25 {}
