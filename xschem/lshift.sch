v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VREG}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=IN}
C {opin.sym} -200 -320 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter on VREG makes the complement of OSC} 40 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 40 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls XB low while the mirror is off; wide, so the fall matches the mirror's rise} 340 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 280 150 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 320 180 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNA l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror input, long and narrow so the static current stays a few uA} 640 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 0 {name=l13 lab=D}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 620 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
T {mirror output, twice the diode, pulls XB high while IN is low. No latch here: a regenerative pair that flips slowly during the ramp made Newton iterates diverge} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=D}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {mirror diode} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restoring buffer on VDD} 940 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width for a centred trip} 940 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives CLK12 into the counter and the logic} 1240 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, equal rise and fall} 1240 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 120 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 1180 150 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 1220 180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=CW model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1500 130 0 0 {name=l42 lab=VSS}
T {CLK12 wire to the counter} 1560 80 0 0 0.2 0.2 {}
