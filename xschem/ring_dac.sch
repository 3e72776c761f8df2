v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1840 -150 0 0 {name=p3 lab=PREF}
C {ipin.sym} 0 0 0 0 {name=p4 lab=T0}
C {ipin.sym} 320 0 0 0 {name=p5 lab=T1}
C {ipin.sym} 640 0 0 0 {name=p6 lab=T2}
C {ipin.sym} 960 0 0 0 {name=p7 lab=T3}
C {ipin.sym} 1280 0 0 0 {name=p8 lab=T4}
C {opin.sym} 4000 100 0 0 {name=p9 lab=IDAC}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 inverter, minimum size,
drives one switch gate} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 inverter, minimum size,
drives one switch gate} 480 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 inverter, minimum size,
drives one switch gate} 800 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -60 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 inverter, minimum size,
drives one switch gate} 1120 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1120 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 inverter, minimum size,
drives one switch gate} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MUO l=8u w=44u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
T {offset of 44 unit fingers keeps
the code 0 to 1 step below 2.5% at ff,
where the ring gains more than the current} 2000 -170 0 0 0.2 0.2 {}
T {unit finger 1u/8u at 0.1 uA, the same finger as the PREF diode. L of 8u holds the unit within 2% from 1.08 to 1.32 V.} 1900 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MSO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, so the offset
units see the same drop
as the switched ones} 2000 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -150 0 0 {name=MU0 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {LSB, one unit finger} 2380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 1-unit group,
1u so its drop stays small
at 0.1 uA a unit} 2380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -150 0 0 {name=MU1 l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, two unit fingers, so
its mismatch scales with area
as two units would} 2760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 0 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 2-unit group,
1u so its drop stays small
at 0.1 uA a unit} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -150 0 0 {name=MU2 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, four unit fingers} 3140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 4-unit group,
1u so its drop stays small
at 0.1 uA a unit} 3140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -150 0 0 {name=MU3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, eight unit fingers} 3520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 0 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 8-unit group,
1u so its drop stays small
at 0.1 uA a unit} 3520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -150 0 0 {name=MU4 l=8u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, sixteen unit fingers} 3900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 16-unit group,
1u so its drop stays small
at 0.1 uA a unit} 3900 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 0 0 1 {name=l1 lab=TB0}
C {lab_pin.sym} 540 0 0 1 {name=l2 lab=TB1}
C {lab_pin.sym} 860 0 0 1 {name=l3 lab=TB2}
C {lab_pin.sym} 1180 0 0 1 {name=l4 lab=TB3}
C {lab_pin.sym} 1500 0 0 1 {name=l5 lab=TB4}
C {lab_pin.sym} 1840 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 2220 -150 0 0 {name=l7 lab=PREF}
C {lab_pin.sym} 2220 0 0 0 {name=l8 lab=TB0}
C {lab_pin.sym} 2600 -150 0 0 {name=l9 lab=PREF}
C {lab_pin.sym} 2600 0 0 0 {name=l10 lab=TB1}
C {lab_pin.sym} 2980 -150 0 0 {name=l11 lab=PREF}
C {lab_pin.sym} 2980 0 0 0 {name=l12 lab=TB2}
C {lab_pin.sym} 3360 -150 0 0 {name=l13 lab=PREF}
C {lab_pin.sym} 3360 0 0 0 {name=l14 lab=TB3}
C {lab_pin.sym} 3740 -150 0 0 {name=l15 lab=PREF}
C {lab_pin.sym} 3740 0 0 0 {name=l16 lab=TB4}
N -200 -300 3830 -300 {lab=VDD}
N -200 240 1420 240 {lab=VSS}
N 0 0 100 0 {}
N 100 -60 100 0 {}
N 100 0 100 60 {}
N 140 -60 140 -90 {}
N 140 -90 140 -300 {}
N 140 60 140 90 {}
N 140 90 140 240 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 140 0 220 0 {}
N 320 0 420 0 {}
N 420 -60 420 0 {}
N 420 0 420 60 {}
N 460 -60 460 -90 {}
N 460 -90 460 -300 {}
N 460 60 460 90 {}
N 460 90 460 240 {}
N 460 -30 460 0 {}
N 460 0 460 30 {}
N 460 0 540 0 {}
N 640 0 740 0 {}
N 740 -60 740 0 {}
N 740 0 740 60 {}
N 780 -60 780 -90 {}
N 780 -90 780 -300 {}
N 780 60 780 90 {}
N 780 90 780 240 {}
N 780 -30 780 0 {}
N 780 0 780 30 {}
N 780 0 860 0 {}
N 960 0 1060 0 {}
N 1060 -60 1060 0 {}
N 1060 0 1060 60 {}
N 1100 -60 1100 -90 {}
N 1100 -90 1100 -300 {}
N 1100 60 1100 90 {}
N 1100 90 1100 240 {}
N 1100 -30 1100 0 {}
N 1100 0 1100 30 {}
N 1100 0 1180 0 {}
N 1280 0 1380 0 {}
N 1380 -60 1380 0 {}
N 1380 0 1380 60 {}
N 1420 -60 1420 -90 {}
N 1420 -90 1420 -300 {}
N 1420 60 1420 90 {}
N 1420 90 1420 240 {}
N 1420 -30 1420 0 {}
N 1420 0 1420 30 {}
N 1420 0 1500 0 {}
N 1840 -150 1880 -150 {}
N 1840 0 1880 0 {}
N 1920 -150 1920 -180 {}
N 1920 -180 1920 -300 {}
N 1920 -120 1920 -30 {}
N 1920 0 1930 0 {}
N 1930 0 1930 -300 {}
N 1920 30 1920 100 {}
N 2220 -150 2260 -150 {}
N 2220 0 2260 0 {}
N 2300 -150 2300 -180 {}
N 2300 -180 2300 -300 {}
N 2300 -120 2300 -30 {}
N 2300 0 2310 0 {}
N 2310 0 2310 -300 {}
N 2300 30 2300 100 {}
N 2600 -150 2640 -150 {}
N 2600 0 2640 0 {}
N 2680 -150 2680 -180 {}
N 2680 -180 2680 -300 {}
N 2680 -120 2680 -30 {}
N 2680 0 2690 0 {}
N 2690 0 2690 -300 {}
N 2680 30 2680 100 {}
N 2980 -150 3020 -150 {}
N 2980 0 3020 0 {}
N 3060 -150 3060 -180 {}
N 3060 -180 3060 -300 {}
N 3060 -120 3060 -30 {}
N 3060 0 3070 0 {}
N 3070 0 3070 -300 {}
N 3060 30 3060 100 {}
N 3360 -150 3400 -150 {}
N 3360 0 3400 0 {}
N 3440 -150 3440 -180 {}
N 3440 -180 3440 -300 {}
N 3440 -120 3440 -30 {}
N 3440 0 3450 0 {}
N 3450 0 3450 -300 {}
N 3440 30 3440 100 {}
N 3740 -150 3780 -150 {}
N 3740 0 3780 0 {}
N 3820 -150 3820 -180 {}
N 3820 -180 3820 -300 {}
N 3820 -120 3820 -30 {}
N 3820 0 3830 0 {}
N 3830 0 3830 -300 {}
N 3820 30 3820 100 {}
N 1920 100 2300 100 {}
N 2300 100 2680 100 {}
N 2680 100 3060 100 {}
N 3060 100 3440 100 {}
N 3440 100 3820 100 {}
N 3820 100 4000 100 {}
C {sg13g2_pr/cap_cpara.sym} -200 440 0 0 {name=CWT0 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} -200 410 0 0 {name=lcT0 lab=T0}
C {lab_pin.sym} -200 470 0 0 {name=lgT0 lab=VSS}
T {3 um} -185 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CWT1 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=lcT1 lab=T1}
C {lab_pin.sym} 0 470 0 0 {name=lgT1 lab=VSS}
T {3 um} 15 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 440 0 0 {name=CWT2 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 200 410 0 0 {name=lcT2 lab=T2}
C {lab_pin.sym} 200 470 0 0 {name=lgT2 lab=VSS}
T {3 um} 215 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 440 0 0 {name=CWT3 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 400 410 0 0 {name=lcT3 lab=T3}
C {lab_pin.sym} 400 470 0 0 {name=lgT3 lab=VSS}
T {3 um} 415 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=CWT4 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 600 410 0 0 {name=lcT4 lab=T4}
C {lab_pin.sym} 600 470 0 0 {name=lgT4 lab=VSS}
T {3 um} 615 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 440 0 0 {name=CWTB0 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=lcTB0 lab=TB0}
C {lab_pin.sym} 800 470 0 0 {name=lgTB0 lab=VSS}
T {4 um} 815 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 440 0 0 {name=CWTB1 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=lcTB1 lab=TB1}
C {lab_pin.sym} 1000 470 0 0 {name=lgTB1 lab=VSS}
T {4 um} 1015 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 440 0 0 {name=CWTB2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1200 410 0 0 {name=lcTB2 lab=TB2}
C {lab_pin.sym} 1200 470 0 0 {name=lgTB2 lab=VSS}
T {4 um} 1215 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 440 0 0 {name=CWTB3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=lcTB3 lab=TB3}
C {lab_pin.sym} 1400 470 0 0 {name=lgTB3 lab=VSS}
T {4 um} 1415 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=CWTB4 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1600 410 0 0 {name=lcTB4 lab=TB4}
C {lab_pin.sym} 1600 470 0 0 {name=lgTB4 lab=VSS}
T {4 um} 1615 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=CWPREF model=cparasitic C=6.75f spiceprefix=X}
C {lab_pin.sym} 1800 410 0 0 {name=lcPREF lab=PREF}
C {lab_pin.sym} 1800 470 0 0 {name=lgPREF lab=VSS}
T {45 um} 1815 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 440 0 0 {name=CWIDAC model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} 2000 410 0 0 {name=lcIDAC lab=IDAC}
C {lab_pin.sym} 2000 470 0 0 {name=lgIDAC lab=VSS}
T {25 um} 2015 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -120 0 0 {name=lwUO lab=uo}
C {sg13g2_pr/cap_cpara.sym} 2200 440 0 0 {name=CWUO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 410 0 0 {name=lcUO lab=uo}
C {lab_pin.sym} 2200 470 0 0 {name=lgUO lab=VSS}
T {20 um} 2215 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -120 0 0 {name=lwU0 lab=u0}
C {sg13g2_pr/cap_cpara.sym} 2400 440 0 0 {name=CWU0 model=cparasitic C=0.75f spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=lcU0 lab=u0}
C {lab_pin.sym} 2400 470 0 0 {name=lgU0 lab=VSS}
T {5 um} 2415 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -120 0 0 {name=lwU1 lab=u1}
C {sg13g2_pr/cap_cpara.sym} 2600 440 0 0 {name=CWU1 model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2600 410 0 0 {name=lcU1 lab=u1}
C {lab_pin.sym} 2600 470 0 0 {name=lgU1 lab=VSS}
T {8 um} 2615 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 -120 0 0 {name=lwU2 lab=u2}
C {sg13g2_pr/cap_cpara.sym} 2800 440 0 0 {name=CWU2 model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 2800 410 0 0 {name=lcU2 lab=u2}
C {lab_pin.sym} 2800 470 0 0 {name=lgU2 lab=VSS}
T {12 um} 2815 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 -120 0 0 {name=lwU3 lab=u3}
C {sg13g2_pr/cap_cpara.sym} 3000 440 0 0 {name=CWU3 model=cparasitic C=2.4f spiceprefix=X}
C {lab_pin.sym} 3000 410 0 0 {name=lcU3 lab=u3}
C {lab_pin.sym} 3000 470 0 0 {name=lgU3 lab=VSS}
T {16 um} 3015 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 -120 0 0 {name=lwU4 lab=u4}
C {sg13g2_pr/cap_cpara.sym} 3200 440 0 0 {name=CWU4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 410 0 0 {name=lcU4 lab=u4}
C {lab_pin.sym} 3200 470 0 0 {name=lgU4 lab=VSS}
T {20 um} 3215 445 0 0 0.2 0.2 {}
