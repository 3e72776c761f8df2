v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=VREG}
C {iopin.sym} -200 240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p4 lab=IN}
C {opin.sym} 1600 0 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter on VREG makes
the complement of IN} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls XB low while the mirror is off;
wide, so the fall matches the mirror's rise} 640 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MNA l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror input, long and narrow
so the static current stays a few uA} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPB l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output, twice the diode, pulls XB high
while IN is low. No latch here: a regenerative
pair that flips slowly during the ramp made
Newton iterates diverge} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 1 {name=MPA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} 300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restoring buffer on VDD} 940 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width for a centred trip} 940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives CLK12 into the counter and the logic} 1240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, equal rise and fall} 1240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 80 0 0 {name=CW model=cparasitic C=20f spiceprefix=X}
T {CLK12 wire to the counter} 1520 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 60 0 0 {name=l1 lab=IN}
N -200 -260 1220 -260 {lab=VDD}
N -200 -200 20 -200 {lab=VREG}
N -200 240 1500 240 {lab=VSS}
N 20 -60 20 -90 {}
N 20 -90 20 -200 {}
N 20 60 20 90 {}
N 20 90 20 240 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -200 0 -20 0 {}
N 20 0 200 0 {}
N 200 0 200 60 {}
N 200 60 240 60 {}
N 280 -60 280 -90 {}
N 280 -90 280 -260 {}
N 280 60 280 90 {}
N 280 90 280 240 {}
N 280 -30 280 0 {}
N 280 0 280 30 {}
N 320 -60 580 -60 {}
N 340 -60 340 0 {}
N 340 0 280 0 {}
N 620 -60 620 -90 {}
N 620 -90 620 -260 {}
N 620 60 620 90 {}
N 620 90 620 240 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 540 60 580 60 {}
N 620 0 880 0 {}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 920 -60 920 -90 {}
N 920 -90 920 -260 {}
N 920 60 920 90 {}
N 920 90 920 240 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 0 1180 0 {}
N 1180 -60 1180 0 {}
N 1180 0 1180 60 {}
N 1220 -60 1220 -90 {}
N 1220 -90 1220 -260 {}
N 1220 60 1220 90 {}
N 1220 90 1220 240 {}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1220 0 1500 0 {}
N 1500 0 1600 0 {}
N 1500 0 1500 50 {}
N 1500 110 1500 240 {}
