v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 0 -100 {}
N 0 -100 0 -30 {}
N 0 -100 160 -100 {}
N 160 -100 160 0 {}
N 160 0 180 0 {}
N 0 30 0 100 {}
N -200 100 0 100 {}
N 0 100 220 100 {}
N 220 30 220 100 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vout sim_pinnumber=1}
C {iopin.sym} -200 100 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=30u l=30u m=74 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MC2 w=200u l=10u ng=20 m=10 model=sg13_hv_nmos spiceprefix=X}
T {74 units of 30 um, 100 pF in 0.067 mm2} -160 40 0 0 0.2 0.2 {}
T {hv gate capacitance, about 80 pF at 1.0 V in 0.02 mm2 and no MIM;} 240 40 0 0 0.2 0.2 {}
T {halves the carrier ripple in the high range, small while the rail starts} 240 60 0 0 0.2 0.2 {}
