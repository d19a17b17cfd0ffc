v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -900 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -200 150 0 1 {name=p2 lab=vss sim_pinnumber=2}
T {STRING} 0 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -30 0 -50 {}
C {sg13g2_pr/rhigh.sym} 0 -80 0 0 {name=R2 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -110 0 -130 {}
C {sg13g2_pr/rhigh.sym} 0 -160 0 0 {name=R3 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -190 0 -210 {}
C {sg13g2_pr/rhigh.sym} 0 -240 0 0 {name=R4 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -270 0 -290 {}
C {sg13g2_pr/rhigh.sym} 0 -320 0 0 {name=R5 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -350 0 -370 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R6 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -430 0 -450 {}
C {sg13g2_pr/rhigh.sym} 0 -480 0 0 {name=R7 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -510 0 -530 {}
C {sg13g2_pr/rhigh.sym} 0 -560 0 0 {name=R8 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -590 0 -610 {}
C {sg13g2_pr/rhigh.sym} 0 -640 0 0 {name=R9 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -670 0 -690 {}
C {sg13g2_pr/rhigh.sym} 0 -720 0 0 {name=R10 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 0 2 0 {name=R20 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -30 200 -50 {}
C {sg13g2_pr/rhigh.sym} 200 -80 2 0 {name=R19 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -110 200 -130 {}
C {sg13g2_pr/rhigh.sym} 200 -160 2 0 {name=R18 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -190 200 -210 {}
C {sg13g2_pr/rhigh.sym} 200 -240 2 0 {name=R17 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -270 200 -290 {}
C {sg13g2_pr/rhigh.sym} 200 -320 2 0 {name=R16 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -350 200 -370 {}
C {sg13g2_pr/rhigh.sym} 200 -400 2 0 {name=R15 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -430 200 -450 {}
C {sg13g2_pr/rhigh.sym} 200 -480 2 0 {name=R14 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -510 200 -530 {}
C {sg13g2_pr/rhigh.sym} 200 -560 2 0 {name=R13 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -590 200 -610 {}
C {sg13g2_pr/rhigh.sym} 200 -640 2 0 {name=R12 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 200 -670 200 -690 {}
C {sg13g2_pr/rhigh.sym} 200 -720 2 0 {name=R11 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R21 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -30 400 -50 {}
C {sg13g2_pr/rhigh.sym} 400 -80 0 0 {name=R22 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -110 400 -130 {}
C {sg13g2_pr/rhigh.sym} 400 -160 0 0 {name=R23 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -190 400 -210 {}
C {sg13g2_pr/rhigh.sym} 400 -240 0 0 {name=R24 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -270 400 -290 {}
C {sg13g2_pr/rhigh.sym} 400 -320 0 0 {name=R25 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -350 400 -370 {}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=R26 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -430 400 -450 {}
C {sg13g2_pr/rhigh.sym} 400 -480 0 0 {name=R27 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -510 400 -530 {}
C {sg13g2_pr/rhigh.sym} 400 -560 0 0 {name=R28 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -590 400 -610 {}
C {sg13g2_pr/rhigh.sym} 400 -640 0 0 {name=R29 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 400 -670 400 -690 {}
C {sg13g2_pr/rhigh.sym} 400 -720 0 0 {name=R30 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 900 0 2 0 {name=R40 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -30 900 -50 {}
C {sg13g2_pr/rhigh.sym} 900 -80 2 0 {name=R39 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -110 900 -130 {}
C {sg13g2_pr/rhigh.sym} 900 -160 2 0 {name=R38 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -190 900 -210 {}
C {sg13g2_pr/rhigh.sym} 900 -240 2 0 {name=R37 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -270 900 -290 {}
C {sg13g2_pr/rhigh.sym} 900 -320 2 0 {name=R36 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -350 900 -370 {}
C {sg13g2_pr/rhigh.sym} 900 -400 2 0 {name=R35 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -430 900 -450 {}
C {sg13g2_pr/rhigh.sym} 900 -480 2 0 {name=R34 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -510 900 -530 {}
C {sg13g2_pr/rhigh.sym} 900 -560 2 0 {name=R33 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -590 900 -610 {}
C {sg13g2_pr/rhigh.sym} 900 -640 2 0 {name=R32 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 900 -670 900 -690 {}
C {sg13g2_pr/rhigh.sym} 900 -720 2 0 {name=R31 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=R41 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -30 1100 -50 {}
C {sg13g2_pr/rhigh.sym} 1100 -80 0 0 {name=R42 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -110 1100 -130 {}
C {sg13g2_pr/rhigh.sym} 1100 -160 0 0 {name=R43 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -190 1100 -210 {}
C {sg13g2_pr/rhigh.sym} 1100 -240 0 0 {name=R44 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -270 1100 -290 {}
C {sg13g2_pr/rhigh.sym} 1100 -320 0 0 {name=R45 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -350 1100 -370 {}
C {sg13g2_pr/rhigh.sym} 1100 -400 0 0 {name=R46 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -430 1100 -450 {}
C {sg13g2_pr/rhigh.sym} 1100 -480 0 0 {name=R47 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -510 1100 -530 {}
C {sg13g2_pr/rhigh.sym} 1100 -560 0 0 {name=R48 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -590 1100 -610 {}
C {sg13g2_pr/rhigh.sym} 1100 -640 0 0 {name=R49 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 1100 -670 1100 -690 {}
C {sg13g2_pr/rhigh.sym} 1100 -720 0 0 {name=R50 w=0.5u l=70u body=vss b=0 m=1 model=rhigh spiceprefix=X}
N 0 -750 0 -790 {}
N 0 -790 200 -790 {}
N 200 -790 200 -750 {}
N 200 30 200 70 {}
N 200 70 400 70 {}
N 400 70 400 30 {}
N 400 -750 400 -790 {}
N 400 -790 900 -790 {}
N 900 -790 900 -750 {}
N 900 30 900 70 {}
N 900 70 1100 70 {}
N 1100 70 1100 30 {}
N -200 -900 1100 -900 {}
N 1100 -900 1100 -750 {}
N -200 150 0 150 {}
N 0 30 0 150 {}
T {fifty equal rhigh units of about 200 kohm, 10 Mohm in all,
about 100 nA at 1.0 V; unit segments hold both taps
to their ratio whatever the sheet resistance} -180 230 0 0 0.25 0.25 {}
T {TAPS} 540 -1000 0 0 0.4 0.4 {}
N 400 -520 760 -520 {}
C {devices/opin.sym} 760 -520 0 0 {name=p4 lab=sense sim_pinnumber=4}
T {sense, 27/50} 700 -550 0 0 0.2 0.2 {}
N 400 -360 300 -360 {}
C {devices/opin.sym} 300 -360 0 1 {name=p3 lab=fb sim_pinnumber=3}
T {fb, 25/50} 250 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -620 0 0 {name=C3 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
N 500 -590 500 -520 {}
C {devices/lab_pin.sym} 500 -650 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 580 -420 0 0 {name=C4 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
N 580 -520 580 -450 {}
N 580 -390 580 150 {}
C {sg13g2_pr/cap_cpara.sym} 660 -420 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
N 660 -520 660 -450 {}
N 660 -390 660 150 {}
N 0 150 1200 150 {}
T {C3 against C4 leads the string ratio, so sense runs
ahead of a fast rail and pgood answers near the
rail it is meant for; a slow rail sees 27/50 alone} 720 -370 0 0 0.2 0.2 {}
T {sense wire to the comparator} 690 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -260 0 0 {name=C1 C=5f model=cparasitic spiceprefix=X}
N 300 -360 300 -290 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l2 sig_type=std_logic lab=vss}
T {fb wire to the OTA} 240 -210 0 0 0.2 0.2 {}
