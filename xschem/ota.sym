v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 80 60 80 {}
L 4 -60 -60 -60 80 {}
L 4 60 -60 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout sim_pinnumber=2}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in sim_pinnumber=3}
L 7 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in sim_pinnumber=4}
L 7 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in sim_pinnumber=5}
L 7 -80 40 -60 40 {}
T {ibias} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=hold dir=in sim_pinnumber=6}
L 7 -80 60 -60 60 {}
T {hold} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out sim_pinnumber=7}
L 7 80 -40 60 -40 {}
T {out} 55 -46 0 1 0.2 0.2 {}
T {@symname} -50 -85 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.2 0.2 {}
