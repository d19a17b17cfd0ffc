v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -1000 -470 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -1000 -440 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {ipin.sym} -1000 -410 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {ipin.sym} -1000 -380 0 0 {name=p5 lab=ibias sim_pinnumber=5}
C {opin.sym} -1000 -350 0 0 {name=p6 lab=out sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode for the 20 to 40 nA
sunk at ibias} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M6 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 2 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail at half of ibias, trades slew
for phase margin at the light
point} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M1 w=24u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 2 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 270 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 300 2 0 {name=l12 sig_type=std_logic lab=tail}
T {48 um2 for offset, W/L 12 and body
at tail keep the tail saturated at
ss_cold} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M2 w=24u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 2 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 270 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 300 2 0 {name=l16 sig_type=std_logic lab=tail}
T {matched to M1} 760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M3 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 600 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 630 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 2 0 {name=l20 sig_type=std_logic lab=vss}
T {hv load for gain, lv NMOS gives
under 60 at 15 nA} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M4 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 630 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matched to M3, pulls out to about
10 mV} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {tail wiring} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1300 330 0 0 {name=l28 sig_type=std_logic lab=vss}
T {mirror wiring} 1260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 630 0 0 {name=l30 sig_type=std_logic lab=vss}
T {route to the shunt gate} 1260 645 0 0 0.2 0.2 {}
