v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -630 80 -600 {}
N 260 -630 260 -600 {}
N 80 -830 80 -900 {}
N 260 -830 260 -900 {}
N 80 -690 80 -710 {}
N 80 -710 80 -730 {}
N 80 -730 80 -770 {}
N 260 -690 260 -730 {}
N 260 -730 260 -750 {}
N 260 -750 260 -770 {}
N 120 -660 120 -750 {}
N 120 -750 120 -800 {}
N 220 -660 220 -710 {}
N 220 -710 220 -800 {}
N 80 -710 220 -710 {}
N 120 -750 260 -750 {}
N 80 -660 50 -660 {}
N 50 -660 50 -600 {}
N 260 -660 290 -660 {}
N 290 -660 290 -600 {}
N 80 -800 50 -800 {}
N 260 -800 290 -800 {}
N -300 -730 -180 -730 {}
N 20 -730 80 -730 {}
N 260 -730 440 -730 {}
N 550 -730 700 -730 {}
N 80 -330 80 -300 {}
N 260 -330 260 -300 {}
N 80 -530 80 -600 {}
N 260 -530 260 -600 {}
N 80 -390 80 -410 {}
N 80 -410 80 -430 {}
N 80 -430 80 -470 {}
N 260 -390 260 -430 {}
N 260 -430 260 -450 {}
N 260 -450 260 -470 {}
N 120 -360 120 -450 {}
N 120 -450 120 -500 {}
N 220 -360 220 -410 {}
N 220 -410 220 -500 {}
N 80 -410 220 -410 {}
N 120 -450 260 -450 {}
N 80 -360 50 -360 {}
N 50 -360 50 -300 {}
N 260 -360 290 -360 {}
N 290 -360 290 -300 {}
N 80 -500 50 -500 {}
N 260 -500 290 -500 {}
N -300 -430 -180 -430 {}
N 20 -430 80 -430 {}
N 260 -430 440 -430 {}
N 550 -430 700 -430 {}
N 80 -30 80 0 {}
N 260 -30 260 0 {}
N 80 -230 80 -300 {}
N 260 -230 260 -300 {}
N 80 -90 80 -110 {}
N 80 -110 80 -130 {}
N 80 -130 80 -170 {}
N 260 -90 260 -130 {}
N 260 -130 260 -150 {}
N 260 -150 260 -170 {}
N 120 -60 120 -150 {}
N 120 -150 120 -200 {}
N 220 -60 220 -110 {}
N 220 -110 220 -200 {}
N 80 -110 220 -110 {}
N 120 -150 260 -150 {}
N 80 -60 50 -60 {}
N 260 -60 290 -60 {}
N 80 -200 50 -200 {}
N 260 -200 290 -200 {}
N -300 -130 80 -130 {}
N 260 -130 700 -130 {}
N 80 270 80 300 {}
N 260 270 260 300 {}
N 80 70 80 0 {}
N 260 70 260 0 {}
N 80 210 80 190 {}
N 80 190 80 170 {}
N 80 170 80 130 {}
N 260 210 260 170 {}
N 260 170 260 150 {}
N 260 150 260 130 {}
N 120 240 120 150 {}
N 120 150 120 100 {}
N 220 240 220 190 {}
N 220 190 220 100 {}
N 80 190 220 190 {}
N 120 150 260 150 {}
N 80 240 50 240 {}
N 260 240 290 240 {}
N 80 100 50 100 {}
N 260 100 290 100 {}
N -300 170 -180 170 {}
N 20 170 80 170 {}
N 260 170 440 170 {}
N 550 170 700 170 {}
N 80 570 80 600 {}
N 260 570 260 600 {}
N 80 370 80 300 {}
N 260 370 260 300 {}
N 80 510 80 490 {}
N 80 490 80 470 {}
N 80 470 80 430 {}
N 260 510 260 470 {}
N 260 470 260 450 {}
N 260 450 260 430 {}
N 120 540 120 450 {}
N 120 450 120 400 {}
N 220 540 220 490 {}
N 220 490 220 400 {}
N 80 490 220 490 {}
N 120 450 260 450 {}
N 80 540 50 540 {}
N 50 540 50 600 {}
N 260 540 290 540 {}
N 290 540 290 600 {}
N 80 400 50 400 {}
N 260 400 290 400 {}
N -300 470 -180 470 {}
N 20 470 80 470 {}
N 260 470 440 470 {}
N 550 470 700 470 {}
N -300 -730 -300 -430 {}
N 700 -730 700 -430 {}
N -300 -430 -300 -130 {}
N 700 -430 700 -130 {}
N -300 -130 -300 170 {}
N 700 -130 700 170 {}
N -300 170 -300 470 {}
N 700 170 700 470 {}
N -500 -130 -300 -130 {}
N 970 -840 970 -900 {}
N 970 -780 970 -765 {}
N 970 -765 970 -750 {}
N 930 -810 930 -765 {}
N 930 -765 930 -720 {}
N 850 -765 930 -765 {}
N 970 -810 1000 -810 {}
N 970 -720 1000 -720 {}
N 970 -690 970 -660 {}
N 970 -765 1040 -765 {}
N 1040 -765 1080 -765 {}
N 1120 -795 1120 -900 {}
N 1120 -735 1120 -600 {}
N 1120 -765 1150 -765 {}
N 1120 420 1120 300 {}
N 1120 480 1120 600 {}
N 1120 450 1150 450 {}
N 1080 450 1050 450 {}
N 50 -600 80 -600 {}
N 80 -600 260 -600 {}
N 260 -600 290 -600 {}
N 290 -600 800 -600 {}
N 800 -600 1120 -600 {}
N -500 -900 80 -900 {}
N 80 -900 260 -900 {}
N 260 -900 970 -900 {}
N 970 -900 1120 -900 {}
N 50 -300 80 -300 {}
N 80 -300 260 -300 {}
N 260 -300 290 -300 {}
N 290 -300 800 -300 {}
N 80 0 260 0 {}
N 80 300 260 300 {}
N 260 300 1120 300 {}
N -500 600 50 600 {}
N 50 600 80 600 {}
N 80 600 260 600 {}
N 260 600 290 600 {}
N 290 600 1120 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -660 0 1 {name=MNP2A w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -660 0 0 {name=MNP2B w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 1 {name=MPP2A w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -800 0 0 {name=MPP2B w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 -800 0 1 {name=l1 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 290 -800 0 0 {name=l2 sig_type=std_logic lab=pu2}
C {sg13g2_pr/cap_cmim.sym} -150 -730 1 0 {name=CP2U model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 20 -730 0 0 {name=l3 sig_type=std_logic lab=pu2}
C {sg13g2_pr/cap_cmim.sym} 520 -730 3 0 {name=CP2W model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 440 -730 0 0 {name=l4 sig_type=std_logic lab=pw2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -360 0 1 {name=MNP1A w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=MNP1B w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 1 {name=MPP1A w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -500 0 0 {name=MPP1B w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 -500 0 1 {name=l5 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 290 -500 0 0 {name=l6 sig_type=std_logic lab=pu1}
C {sg13g2_pr/cap_cmim.sym} -150 -430 1 0 {name=CP1U model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 20 -430 0 0 {name=l7 sig_type=std_logic lab=pu1}
C {sg13g2_pr/cap_cmim.sym} 520 -430 3 0 {name=CP1W model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 440 -430 0 0 {name=l8 sig_type=std_logic lab=pw1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 1 {name=MNCA w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MNCB w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=MPCA w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPCB w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 -60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 -200 0 1 {name=l11 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 290 -200 0 0 {name=l12 sig_type=std_logic lab=rfp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 1 {name=MNN1A w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MNN1B w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 1 {name=MPN1A w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 0 {name=MPN1B w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 100 0 1 {name=l15 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 290 100 0 0 {name=l16 sig_type=std_logic lab=nu1}
C {sg13g2_pr/cap_cmim.sym} -150 170 1 0 {name=CN1U model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=nu1}
C {sg13g2_pr/cap_cmim.sym} 520 170 3 0 {name=CN1W model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 440 170 0 0 {name=l18 sig_type=std_logic lab=nw1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 1 {name=MNN2A w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 0 {name=MNN2B w=150u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 1 {name=MPN2A w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MPN2B w=1800u l=0.25u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X as=1e-24 ad=1e-24 ps=1889u pd=1889u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 50 400 0 1 {name=l19 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 290 400 0 0 {name=l20 sig_type=std_logic lab=nu2}
C {sg13g2_pr/cap_cmim.sym} -150 470 1 0 {name=CN2U model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=nu2}
C {sg13g2_pr/cap_cmim.sym} 520 470 3 0 {name=CN2W model=cap_cmim w=29.2u l=29.2u m=25 spiceprefix=X}
C {lab_wire.sym} 440 470 0 0 {name=l22 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 700 -730 0 0 {name=l23 sig_type=std_logic lab=rfn}
C {iopin.sym} -500 -900 0 1 {name=p4 lab=vout}
C {iopin.sym} -500 -130 0 1 {name=p1 lab=rfp}
C {iopin.sym} -500 -60 0 1 {name=p2 lab=rfn}
C {iopin.sym} -500 600 0 1 {name=p5 lab=vss}
C {iopin.sym} 850 -765 0 1 {name=p3 lab=range_hi}
C {sg13g2_pr/isolbox.sym} 800 -540 0 0 {name=XISO2 model=isolbox l=12.6u w=51.96u spiceprefix=X}
C {lab_pin.sym} 800 -540 0 0 {name=l24 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 -480 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 800 -240 0 0 {name=XISO1 model=isolbox l=12.6u w=51.96u spiceprefix=X}
C {lab_pin.sym} 800 -240 0 0 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 -180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -810 0 0 {name=MINVP w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -720 0 0 {name=MINVN w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -810 0 0 {name=l28 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1000 -720 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 -660 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -765 0 0 {name=MBYPP w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1040 -765 0 0 {name=l31 sig_type=std_logic lab=range_hi_b}
C {lab_pin.sym} 1150 -765 0 0 {name=l32 sig_type=std_logic lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MBYPN w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 450 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 450 0 1 {name=l34 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 50 -600 0 1 {name=l35 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 50 -300 0 1 {name=l36 sig_type=std_logic lab=cp}
C {lab_pin.sym} 80 0 0 1 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 80 300 0 1 {name=l38 sig_type=std_logic lab=dn1}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=CW1 C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l39 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 -270 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW2 C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l41 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1500 -270 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l43 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1600 -270 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1700 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l47 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1800 -270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=CW6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 0 {name=l49 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1900 -270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CW7 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l51 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 2000 -270 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -140 0 0 {name=CW8 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 -170 0 0 {name=l53 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1400 -110 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -140 0 0 {name=CW9 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 0 {name=l55 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1500 -110 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -140 0 0 {name=CW10 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 -170 0 0 {name=l57 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1600 -110 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -140 0 0 {name=CW11 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 0 {name=l59 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 1700 -110 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -140 0 0 {name=CW12 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 -170 0 0 {name=l61 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 1800 -110 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -140 0 0 {name=CW13 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l63 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 1900 -110 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -140 0 0 {name=CW14 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 0 {name=l65 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 2000 -110 0 0 {name=l66 sig_type=std_logic lab=vss}
T {own p-well on dp1, no back bias} -285 -672 0 0 0.2 0.2 {}
T {L = 0.5 um gives 90x the weak-inversion current of 0.13 um at ss, 0 C} 330 -672 0 0 0.2 0.2 {}
T {10 um fingers, since wider ones lose most of their current} -285 -812 0 0 0.2 0.2 {}
T {n-well on its gate for forward body bias while on} 330 -812 0 0 0.2 0.2 {}
T {31.9 pF, so the IP stays within MIM.gR} -285 -718 0 0 0.2 0.2 {}
T {as CP2U} 400 -718 0 0 0.2 0.2 {}
T {LCPp level 2} -620 -790 0 0 0.3 0.3 {}
T {own p-well on cp, no back bias} -285 -372 0 0 0.2 0.2 {}
T {L = 0.5 um gives 90x the weak-inversion current of 0.13 um at ss, 0 C} 330 -372 0 0 0.2 0.2 {}
T {10 um fingers, since wider ones lose most of their current} -285 -512 0 0 0.2 0.2 {}
T {1800 um sets the start near 320 mV at ss_cold} 330 -512 0 0 0.2 0.2 {}
T {25 units of 29.2 um, bottom plate on rfp} -285 -418 0 0 0.2 0.2 {}
T {as CP1U, bottom plate on rfn} 400 -418 0 0 0.2 0.2 {}
T {LCPp level 1} -620 -490 0 0 0.3 0.3 {}
T {150/0.5 um as in every level} -285 -72 0 0 0.2 0.2 {}
T {body on vss, as cn stays under 0.5 V} 330 -72 0 0 0.2 0.2 {}
T {10 um fingers, since wider ones lose most of their current} -285 -212 0 0 0.2 0.2 {}
T {n-well on its gate for forward body bias while on} 330 -212 0 0 0.2 0.2 {}
T {CCR} -620 -190 0 0 0.3 0.3 {}
T {150/0.5 um as in the CCR} -285 228 0 0 0.2 0.2 {}
T {body on vss, back bias under 0.5 V} 330 228 0 0 0.2 0.2 {}
T {10 um fingers, since wider ones lose most of their current} -285 88 0 0 0.2 0.2 {}
T {n-well on its gate for forward body bias while on} 330 88 0 0 0.2 0.2 {}
T {31.9 pF, so the IP stays within MIM.gR} -285 182 0 0 0.2 0.2 {}
T {as CN1U} 400 182 0 0 0.2 0.2 {}
T {LCPn level 1} -620 110 0 0 0.3 0.3 {}
T {150/0.5 um as in the CCR} -285 528 0 0 0.2 0.2 {}
T {L = 0.5 um gives 90x the weak-inversion current of 0.13 um at ss, 0 C} 330 528 0 0 0.2 0.2 {}
T {10 um fingers, since wider ones lose most of their current} -285 388 0 0 0.2 0.2 {}
T {1800 um sets the start near 320 mV at ss_cold} 330 388 0 0 0.2 0.2 {}
T {25 units of 29.2 um, bottom plate on rfp} -285 482 0 0 0.2 0.2 {}
T {as CN2U, bottom plate on rfn} 400 482 0 0 0.2 0.2 {}
T {LCPn level 2} -620 410 0 0 0.3 0.3 {}
T {isolated p-well of the level's NMOS pair, 51.96 x 12.6 um as drawn} 830 -580 0 0 0.2 0.2 {}
T {isolated p-well of the level's NMOS pair, 51.96 x 12.6 um as drawn} 830 -280 0 0 0.2 0.2 {}
T {range_hi inverter, static, so small} 880 -880 0 0 0.2 0.2 {}
T {shorts LCPp level 2 in the high range} 1170 -800 0 0 0.2 0.2 {}
T {L = 0.5 um keeps it off at Vgs = 0 in the low range} 1170 -780 0 0 0.2 0.2 {}
T {shorts LCPn level 2 in the high range} 1170 420 0 0 0.2 0.2 {}
T {L = 2 um leaks only pA at Vgs = 0 in the low range} 1170 440 0 0 0.2 0.2 {}
T {Estimated wire loads, removed once the core is drawn} 1360 -400 0 0 0.3 0.3 {}
N -120 -730 -60 -730 {}
N -60 -730 20 -730 {}
N 440 -730 460 -730 {}
N 460 -730 490 -730 {}
N -60 -730 -60 -650 {}
N 460 -730 460 -650 {}
N -100 -680 -100 -620 {}
N 500 -680 500 -620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -650 0 1 {name=MCP2U w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -650 0 0 {name=MCP2W w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -620 0 1 {name=l901 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 -620 0 0 {name=l902 sig_type=std_logic lab=rfn}
T {MOS capacitor beside the MIM, 600/10 um, n-well on rfp} -285 -608 0 0 0.2 0.2 {}
T {as MCP2U, n-well on rfn} 400 -608 0 0 0.2 0.2 {}
N -120 -430 -60 -430 {}
N -60 -430 20 -430 {}
N 440 -430 460 -430 {}
N 460 -430 490 -430 {}
N -60 -430 -60 -350 {}
N 460 -430 460 -350 {}
N -100 -380 -100 -320 {}
N 500 -380 500 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -350 0 1 {name=MCP1U w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -350 0 0 {name=MCP1W w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -320 0 1 {name=l903 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 -320 0 0 {name=l904 sig_type=std_logic lab=rfn}
T {MOS capacitor beside the MIM, n-well on rfp} -285 -308 0 0 0.2 0.2 {}
T {as MCP1U, n-well on rfn} 400 -308 0 0 0.2 0.2 {}
N -120 170 -60 170 {}
N -60 170 20 170 {}
N 440 170 460 170 {}
N 460 170 490 170 {}
N -60 170 -60 250 {}
N 460 170 460 250 {}
N -100 220 -100 280 {}
N 500 220 500 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 250 0 1 {name=MCN1U w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 250 0 0 {name=MCN1W w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 280 0 1 {name=l905 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 280 0 0 {name=l906 sig_type=std_logic lab=rfn}
T {MOS capacitor beside the MIM, n-well on rfp} -285 292 0 0 0.2 0.2 {}
T {as MCN1U, n-well on rfn} 400 292 0 0 0.2 0.2 {}
N -120 470 -60 470 {}
N -60 470 20 470 {}
N 440 470 460 470 {}
N 460 470 490 470 {}
N -60 470 -60 550 {}
N 460 470 460 550 {}
N -100 520 -100 580 {}
N 500 520 500 580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 550 0 1 {name=MCN2U w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 550 0 0 {name=MCN2W w=600u l=10u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 580 0 1 {name=l907 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 580 0 0 {name=l908 sig_type=std_logic lab=rfn}
T {MOS capacitor beside the MIM, n-well on rfp} -285 592 0 0 0.2 0.2 {}
T {as MCN2U, n-well on rfn} 400 592 0 0 0.2 0.2 {}
T {Well junctions, as drawn} 1360 40 0 0 0.3 0.3 {}
T {n-well to substrate (ddnwpsub, the kit's only n-well junction data)} 1360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 1400 160 0 0 {name=DJRFP model=ddnwpsub spiceprefix=X ab=777.06p pb=152.64u mf=40
format="@spiceprefix@name @@d1 @@d0 @model ab=@ab pb=@pb mf=@mf"}
C {lab_pin.sym} 1400 130 0 0 {name=l901 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 190 0 0 {name=l902 sig_type=std_logic lab=vss}
T {40 MOS-capacitor wells on rfp} 1415 200 0 0 0.15 0.15 {}
C {sg13g2_pr/dantenna.sym} 1550 160 0 0 {name=DJRFN model=ddnwpsub spiceprefix=X ab=777.06p pb=152.64u mf=40
format="@spiceprefix@name @@d1 @@d0 @model ab=@ab pb=@pb mf=@mf"}
C {lab_pin.sym} 1550 130 0 0 {name=l903 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1550 190 0 0 {name=l904 sig_type=std_logic lab=vss}
T {40 on rfn} 1565 200 0 0 0.15 0.15 {}
C {sg13g2_pr/dantenna.sym} 1700 160 0 0 {name=DJBYP model=ddnwpsub spiceprefix=X ab=38.77p pb=25.12u mf=1
format="@spiceprefix@name @@d1 @@d0 @model ab=@ab pb=@pb mf=@mf"}
C {lab_pin.sym} 1700 130 0 0 {name=l905 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1700 190 0 0 {name=l906 sig_type=std_logic lab=vss}
T {MBYPP} 1715 200 0 0 0.15 0.15 {}
C {sg13g2_pr/dantenna.sym} 1850 160 0 0 {name=DJINV model=ddnwpsub spiceprefix=X ab=10.29p pb=12.84u mf=1
format="@spiceprefix@name @@d1 @@d0 @model ab=@ab pb=@pb mf=@mf"}
C {lab_pin.sym} 1850 130 0 0 {name=l907 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1850 190 0 0 {name=l908 sig_type=std_logic lab=vss}
T {MINVP} 1865 200 0 0 0.15 0.15 {}
T {Vertical PNP of each gate-tied PMOS well (pnpMPA), one for its drain and one for its source. Its emitter junction} 1360 250 0 0 0.2 0.2 {}
T {replaces the PSP bottom junction of that diffusion, so the PMOS keep only their perimeters. a = 345 um2 a side, two wells of 709.5 um2 and 141.5 um} 1360 272 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1420 360 0 0 {name=QMPCAD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1440 330 0 0 {name=l909 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 360 0 1 {name=l910 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1440 390 0 0 {name=l911 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 1420 520 0 0 {name=QMPCAS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1440 490 0 0 {name=l912 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1400 520 0 1 {name=l913 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1440 550 0 0 {name=l914 sig_type=std_logic lab=vss}
T {MPCA} 1400 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1550 360 0 0 {name=QMPCBD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1570 330 0 0 {name=l915 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1530 360 0 1 {name=l916 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1570 390 0 0 {name=l917 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 1550 520 0 0 {name=QMPCBS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1570 490 0 0 {name=l918 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1530 520 0 1 {name=l919 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1570 550 0 0 {name=l920 sig_type=std_logic lab=vss}
T {MPCB} 1530 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1680 360 0 0 {name=QMPP1AD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1700 330 0 0 {name=l921 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1660 360 0 1 {name=l922 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1700 390 0 0 {name=l923 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 1680 520 0 0 {name=QMPP1AS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1700 490 0 0 {name=l924 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1660 520 0 1 {name=l925 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1700 550 0 0 {name=l926 sig_type=std_logic lab=vss}
T {MPP1A} 1660 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1810 360 0 0 {name=QMPP1BD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1830 330 0 0 {name=l927 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1790 360 0 1 {name=l928 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1830 390 0 0 {name=l929 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 1810 520 0 0 {name=QMPP1BS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1830 490 0 0 {name=l930 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1790 520 0 1 {name=l931 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1830 550 0 0 {name=l932 sig_type=std_logic lab=vss}
T {MPP1B} 1790 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1940 360 0 0 {name=QMPP2AD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1960 330 0 0 {name=l933 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1920 360 0 1 {name=l934 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1960 390 0 0 {name=l935 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 1940 520 0 0 {name=QMPP2AS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 1960 490 0 0 {name=l936 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1920 520 0 1 {name=l937 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1960 550 0 0 {name=l938 sig_type=std_logic lab=vss}
T {MPP2A} 1920 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2070 360 0 0 {name=QMPP2BD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2090 330 0 0 {name=l939 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 2050 360 0 1 {name=l940 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 2090 390 0 0 {name=l941 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 2070 520 0 0 {name=QMPP2BS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2090 490 0 0 {name=l942 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2050 520 0 1 {name=l943 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 2090 550 0 0 {name=l944 sig_type=std_logic lab=vss}
T {MPP2B} 2050 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2200 360 0 0 {name=QMPN1AD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2220 330 0 0 {name=l945 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2180 360 0 1 {name=l946 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 2220 390 0 0 {name=l947 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 2200 520 0 0 {name=QMPN1AS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2220 490 0 0 {name=l948 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2180 520 0 1 {name=l949 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 2220 550 0 0 {name=l950 sig_type=std_logic lab=vss}
T {MPN1A} 2180 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2330 360 0 0 {name=QMPN1BD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2350 330 0 0 {name=l951 sig_type=std_logic lab=nw1}
C {lab_pin.sym} 2310 360 0 1 {name=l952 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2350 390 0 0 {name=l953 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 2330 520 0 0 {name=QMPN1BS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2350 490 0 0 {name=l954 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2310 520 0 1 {name=l955 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2350 550 0 0 {name=l956 sig_type=std_logic lab=vss}
T {MPN1B} 2310 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2460 360 0 0 {name=QMPN2AD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2480 330 0 0 {name=l957 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 2440 360 0 1 {name=l958 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 2480 390 0 0 {name=l959 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 2460 520 0 0 {name=QMPN2AS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2480 490 0 0 {name=l960 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 2440 520 0 1 {name=l961 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 2480 550 0 0 {name=l962 sig_type=std_logic lab=vss}
T {MPN2A} 2440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2590 360 0 0 {name=QMPN2BD model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2610 330 0 0 {name=l963 sig_type=std_logic lab=nw2}
C {lab_pin.sym} 2570 360 0 1 {name=l964 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 2610 390 0 0 {name=l965 sig_type=std_logic lab=vss}
C {sg13g2_pr/pnpMPA.sym} 2590 520 0 0 {name=QMPN2BS model=pnpMPA spiceprefix=X a=345p p=1889u ac=354.77p pc=70.74u
format="@spiceprefix@name @pinlist @model a=@a p=@p ac=@ac pc=@pc"}
C {lab_pin.sym} 2610 490 0 0 {name=l966 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 2570 520 0 1 {name=l967 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 2610 550 0 0 {name=l968 sig_type=std_logic lab=vss}
T {MPN2B} 2570 580 0 0 0.15 0.15 {}
