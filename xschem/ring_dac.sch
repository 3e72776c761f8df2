v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=PREF}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=T0}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=T1}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=T2}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=T3}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=T4}
C {opin.sym} -200 -240 0 0 {name=p9 lab=IDAC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 inverter, minimum size, drives one switch gate} 40 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 40 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=TB0}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=T0}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 inverter, minimum size, drives one switch gate} 340 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=T1}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=TB1}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 340 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=TB1}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 inverter, minimum size, drives one switch gate} 640 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=T2}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=TB2}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 640 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=TB2}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=T2}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 inverter, minimum size, drives one switch gate} 940 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=T3}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=TB3}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 940 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=TB3}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=T3}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 inverter, minimum size, drives one switch gate} 1240 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=T4}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=TB4}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1240 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 120 0 0 {name=l37 lab=TB4}
C {lab_pin.sym} 1180 150 0 0 {name=l38 lab=T4}
C {lab_pin.sym} 1220 180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MUO l=8u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {offset of 40 unit fingers sets code 0 at 0.72 of code 16} 40 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=PREF}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=DO}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=VDD}
T {unit finger 1u/8u at 0.1 uA, the same finger as the PREF diode. L of 8u holds the unit within 2% from 1.08 to 1.32 V.} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=DO}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=IDAC}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VDD}
T {always on, so the offset units see the same drop as the switched ones} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MU0 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {LSB, one unit finger} 340 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=PREF}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=D0}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 1-unit group, 1u so its drop stays small at 0.1 uA a unit} 340 635 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=D0}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=TB0}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=IDAC}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MU1 l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, two unit fingers, so its mismatch scales with area as two units would} 640 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=PREF}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=D1}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 2-unit group, 1u so its drop stays small at 0.1 uA a unit} 640 635 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=TB1}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=IDAC}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MU2 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, four unit fingers} 940 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l66 lab=PREF}
C {lab_pin.sym} 920 430 0 0 {name=l67 lab=D2}
C {lab_pin.sym} 920 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 4-unit group, 1u so its drop stays small at 0.1 uA a unit} 940 635 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=TB2}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=IDAC}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MU3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, eight unit fingers} 1240 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l74 lab=PREF}
C {lab_pin.sym} 1220 430 0 0 {name=l75 lab=D3}
C {lab_pin.sym} 1220 400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 8-unit group, 1u so its drop stays small at 0.1 uA a unit} 1240 635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=D3}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=TB3}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=IDAC}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MU4 l=8u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, sixteen unit fingers} 1540 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=PREF}
C {lab_pin.sym} 1520 430 0 0 {name=l83 lab=D4}
C {lab_pin.sym} 1520 400 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch of the 16-unit group, 1u so its drop stays small at 0.1 uA a unit} 1540 635 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=D4}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=TB4}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=IDAC}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=VDD}
