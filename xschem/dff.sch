v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=CKB}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=CKI}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=RN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -440 0 0 {name=p8 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l24 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 420 -30 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {master input, open while CK low} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l28 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 200 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 230 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {NMOS half of the gate, passes the low level} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPAM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l32 sig_type=std_logic lab=m2}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 -30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {master forward, reset forces m2 high} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPBM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l36 sig_type=std_logic lab=m2}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 370 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {reset pull-up, same as the data PMOS} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNAM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l40 sig_type=std_logic lab=m2}
C {lab_pin.sym} 580 200 0 0 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 230 0 0 {name=l42 sig_type=std_logic lab=nM}
C {lab_pin.sym} 620 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {stacked, twice the inverter width} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNBM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l44 sig_type=std_logic lab=nM}
C {lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {reset side of the stack, same width} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l48 sig_type=std_logic lab=m3}
C {lab_pin.sym} 780 0 0 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 -30 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {weak keeper} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNMF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l52 sig_type=std_logic lab=m3}
C {lab_pin.sym} 780 200 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {minimum width, the input gate overrides it} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l56 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 0 0 0 {name=l57 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1020 -30 0 0 {name=l58 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1020 0 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {master keeper, closed while CK high} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l60 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 200 0 0 {name=l61 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1020 230 0 0 {name=l62 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1020 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {NMOS half of the gate, passes the low level} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l65 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 -30 0 0 {name=l66 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 0 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {slave input, open while CK high} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l68 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 200 0 0 {name=l69 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1220 230 0 0 {name=l70 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 200 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {NMOS half of the gate, passes the low level} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPQ l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l72 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 0 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 -30 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {Q driver, P/N set for equal rise and fall into the driver buffer} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l76 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 200 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 230 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {Q pull-down, fall matched to the rise} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPAS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l80 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 0 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 -30 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {slave keeper, reset forces s1 high so Q is low} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l84 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 400 0 0 {name=l85 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1620 370 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {reset pull-up, same as the data PMOS} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNAS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l88 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 200 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 230 0 0 {name=l90 sig_type=std_logic lab=nS}
C {lab_pin.sym} 1620 200 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {stacked, twice the inverter width} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNBS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l92 sig_type=std_logic lab=nS}
C {lab_pin.sym} 1580 600 0 0 {name=l93 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1620 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {reset side of the stack, same width} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l96 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 0 0 0 {name=l97 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1820 -30 0 0 {name=l98 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 0 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {slave keeper, closed while CK low} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l100 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 200 0 0 {name=l101 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1820 230 0 0 {name=l102 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 200 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {NMOS half of the gate, passes the low level} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l104 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 0 0 0 {name=l105 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 -30 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {QB, one small load on every Q alike} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l108 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 200 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 230 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {half the PMOS width} 2040 190 0 0 0.2 0.2 {}
