v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 600 0 1 {name=p2 lab=vss}
N -200 -600 6420 -600 {}
N -200 600 7300 600 {}
T {START-UP} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MPA
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=pgate}
N 120 -430 120 -600 {}
T {pulls alive up
once the core runs} -100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MKA
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 400 0 0 {name=l4 sig_type=std_logic lab=vss}
N 120 430 120 600 {}
T {keeper holds alive low
while the core is dead} -120 460 0 0 0.2 0.2 {}
N 120 -370 120 370 {}
C {sg13g2_pr/cap_cmim.sym} 220 200 0 0 {name=CALIVE
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
N 120 0 500 0 {}
N 220 0 220 170 {}
N 220 230 220 600 {}
T {rejects coupling
from the ramp} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 sig_type=std_logic lab=alive}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MS
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 420 -430 420 -600 {}
N 340 0 340 -400 {}
N 340 -400 380 -400 {}
N 420 -370 420 -300 {}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 sig_type=std_logic lab=ngate}
T {start-up device, charges ngate while
alive is low, off once the core runs} 440 -360 0 0 0.2 0.2 {}
T {CORE} 700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M3
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 720 -430 720 -600 {}
N 720 -250 640 -250 {}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l9 sig_type=std_logic lab=pgate}
T {PTAT unit in weak
inversion, 32 um2
to match MPX} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MN3
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 400 0 1 {name=l10 sig_type=std_logic lab=vss}
N 720 430 720 600 {}
T {1:1 with MND} 560 470 0 0 0.2 0.2 {}
N 720 -370 720 370 {}
N 680 -400 660 -400 {}
N 660 -400 660 -330 {}
N 660 -330 720 -330 {}
C {sg13g2_pr/cap_cmim.sym} 800 -420 2 0 {name=CPG
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
N 800 -390 800 -330 {}
N 800 -330 720 -330 {}
N 800 -450 800 -600 {}
T {keeps pgate on vdd
during the ramp} 820 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M4A
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 1020 -180 1020 -210 {}
N 1020 -120 1020 -60 {}
N 980 -150 980 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=M4B
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 1120 -180 1120 -210 {}
N 1120 -120 1120 -60 {}
N 1080 -150 1080 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M4C
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1220 -180 1220 -210 {}
N 1220 -120 1220 -60 {}
N 1180 -150 1180 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M4D
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 1320 -180 1320 -210 {}
N 1320 -120 1320 -60 {}
N 1280 -150 1280 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M4E
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1420 -180 1420 -210 {}
N 1420 -120 1420 -60 {}
N 1380 -150 1380 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M4F
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 1520 -180 1520 -210 {}
N 1520 -120 1520 -60 {}
N 1480 -150 1480 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=M4G
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1620 -180 1620 -210 {}
N 1620 -120 1620 -60 {}
N 1580 -150 1580 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=M4H
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1720 -180 1720 -210 {}
N 1720 -120 1720 -60 {}
N 1680 -150 1680 -90 {}
T {K = 8 units, they set only the core current} 1000 -20 0 0 0.2 0.2 {}
N 1020 -210 1820 -210 {}
N 720 -90 1680 -90 {}
N 1020 -60 1720 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 0 {name=MR1
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=lr1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=lr2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MR2
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=lr3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=lr4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=MR3
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=lr5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=lr6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -520 0 0 {name=MR4
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=lr7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=lr8 sig_type=std_logic lab=vss}
N 1820 -310 1820 -330 {}
N 1820 -390 1820 -410 {}
N 1820 -470 1820 -490 {}
N 1820 -550 1820 -570 {}
N 1820 -570 1900 -570 {}
N 1900 -570 1900 -230 {}
N 1900 -230 1980 -230 {}
N 1980 -230 1980 -250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -280 0 0 {name=MR5
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -280 0 1 {name=lr9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -280 0 0 {name=lr10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -360 0 0 {name=MR6
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -360 0 1 {name=lr11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -360 0 0 {name=lr12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -440 0 0 {name=MR7
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -440 0 1 {name=lr13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -440 0 0 {name=lr14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -520 0 0 {name=MR8
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -520 0 1 {name=lr15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -520 0 0 {name=lr16 sig_type=std_logic lab=vss}
N 1980 -310 1980 -330 {}
N 1980 -390 1980 -410 {}
N 1980 -470 1980 -490 {}
N 1980 -550 1980 -570 {}
N 1980 -570 2060 -570 {}
N 2060 -570 2060 -230 {}
N 2060 -230 2140 -230 {}
N 2140 -230 2140 -250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -280 0 0 {name=MR9
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -280 0 1 {name=lr17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=lr18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -360 0 0 {name=MR10
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=lr19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -360 0 0 {name=lr20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -440 0 0 {name=MR11
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -440 0 1 {name=lr21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -440 0 0 {name=lr22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -520 0 0 {name=MR12
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -520 0 1 {name=lr23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -520 0 0 {name=lr24 sig_type=std_logic lab=vss}
N 2140 -310 2140 -330 {}
N 2140 -390 2140 -410 {}
N 2140 -470 2140 -490 {}
N 2140 -550 2140 -570 {}
N 2140 -570 2220 -570 {}
N 2220 -570 2220 -230 {}
N 2220 -230 2300 -230 {}
N 2300 -230 2300 -250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -280 0 0 {name=MR13
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -280 0 1 {name=lr25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -280 0 0 {name=lr26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -360 0 0 {name=MR14
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -360 0 1 {name=lr27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -360 0 0 {name=lr28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -440 0 0 {name=MR15
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -440 0 1 {name=lr29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=lr30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -520 0 0 {name=MR16
l=4.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -520 0 1 {name=lr31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -520 0 0 {name=lr32 sig_type=std_logic lab=vss}
N 2300 -310 2300 -330 {}
N 2300 -390 2300 -410 {}
N 2300 -470 2300 -490 {}
N 2300 -550 2300 -600 {}
N 1820 -250 1820 -210 {}
T {triode string in place of a resistor, about 60 mV at 10 nA.
16 short units: with four 18 um units the quasi-static channel
charge pulled the diffusions between them to -3 V on a fast rail} 1800 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MND
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1120 430 1120 600 {}
T {hv NMOS has no leakage at zero
gate, so the dead state holds} 1080 470 0 0 0.2 0.2 {}
N 1120 -60 1120 370 {}
N 1080 400 1060 400 {}
N 1060 400 1060 330 {}
N 1060 330 1120 330 {}
N 680 400 660 400 {}
N 660 400 660 300 {}
N 660 300 1120 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MBL
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1320 430 1320 600 {}
N 1320 370 1320 330 {}
N 1320 330 1120 330 {}
C {sg13g2_pr/cap_cmim.sym} 1450 400 0 0 {name=CNG
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
N 1450 370 1450 330 {}
N 1450 330 1320 330 {}
N 1450 430 1450 600 {}
T {MBL: leak sink beats the M4 leakage, so
the core stays dead without start-up
CNG: keeps ngate low during the ramp} 1340 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l30 sig_type=std_logic lab=ngate}
T {BIAS OUTPUTS} 2000 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MOA1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2020 430 2020 600 {}
N 2020 370 2020 260 {}
N 1980 400 1980 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MOC1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2420 430 2420 600 {}
N 2420 370 2420 300 {}
N 2380 400 2380 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MOA2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l33 sig_type=std_logic lab=vss}
N 2120 430 2120 600 {}
N 2120 370 2120 260 {}
N 2080 400 2080 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MOC2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2520 430 2520 600 {}
N 2520 370 2520 300 {}
N 2480 400 2480 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MOA3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2220 430 2220 600 {}
N 2220 370 2220 260 {}
N 2180 400 2180 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MOC3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l36 sig_type=std_logic lab=vss}
N 2620 430 2620 600 {}
N 2620 370 2620 300 {}
N 2580 400 2580 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MOA4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l37 sig_type=std_logic lab=vss}
N 2320 430 2320 600 {}
N 2320 370 2320 260 {}
N 2280 400 2280 330 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=MOC4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l38 sig_type=std_logic lab=vss}
N 2720 430 2720 600 {}
N 2720 370 2720 300 {}
N 2680 400 2680 330 {}
N 1900 330 2680 330 {}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l39 sig_type=std_logic lab=ngate}
N 2020 260 2900 260 {}
N 2420 300 2900 300 {}
C {devices/opin.sym} 2900 260 0 0 {name=p4 lab=ibias_ota}
C {devices/opin.sym} 2900 300 0 0 {name=p5 lab=ibias_cmp}
T {4 units each give about 30 nA at tt
for the OTA and the comparator} 2000 150 0 0 0.2 0.2 {}
T {VREF} 3100 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=MPX
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l41 sig_type=std_logic lab=pgate}
N 3120 -430 3120 -600 {}
T {10 nA into the
threshold pair} 3140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -150 0 0 {name=MH
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l42 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l43 sig_type=std_logic lab=vss}
N 3120 -370 3120 -180 {}
N 3120 -120 3120 600 {}
T {hv side of the threshold
pair, 32 um2 for matching} 2880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=ML1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l44 sig_type=std_logic lab=stack}
N 3320 -230 3320 -280 {}
N 3320 -170 3320 -100 {}
N 3280 -200 3280 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=ML2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l45 sig_type=std_logic lab=stack}
N 3420 -230 3420 -280 {}
N 3420 -170 3420 -100 {}
N 3380 -200 3380 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -200 0 0 {name=ML3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l46 sig_type=std_logic lab=stack}
N 3520 -230 3520 -280 {}
N 3520 -170 3520 -100 {}
N 3480 -200 3480 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=ML4
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l47 sig_type=std_logic lab=stack}
N 3620 -230 3620 -280 {}
N 3620 -170 3620 -100 {}
N 3580 -200 3580 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -200 0 0 {name=ML5
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l48 sig_type=std_logic lab=stack}
N 3720 -230 3720 -280 {}
N 3720 -170 3720 -100 {}
N 3680 -200 3680 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -200 0 0 {name=ML6
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l49 sig_type=std_logic lab=stack}
N 3820 -230 3820 -280 {}
N 3820 -170 3820 -100 {}
N 3780 -200 3780 -130 {}
N 3120 -280 3880 -280 {}
C {devices/lab_pin.sym} 3880 -280 0 1 {name=l50 sig_type=std_logic lab=stack}
N 3280 -130 4320 -130 {}
N 3320 -100 4280 -100 {}
N 4080 -100 4080 -40 {}
C {devices/lab_pin.sym} 4080 -40 0 1 {name=l51 sig_type=std_logic lab=fold}
T {lv side, 6 x 10 um2: the density ratio
sets the PTAT term and vref = 0.5 V} 3300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 100 0 0 {name=MNY1
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 100 0 1 {name=l52 sig_type=std_logic lab=vss}
N 3960 100 3940 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 180 0 0 {name=MNY2
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 180 0 1 {name=l53 sig_type=std_logic lab=vss}
N 3960 180 3940 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 260 0 0 {name=MNY3
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 260 0 1 {name=l54 sig_type=std_logic lab=vss}
N 3960 260 3940 260 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 340 0 0 {name=MNY4
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 340 0 1 {name=l55 sig_type=std_logic lab=vss}
N 3960 340 3940 340 {}
N 4000 130 4000 150 {}
N 4000 210 4000 230 {}
N 4000 290 4000 310 {}
N 4000 370 4000 600 {}
N 3940 60 3940 340 {}
C {devices/lab_pin.sym} 3940 60 0 0 {name=l56 sig_type=std_logic lab=ngate}
N 4000 -100 4000 70 {}
T {4 in series give 2.5 nA
for the lv side} 3700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4150 100 0 0 {name=CFOLD
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
N 4150 70 4150 -100 {}
N 4150 130 4150 600 {}
T {dominant pole
of the vref loop} 4170 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -100 0 0 {name=MPF
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 -100 0 1 {name=l57 sig_type=std_logic lab=vref}
N 4320 -70 4320 600 {}
T {follower
drives vref} 4340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -400 0 0 {name=MPV
l=8u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4280 -400 0 0 {name=l59 sig_type=std_logic lab=pgate}
N 4320 -430 4320 -600 {}
N 4320 -370 4320 -130 {}
T {follower bias at four times
the core unit, so vref follows
a rail moving 0.05 V/us} 4340 -480 0 0 0.2 0.2 {}
N 4320 -250 4480 -250 {}
C {devices/opin.sym} 4480 -250 0 0 {name=p3 lab=vref}
T {READY} 4700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -400 0 0 {name=MPQ
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4680 -400 0 0 {name=l61 sig_type=std_logic lab=pgate}
N 4720 -430 4720 -600 {}
T {replica source} 4740 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -150 0 0 {name=MHQ
l=16u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 -150 0 1 {name=l62 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 4680 -150 0 0 {name=l63 sig_type=std_logic lab=vss}
N 4720 -370 4720 -180 {}
N 4720 -250 4780 -250 {}
C {devices/lab_pin.sym} 4780 -250 0 1 {name=l64 sig_type=std_logic lab=rep_top}
T {needs more headroom
than MH, so ready waits
for the vref stack} 4500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 100 0 0 {name=MNQ1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 100 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 180 0 0 {name=MNQ2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 180 0 1 {name=l66 sig_type=std_logic lab=vss}
N 4720 -120 4720 70 {}
N 4720 130 4720 150 {}
N 4720 210 4720 600 {}
N 4680 100 4660 100 {}
N 4680 180 4660 180 {}
N 4660 60 4660 180 {}
C {devices/lab_pin.sym} 4660 60 0 0 {name=l67 sig_type=std_logic lab=ngate}
T {sinks half the
replica current} 4500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=MKR
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 100 0 0 {name=l69 sig_type=std_logic lab=vss}
N 4920 130 4920 600 {}
N 4920 70 4920 20 {}
T {keeper, not ready
while the core is dead} 4840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5050 100 0 0 {name=CREP
model=cap_cmim
w=6.5u
l=6.5u
m=1
spiceprefix=X}
N 5050 70 5050 20 {}
N 5050 130 5050 600 {}
T {sets the delay from MHQ turning on to
the trip, about 1.5 us in a tt start-up.
The core current is then still about three
times final, so vref stands 20 to 40 mV
high and settles over about 10 us} 5000 400 0 0 0.2 0.2 {}
N 5120 20 5120 -30 {}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l70 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_hv_nmos.sym} 5250 100 0 0 {name=MI1N
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5270 100 0 1 {name=l71 sig_type=std_logic lab=vss}
N 5270 130 5270 600 {}
N 4720 20 5200 20 {}
N 5200 20 5200 100 {}
N 5200 100 5230 100 {}
T {hv input trips 0.47 to 0.63 V
above vss, whatever the rail} 5290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 -400 0 0 {name=MI1P
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5270 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5230 -400 0 0 {name=l73 sig_type=std_logic lab=pgate}
N 5270 -430 5270 -600 {}
N 5270 -370 5270 70 {}
T {about 0.3 of the core current
as pull-up, so MI1N sets the trip} 5060 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -400 0 0 {name=MKI
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5380 -400 0 0 {name=l75 sig_type=std_logic lab=alive}
N 5420 -430 5420 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 -400 0 0 {name=MRA
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5570 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5530 -400 0 0 {name=l77 sig_type=std_logic lab=railok}
N 5570 -430 5570 -600 {}
N 5420 -370 5420 -300 {}
N 5570 -370 5570 -300 {}
N 5270 -300 5570 -300 {}
T {MKI: rdy1 high while the core is dead
MRA: raises rdy1 past MI1N while railok
is low, apart from the release through replica} 5300 -250 0 0 0.2 0.2 {}
N 5270 -50 5760 -50 {}
C {devices/lab_pin.sym} 5270 -50 0 0 {name=l78 sig_type=std_logic lab=rdy1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -150 0 0 {name=MI2P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5820 -150 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 100 0 0 {name=MI2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l80 sig_type=std_logic lab=vss}
N 5820 -180 5820 -600 {}
N 5820 130 5820 600 {}
N 5820 -120 5820 70 {}
N 5780 -150 5760 -150 {}
N 5760 -150 5760 100 {}
N 5760 100 5780 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -150 0 0 {name=MI3P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -150 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 100 0 0 {name=MI3N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 100 0 1 {name=l82 sig_type=std_logic lab=vss}
N 6020 -180 6020 -600 {}
N 6020 130 6020 600 {}
N 6020 -120 6020 70 {}
N 5980 -150 5960 -150 {}
N 5960 -150 5960 100 {}
N 5960 100 5980 100 {}
N 5820 -20 5960 -20 {}
N 6020 -20 6150 -20 {}
C {devices/opin.sym} 6150 -20 0 0 {name=p6 lab=ready_b}
T {RAIL SENSE} 6350 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -400 0 0 {name=MSP
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6420 -400 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6380 -400 0 0 {name=l84 sig_type=std_logic lab=vss}
N 6420 -430 6420 -600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 100 0 0 {name=MSN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6420 100 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6380 100 0 0 {name=l86 sig_type=std_logic lab=ngate}
N 6420 130 6420 600 {}
N 6420 -370 6420 70 {}
N 6420 -150 6480 -150 {}
C {devices/lab_pin.sym} 6480 -150 0 1 {name=l87 sig_type=std_logic lab=railok}
T {gate at vss like MH, but weak enough to need about
0.2 V more than the core, so railok falls near 0.73 V
at tt, 0.62 V at ff_hot and 0.79 V at ss_cold} 6440 -540 0 0 0.2 0.2 {}
T {one core unit as pull-down,
since ngate holds while the rail falls} 6440 150 0 0 0.2 0.2 {}
T {WIRE LOAD} 6700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 6700 400 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 6700 370 0 0 {name=l88 sig_type=std_logic lab=pgate}
N 6700 430 6700 600 {}
C {sg13g2_pr/cap_cpara.sym} 6800 400 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 6800 370 0 0 {name=l89 sig_type=std_logic lab=ngate}
N 6800 430 6800 600 {}
C {sg13g2_pr/cap_cpara.sym} 6900 400 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 6900 370 0 0 {name=l90 sig_type=std_logic lab=stack}
N 6900 430 6900 600 {}
C {sg13g2_pr/cap_cpara.sym} 7000 400 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7000 370 0 0 {name=l91 sig_type=std_logic lab=fold}
N 7000 430 7000 600 {}
C {sg13g2_pr/cap_cpara.sym} 7100 400 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7100 370 0 0 {name=l92 sig_type=std_logic lab=vref}
N 7100 430 7100 600 {}
C {sg13g2_pr/cap_cpara.sym} 7200 400 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7200 370 0 0 {name=l93 sig_type=std_logic lab=replica}
N 7200 430 7200 600 {}
C {sg13g2_pr/cap_cpara.sym} 7300 400 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 7300 370 0 0 {name=l94 sig_type=std_logic lab=ready_b}
N 7300 430 7300 600 {}
