v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -20 0 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 30 20 100 {}
N -200 100 20 100 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vout sim_pinnumber=1}
C {iopin.sym} -200 100 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC1 w=200u l=10u ng=20 m=25 model=sg13_hv_nmos spiceprefix=X}
T {hv gate capacitance, 204 pF at 1.0 V at tt and 197 pF at ss_cold in 0.05 mm2, no MIM} 60 -20 0 0 0.2 0.2 {}
T {hv because the rail can reach 1.4 V, and an lv gate of the same capacitance} 60 0 0 0 0.2 0.2 {}
T {would leak about 2.5 uA at tt and 12 uA at ff_hot through its oxide} 60 20 0 0 0.2 0.2 {}
