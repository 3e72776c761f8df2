v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VREG}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=Q1}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=Q2}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=Q3}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=Q4}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=Q5}
C {opin.sym} -400 -420 0 0 {name=p9 lab=P1}
C {opin.sym} -400 -400 0 0 {name=p10 lab=P2}
C {opin.sym} -400 -380 0 0 {name=p11 lab=P3}
C {opin.sym} -400 -360 0 0 {name=p12 lab=P4}
C {opin.sym} -400 -340 0 0 {name=p13 lab=P5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {first buffer, same small load on every Q} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {P/N 2.4 for equal edges on VDD} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l22 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 0 0 0 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {second buffer, fanout 8 into the 26-unit driver} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l26 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 200 0 0 {name=l27 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {P/N 2.5 for equal edges on VDD} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPD1 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 380 0 0 0 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 -30 0 0 {name=l32 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 420 0 0 0 {name=l33 sig_type=std_logic lab=VREG}
T {R_on 0.1% of 104 kOhm at ss_cold, Vsg is only VREG} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MND1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 380 200 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {R_on matches the PMOS within 20% over corners} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l40 sig_type=std_logic lab=a2}
C {lab_pin.sym} 580 0 0 0 {name=l41 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 620 -30 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {first buffer, same small load on every Q} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l44 sig_type=std_logic lab=a2}
C {lab_pin.sym} 580 200 0 0 {name=l45 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 620 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {P/N 2.4 for equal edges on VDD} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l48 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 0 0 0 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 -30 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {second buffer, fanout 8 into the 15-unit driver} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNB2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l52 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 200 0 0 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {P/N 2.5 for equal edges on VDD} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPD2 l=0.13u w=66u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l56 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 0 0 0 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 -30 0 0 {name=l58 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1020 0 0 0 {name=l59 sig_type=std_logic lab=VREG}
T {R_on 0.1% of 60 kOhm at ss_cold, Vsg is only VREG} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MND2 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l60 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 200 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {R_on matches the PMOS within 20% over corners} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l66 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1180 0 0 0 {name=l67 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1220 -30 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {first buffer, same small load on every Q} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l70 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1180 200 0 0 {name=l71 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1220 230 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {P/N 2.4 for equal edges on VDD} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l74 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1380 0 0 0 {name=l75 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1420 -30 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {second buffer, fanout 8 into the 13-unit driver} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNB3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l78 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1420 230 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {P/N 2.5 for equal edges on VDD} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD3 l=0.13u w=76u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l82 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1580 0 0 0 {name=l83 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1620 -30 0 0 {name=l84 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1620 0 0 0 {name=l85 sig_type=std_logic lab=VREG}
T {R_on 0.1% of 52 kOhm at ss_cold, Vsg is only VREG} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MND3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l86 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1580 200 0 0 {name=l87 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1620 230 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {R_on matches the PMOS within 20% over corners} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l92 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1780 0 0 0 {name=l93 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1820 -30 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {first buffer, same small load on every Q} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l96 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1780 200 0 0 {name=l97 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1820 230 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {P/N 2.4 for equal edges on VDD} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPB4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l100 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1980 0 0 0 {name=l101 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 -30 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {second buffer, fanout 8 into the 15-unit driver} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNB4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l104 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1980 200 0 0 {name=l105 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {P/N 2.5 for equal edges on VDD} 2040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPD4 l=0.13u w=66u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l108 sig_type=std_logic lab=P4}
C {lab_pin.sym} 2180 0 0 0 {name=l109 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2220 -30 0 0 {name=l110 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 2220 0 0 0 {name=l111 sig_type=std_logic lab=VREG}
T {R_on 0.1% of 60 kOhm at ss_cold, Vsg is only VREG} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MND4 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l112 sig_type=std_logic lab=P4}
C {lab_pin.sym} 2180 200 0 0 {name=l113 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2220 230 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {R_on matches the PMOS within 20% over corners} 2240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l118 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2380 0 0 0 {name=l119 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 2420 -30 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {first buffer, same small load on every Q} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l122 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2380 200 0 0 {name=l123 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 2420 230 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {P/N 2.4 for equal edges on VDD} 2440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPB5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l126 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2580 0 0 0 {name=l127 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2620 -30 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {second buffer, fanout 8 into the 26-unit driver} 2640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MNB5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l130 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2580 200 0 0 {name=l131 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2620 230 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {P/N 2.5 for equal edges on VDD} 2640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPD5 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l134 sig_type=std_logic lab=P5}
C {lab_pin.sym} 2780 0 0 0 {name=l135 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2820 -30 0 0 {name=l136 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 2820 0 0 0 {name=l137 sig_type=std_logic lab=VREG}
T {R_on 0.1% of 104 kOhm at ss_cold, Vsg is only VREG} 2840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MND5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l138 sig_type=std_logic lab=P5}
C {lab_pin.sym} 2780 200 0 0 {name=l139 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2820 230 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {R_on matches the PMOS within 20% over corners} 2840 190 0 0 0.2 0.2 {}
