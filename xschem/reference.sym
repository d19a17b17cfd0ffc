v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vref dir=out}
L 4 80 -30 100 -30 {}
T {vref} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ibias_ota dir=out}
L 4 80 -10 100 -10 {}
T {ibias_ota} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ibias_cmp dir=out}
L 4 80 10 100 10 {}
T {ibias_cmp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ready_b dir=out}
L 4 80 30 100 30 {}
T {ready_b} 75 24 0 1 0.2 0.2 {}
T {reference} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
