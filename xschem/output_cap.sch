v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=vout sim_pinnumber=1}
C {iopin.sym} -1000 -470 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=30u l=30u m=74 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {74 units of 30 um x 30 um, 100 pF
and 0.067 mm2. Small for start-up,
the load step is carried by C1 in
the shunt} -40 45 0 0 0.2 0.2 {}
