v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=IB}
C {opin.sym} -200 -320 0 0 {name=p5 lab=PREF}
T {VREF forced across RREF, the current mirrored out to the PREF diode} -200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBIAS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, long L lifts IB to 0.3 V and more} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MTAIL l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {tail 2 uA, same size as the diode} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=DM}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
T {input pair, weak inversion for headroom at ss_cold} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MIN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=G}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MLD1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=DM}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=DM}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VDD}
T {mirror load} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MLD2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=DM}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=G}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MSET l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=G}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=VR}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
T {sets VREF/RREF, 5 uA} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RREF[3:0] w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l29 lab=VR,RN[3:1]}
C {lab_pin.sym} 900 330 0 0 {name=l30 lab=RN[3:1],VSS}
T {110 kOhm in four segments} 960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RTEST w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=FB}
T {The loop bench injects its test current across RTEST. Its pole with the MIN1 gate is far above the loop bandwidth.} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=G}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=CZ}
T {Miller capacitor around MSET} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RZ w=1e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l35 lab=CZ}
C {lab_pin.sym} 1500 330 0 0 {name=l36 lab=VR}
T {about 1/gm of MSET, moves the zero to the left half plane} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MCOPY l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=G}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=NM}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=VDD}
T {copy of MSET} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MND l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l41 lab=NM}
C {lab_pin.sym} 280 500 0 0 {name=l42 lab=NM}
C {lab_pin.sym} 320 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l44 lab=VSS}
T {long L, PREF follows VDD} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNM l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l45 lab=PREF}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=NM}
C {lab_pin.sym} 620 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPREF l=8u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l50 lab=PREF}
C {lab_pin.sym} 920 530 0 0 {name=l51 lab=PREF}
C {lab_pin.sym} 920 500 0 0 {name=l52 lab=VDD}
T {PREF diode, 50 fingers of the DAC unit so that narrow-width effects cancel} 960 480 0 0 0.2 0.2 {}
