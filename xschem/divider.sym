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
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 -80 -10 -60 -10 {}
T {vdd} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout sim_pinnumber=2}
L 7 -80 10 -60 10 {}
T {vss} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=fb dir=out sim_pinnumber=3}
L 7 80 -10 60 -10 {}
T {fb} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=sense dir=out sim_pinnumber=4}
L 7 80 10 60 10 {}
T {sense} 55 4 0 1 0.2 0.2 {}
T {@symname} -50 -55 0 0 0.25 0.25 {}
T {@name} -50 35 0 0 0.2 0.2 {}
