v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} 660 -200 0 0 {name=p2 lab=VREG}
C {iopin.sym} -200 240 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p4 lab=Q1}
C {ipin.sym} 1000 0 0 0 {name=p5 lab=Q2}
C {ipin.sym} 2000 0 0 0 {name=p6 lab=Q3}
C {ipin.sym} 3000 0 0 0 {name=p7 lab=Q4}
C {ipin.sym} 4000 0 0 0 {name=p8 lab=Q5}
C {opin.sym} 860 0 0 0 {name=p9 lab=P1}
C {opin.sym} 1860 0 0 0 {name=p10 lab=P2}
C {opin.sym} 2860 0 0 0 {name=p11 lab=P3}
C {opin.sym} 3860 0 0 0 {name=p12 lab=P4}
C {opin.sym} 4860 0 0 0 {name=p13 lab=P5}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first buffer, same small
load on every Q} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.4 for equal edges on VDD} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer, fanout 8
into the 26-unit driver} 420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=MNB1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.5 for equal edges on VDD} 420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MPD1 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_on 0.1% of 104 kOhm at
ss_cold, Vsg is only VREG} 680 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MND1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R_on matches the PMOS
within 20% over corners} 680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first buffer, same small
load on every Q} 1160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.4 for equal edges on VDD} 1160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -60 0 0 {name=MPB2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer, fanout 8
into the 15-unit driver} 1420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=MNB2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.5 for equal edges on VDD} 1420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -60 0 0 {name=MPD2 l=0.13u w=66u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_on 0.1% of 60 kOhm at
ss_cold, Vsg is only VREG} 1680 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 60 0 0 {name=MND2 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R_on matches the PMOS
within 20% over corners} 1680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -60 0 0 {name=MPA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first buffer, same small
load on every Q} 2160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 60 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.4 for equal edges on VDD} 2160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -60 0 0 {name=MPB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer, fanout 8
into the 13-unit driver} 2420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 60 0 0 {name=MNB3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.5 for equal edges on VDD} 2420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -60 0 0 {name=MPD3 l=0.13u w=76u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_on 0.1% of 52 kOhm at
ss_cold, Vsg is only VREG} 2680 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 60 0 0 {name=MND3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R_on matches the PMOS
within 20% over corners} 2680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -60 0 0 {name=MPA4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first buffer, same small
load on every Q} 3160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 60 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.4 for equal edges on VDD} 3160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -60 0 0 {name=MPB4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer, fanout 8
into the 15-unit driver} 3420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 60 0 0 {name=MNB4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.5 for equal edges on VDD} 3420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -60 0 0 {name=MPD4 l=0.13u w=66u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_on 0.1% of 60 kOhm at
ss_cold, Vsg is only VREG} 3680 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 60 0 0 {name=MND4 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R_on matches the PMOS
within 20% over corners} 3680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -60 0 0 {name=MPA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first buffer, same small
load on every Q} 4160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 60 0 0 {name=MNA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.4 for equal edges on VDD} 4160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -60 0 0 {name=MPB5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer, fanout 8
into the 26-unit driver} 4420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 60 0 0 {name=MNB5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P/N 2.5 for equal edges on VDD} 4420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -60 0 0 {name=MPD5 l=0.13u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_on 0.1% of 104 kOhm at
ss_cold, Vsg is only VREG} 4680 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 60 0 0 {name=MND5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R_on matches the PMOS
within 20% over corners} 4680 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -200 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} 2660 -200 0 0 {name=l2 lab=VREG}
C {lab_pin.sym} 3660 -200 0 0 {name=l3 lab=VREG}
C {lab_pin.sym} 4660 -200 0 0 {name=l4 lab=VREG}
N -200 -260 4400 -260 {lab=VDD}
N -200 240 4660 240 {lab=VSS}
N 0 0 100 0 {}
N 100 -60 100 0 {}
N 100 0 100 60 {}
N 140 -60 140 -90 {}
N 140 -90 140 -260 {}
N 140 60 140 90 {}
N 140 90 140 240 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 140 0 360 0 {}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 400 -60 400 -90 {}
N 400 -90 400 -260 {}
N 400 60 400 90 {}
N 400 90 400 240 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 400 0 620 0 {}
N 620 -60 620 0 {}
N 620 0 620 60 {}
N 660 -60 660 -90 {}
N 660 -90 660 -200 {}
N 660 60 660 90 {}
N 660 90 660 240 {}
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 660 0 860 0 {}
N 1000 0 1100 0 {}
N 1100 -60 1100 0 {}
N 1100 0 1100 60 {}
N 1140 -60 1140 -90 {}
N 1140 -90 1140 -260 {}
N 1140 60 1140 90 {}
N 1140 90 1140 240 {}
N 1140 -30 1140 0 {}
N 1140 0 1140 30 {}
N 1140 0 1360 0 {}
N 1360 -60 1360 0 {}
N 1360 0 1360 60 {}
N 1400 -60 1400 -90 {}
N 1400 -90 1400 -260 {}
N 1400 60 1400 90 {}
N 1400 90 1400 240 {}
N 1400 -30 1400 0 {}
N 1400 0 1400 30 {}
N 1400 0 1620 0 {}
N 1620 -60 1620 0 {}
N 1620 0 1620 60 {}
N 1660 -60 1660 -90 {}
N 1660 -90 1660 -200 {}
N 1660 60 1660 90 {}
N 1660 90 1660 240 {}
N 1660 -30 1660 0 {}
N 1660 0 1660 30 {}
N 1660 0 1860 0 {}
N 2000 0 2100 0 {}
N 2100 -60 2100 0 {}
N 2100 0 2100 60 {}
N 2140 -60 2140 -90 {}
N 2140 -90 2140 -260 {}
N 2140 60 2140 90 {}
N 2140 90 2140 240 {}
N 2140 -30 2140 0 {}
N 2140 0 2140 30 {}
N 2140 0 2360 0 {}
N 2360 -60 2360 0 {}
N 2360 0 2360 60 {}
N 2400 -60 2400 -90 {}
N 2400 -90 2400 -260 {}
N 2400 60 2400 90 {}
N 2400 90 2400 240 {}
N 2400 -30 2400 0 {}
N 2400 0 2400 30 {}
N 2400 0 2620 0 {}
N 2620 -60 2620 0 {}
N 2620 0 2620 60 {}
N 2660 -60 2660 -90 {}
N 2660 -90 2660 -200 {}
N 2660 60 2660 90 {}
N 2660 90 2660 240 {}
N 2660 -30 2660 0 {}
N 2660 0 2660 30 {}
N 2660 0 2860 0 {}
N 3000 0 3100 0 {}
N 3100 -60 3100 0 {}
N 3100 0 3100 60 {}
N 3140 -60 3140 -90 {}
N 3140 -90 3140 -260 {}
N 3140 60 3140 90 {}
N 3140 90 3140 240 {}
N 3140 -30 3140 0 {}
N 3140 0 3140 30 {}
N 3140 0 3360 0 {}
N 3360 -60 3360 0 {}
N 3360 0 3360 60 {}
N 3400 -60 3400 -90 {}
N 3400 -90 3400 -260 {}
N 3400 60 3400 90 {}
N 3400 90 3400 240 {}
N 3400 -30 3400 0 {}
N 3400 0 3400 30 {}
N 3400 0 3620 0 {}
N 3620 -60 3620 0 {}
N 3620 0 3620 60 {}
N 3660 -60 3660 -90 {}
N 3660 -90 3660 -200 {}
N 3660 60 3660 90 {}
N 3660 90 3660 240 {}
N 3660 -30 3660 0 {}
N 3660 0 3660 30 {}
N 3660 0 3860 0 {}
N 4000 0 4100 0 {}
N 4100 -60 4100 0 {}
N 4100 0 4100 60 {}
N 4140 -60 4140 -90 {}
N 4140 -90 4140 -260 {}
N 4140 60 4140 90 {}
N 4140 90 4140 240 {}
N 4140 -30 4140 0 {}
N 4140 0 4140 30 {}
N 4140 0 4360 0 {}
N 4360 -60 4360 0 {}
N 4360 0 4360 60 {}
N 4400 -60 4400 -90 {}
N 4400 -90 4400 -260 {}
N 4400 60 4400 90 {}
N 4400 90 4400 240 {}
N 4400 -30 4400 0 {}
N 4400 0 4400 30 {}
N 4400 0 4620 0 {}
N 4620 -60 4620 0 {}
N 4620 0 4620 60 {}
N 4660 -60 4660 -90 {}
N 4660 -90 4660 -200 {}
N 4660 60 4660 90 {}
N 4660 90 4660 240 {}
N 4660 -30 4660 0 {}
N 4660 0 4660 30 {}
N 4660 0 4860 0 {}
