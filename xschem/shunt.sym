v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vout dir=inout sim_pinnumber=1}
L 7 -80 -30 -60 -30 {}
T {vout} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout sim_pinnumber=2}
L 7 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gate dir=in sim_pinnumber=3}
L 7 -80 10 -60 10 {}
T {gate} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=hold dir=in sim_pinnumber=4}
L 7 -80 30 -60 30 {}
T {hold} -55 24 0 0 0.2 0.2 {}
T {@symname} -50 -75 0 0 0.25 0.25 {}
T {@name} -50 55 0 0 0.2 0.2 {}
