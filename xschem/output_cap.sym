v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vout dir=inout sim_pinnumber=1}
L 7 -80 -10 -60 -10 {}
T {vout} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout sim_pinnumber=2}
L 7 -80 10 -60 10 {}
T {vss} -55 4 0 0 0.2 0.2 {}
T {@symname} -50 -55 0 0 0.25 0.25 {}
T {@name} -50 35 0 0 0.2 0.2 {}
