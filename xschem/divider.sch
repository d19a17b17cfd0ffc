v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -1000 -470 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {opin.sym} -1000 -440 0 0 {name=p3 lab=fb sim_pinnumber=3}
C {opin.sym} -1000 -410 0 0 {name=p4 lab=sense sim_pinnumber=4}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -110 0 0 {name=R2 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -140 0 0 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 0 -220 0 0 {name=R3 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -250 0 0 {name=l5 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 -190 0 0 {name=l6 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 0 -330 0 0 {name=R4 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -360 0 0 {name=l7 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 -300 0 0 {name=l8 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 0 -440 0 0 {name=R5 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l9 sig_type=std_logic lab=n5}
C {lab_pin.sym} 0 -410 0 0 {name=l10 sig_type=std_logic lab=n4}
C {sg13g2_pr/rhigh.sym} 0 -550 0 0 {name=R6 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -580 0 0 {name=l11 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 -520 0 0 {name=l12 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 0 -660 0 0 {name=R7 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -690 0 0 {name=l13 sig_type=std_logic lab=n7}
C {lab_pin.sym} 0 -630 0 0 {name=l14 sig_type=std_logic lab=n6}
C {sg13g2_pr/rhigh.sym} 0 -770 0 0 {name=R8 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -800 0 0 {name=l15 sig_type=std_logic lab=n8}
C {lab_pin.sym} 0 -740 0 0 {name=l16 sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 0 -880 0 0 {name=R9 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -910 0 0 {name=l17 sig_type=std_logic lab=n9}
C {lab_pin.sym} 0 -850 0 0 {name=l18 sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 0 -990 0 0 {name=R10 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 -1020 0 0 {name=l19 sig_type=std_logic lab=n10}
C {lab_pin.sym} 0 -960 0 0 {name=l20 sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 220 0 0 0 {name=R11 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 sig_type=std_logic lab=n11}
C {lab_pin.sym} 220 30 0 0 {name=l22 sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 220 -110 0 0 {name=R12 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -140 0 0 {name=l23 sig_type=std_logic lab=n12}
C {lab_pin.sym} 220 -80 0 0 {name=l24 sig_type=std_logic lab=n11}
C {sg13g2_pr/rhigh.sym} 220 -220 0 0 {name=R13 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -250 0 0 {name=l25 sig_type=std_logic lab=n13}
C {lab_pin.sym} 220 -190 0 0 {name=l26 sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 220 -330 0 0 {name=R14 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -360 0 0 {name=l27 sig_type=std_logic lab=n14}
C {lab_pin.sym} 220 -300 0 0 {name=l28 sig_type=std_logic lab=n13}
C {sg13g2_pr/rhigh.sym} 220 -440 0 0 {name=R15 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l29 sig_type=std_logic lab=n15}
C {lab_pin.sym} 220 -410 0 0 {name=l30 sig_type=std_logic lab=n14}
C {sg13g2_pr/rhigh.sym} 220 -550 0 0 {name=R16 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -580 0 0 {name=l31 sig_type=std_logic lab=n16}
C {lab_pin.sym} 220 -520 0 0 {name=l32 sig_type=std_logic lab=n15}
C {sg13g2_pr/rhigh.sym} 220 -660 0 0 {name=R17 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -690 0 0 {name=l33 sig_type=std_logic lab=n17}
C {lab_pin.sym} 220 -630 0 0 {name=l34 sig_type=std_logic lab=n16}
C {sg13g2_pr/rhigh.sym} 220 -770 0 0 {name=R18 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -800 0 0 {name=l35 sig_type=std_logic lab=n18}
C {lab_pin.sym} 220 -740 0 0 {name=l36 sig_type=std_logic lab=n17}
C {sg13g2_pr/rhigh.sym} 220 -880 0 0 {name=R19 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -910 0 0 {name=l37 sig_type=std_logic lab=n19}
C {lab_pin.sym} 220 -850 0 0 {name=l38 sig_type=std_logic lab=n18}
C {sg13g2_pr/rhigh.sym} 220 -990 0 0 {name=R20 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 220 -1020 0 0 {name=l39 sig_type=std_logic lab=n20}
C {lab_pin.sym} 220 -960 0 0 {name=l40 sig_type=std_logic lab=n19}
C {sg13g2_pr/rhigh.sym} 440 0 0 0 {name=R21 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l41 sig_type=std_logic lab=n21}
C {lab_pin.sym} 440 30 0 0 {name=l42 sig_type=std_logic lab=n20}
C {sg13g2_pr/rhigh.sym} 440 -110 0 0 {name=R22 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -140 0 0 {name=l43 sig_type=std_logic lab=n22}
C {lab_pin.sym} 440 -80 0 0 {name=l44 sig_type=std_logic lab=n21}
C {sg13g2_pr/rhigh.sym} 440 -220 0 0 {name=R23 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -250 0 0 {name=l45 sig_type=std_logic lab=n23}
C {lab_pin.sym} 440 -190 0 0 {name=l46 sig_type=std_logic lab=n22}
C {sg13g2_pr/rhigh.sym} 440 -330 0 0 {name=R24 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -360 0 0 {name=l47 sig_type=std_logic lab=n24}
C {lab_pin.sym} 440 -300 0 0 {name=l48 sig_type=std_logic lab=n23}
C {sg13g2_pr/rhigh.sym} 440 -440 0 0 {name=R25 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -470 0 0 {name=l49 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 -410 0 0 {name=l50 sig_type=std_logic lab=n24}
C {sg13g2_pr/rhigh.sym} 440 -550 0 0 {name=R26 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -580 0 0 {name=l51 sig_type=std_logic lab=n26}
C {lab_pin.sym} 440 -520 0 0 {name=l52 sig_type=std_logic lab=fb}
C {sg13g2_pr/rhigh.sym} 440 -660 0 0 {name=R27 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -690 0 0 {name=l53 sig_type=std_logic lab=sense}
C {lab_pin.sym} 440 -630 0 0 {name=l54 sig_type=std_logic lab=n26}
C {sg13g2_pr/rhigh.sym} 440 -770 0 0 {name=R28 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -800 0 0 {name=l55 sig_type=std_logic lab=n28}
C {lab_pin.sym} 440 -740 0 0 {name=l56 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 440 -880 0 0 {name=R29 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -910 0 0 {name=l57 sig_type=std_logic lab=n29}
C {lab_pin.sym} 440 -850 0 0 {name=l58 sig_type=std_logic lab=n28}
C {sg13g2_pr/rhigh.sym} 440 -990 0 0 {name=R30 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 440 -1020 0 0 {name=l59 sig_type=std_logic lab=n30}
C {lab_pin.sym} 440 -960 0 0 {name=l60 sig_type=std_logic lab=n29}
C {sg13g2_pr/rhigh.sym} 660 0 0 0 {name=R31 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l61 sig_type=std_logic lab=n31}
C {lab_pin.sym} 660 30 0 0 {name=l62 sig_type=std_logic lab=n30}
C {sg13g2_pr/rhigh.sym} 660 -110 0 0 {name=R32 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -140 0 0 {name=l63 sig_type=std_logic lab=n32}
C {lab_pin.sym} 660 -80 0 0 {name=l64 sig_type=std_logic lab=n31}
C {sg13g2_pr/rhigh.sym} 660 -220 0 0 {name=R33 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -250 0 0 {name=l65 sig_type=std_logic lab=n33}
C {lab_pin.sym} 660 -190 0 0 {name=l66 sig_type=std_logic lab=n32}
C {sg13g2_pr/rhigh.sym} 660 -330 0 0 {name=R34 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -360 0 0 {name=l67 sig_type=std_logic lab=n34}
C {lab_pin.sym} 660 -300 0 0 {name=l68 sig_type=std_logic lab=n33}
C {sg13g2_pr/rhigh.sym} 660 -440 0 0 {name=R35 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -470 0 0 {name=l69 sig_type=std_logic lab=n35}
C {lab_pin.sym} 660 -410 0 0 {name=l70 sig_type=std_logic lab=n34}
C {sg13g2_pr/rhigh.sym} 660 -550 0 0 {name=R36 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -580 0 0 {name=l71 sig_type=std_logic lab=n36}
C {lab_pin.sym} 660 -520 0 0 {name=l72 sig_type=std_logic lab=n35}
C {sg13g2_pr/rhigh.sym} 660 -660 0 0 {name=R37 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -690 0 0 {name=l73 sig_type=std_logic lab=n37}
C {lab_pin.sym} 660 -630 0 0 {name=l74 sig_type=std_logic lab=n36}
C {sg13g2_pr/rhigh.sym} 660 -770 0 0 {name=R38 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -800 0 0 {name=l75 sig_type=std_logic lab=n38}
C {lab_pin.sym} 660 -740 0 0 {name=l76 sig_type=std_logic lab=n37}
C {sg13g2_pr/rhigh.sym} 660 -880 0 0 {name=R39 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -910 0 0 {name=l77 sig_type=std_logic lab=n39}
C {lab_pin.sym} 660 -850 0 0 {name=l78 sig_type=std_logic lab=n38}
C {sg13g2_pr/rhigh.sym} 660 -990 0 0 {name=R40 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 660 -1020 0 0 {name=l79 sig_type=std_logic lab=n40}
C {lab_pin.sym} 660 -960 0 0 {name=l80 sig_type=std_logic lab=n39}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=R41 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l81 sig_type=std_logic lab=n41}
C {lab_pin.sym} 880 30 0 0 {name=l82 sig_type=std_logic lab=n40}
C {sg13g2_pr/rhigh.sym} 880 -110 0 0 {name=R42 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l83 sig_type=std_logic lab=n42}
C {lab_pin.sym} 880 -80 0 0 {name=l84 sig_type=std_logic lab=n41}
C {sg13g2_pr/rhigh.sym} 880 -220 0 0 {name=R43 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l85 sig_type=std_logic lab=n43}
C {lab_pin.sym} 880 -190 0 0 {name=l86 sig_type=std_logic lab=n42}
C {sg13g2_pr/rhigh.sym} 880 -330 0 0 {name=R44 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -360 0 0 {name=l87 sig_type=std_logic lab=n44}
C {lab_pin.sym} 880 -300 0 0 {name=l88 sig_type=std_logic lab=n43}
C {sg13g2_pr/rhigh.sym} 880 -440 0 0 {name=R45 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -470 0 0 {name=l89 sig_type=std_logic lab=n45}
C {lab_pin.sym} 880 -410 0 0 {name=l90 sig_type=std_logic lab=n44}
C {sg13g2_pr/rhigh.sym} 880 -550 0 0 {name=R46 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -580 0 0 {name=l91 sig_type=std_logic lab=n46}
C {lab_pin.sym} 880 -520 0 0 {name=l92 sig_type=std_logic lab=n45}
C {sg13g2_pr/rhigh.sym} 880 -660 0 0 {name=R47 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -690 0 0 {name=l93 sig_type=std_logic lab=n47}
C {lab_pin.sym} 880 -630 0 0 {name=l94 sig_type=std_logic lab=n46}
C {sg13g2_pr/rhigh.sym} 880 -770 0 0 {name=R48 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -800 0 0 {name=l95 sig_type=std_logic lab=n48}
C {lab_pin.sym} 880 -740 0 0 {name=l96 sig_type=std_logic lab=n47}
C {sg13g2_pr/rhigh.sym} 880 -880 0 0 {name=R49 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -910 0 0 {name=l97 sig_type=std_logic lab=n49}
C {lab_pin.sym} 880 -850 0 0 {name=l98 sig_type=std_logic lab=n48}
C {sg13g2_pr/rhigh.sym} 880 -990 0 0 {name=R50 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {lab_pin.sym} 880 -1020 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -960 0 0 {name=l100 sig_type=std_logic lab=n49}
T {Fifty equal rhigh units of about 200 kohm, 10 Mohm in all (about 100 nA at 1.0 V).
fb is tapped at 25/50 and sense at 27/50. Unit segments keep both ratios
independent of sheet resistance and temperature.} -40 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l101 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1200 30 0 0 {name=l102 sig_type=std_logic lab=vss}
T {fb route to the OTA} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l103 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 -270 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sense route to the comparator} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=C3 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=l106 sig_type=std_logic lab=sense}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C4 w=20u l=17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l107 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 -170 0 0 {name=l108 sig_type=std_logic lab=vss}
T {C3 over C4 in the ratio 27 to 23 holds sense at 0.54 of a moving rail.
Without them the string's own capacitance makes sense lag by about 0.3 us.} 1460 -140 0 0 0.2 0.2 {}
