v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VSS}
C {opin.sym} -200 -260 0 0 {name=p2 lab=IB_AMP}
C {opin.sym} -200 -240 0 0 {name=p3 lab=IB_LDO}
C {opin.sym} -200 -220 0 0 {name=p4 lab=IB_IREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=pbias}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=nbias}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=VDD}
T {long L for output resistance} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=pbias}
C {lab_pin.sym} 620 30 0 1 {name=p11 lab=pbias}
C {lab_pin.sym} 620 0 0 1 {name=p12 lab=VDD}
T {diode of the PMOS line} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p13 lab=nbias}
C {lab_pin.sym} 980 0 0 0 {name=p14 lab=nbias}
C {lab_pin.sym} 1020 30 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=p16 lab=VSS}
T {unit NMOS diode} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p17 lab=pbias}
C {lab_pin.sym} 1380 0 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 1420 30 0 1 {name=p19 lab=degen}
C {lab_pin.sym} 1420 0 0 1 {name=p20 lab=VSS}
T {K = 4 as four fingers of the MN1 unit} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p21 lab=degen}
C {lab_pin.sym} 1800 30 0 0 {name=p22 lab=VSS}
T {31 kOhm, 2.5 uA at tt with K = 4} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=p24 lab=pbias}
C {lab_pin.sym} 2220 30 0 1 {name=p25 lab=IB_AMP}
C {lab_pin.sym} 2220 0 0 1 {name=p26 lab=VDD}
T {same unit as core, 2.5 uA at tt} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=p28 lab=pbias}
C {lab_pin.sym} 220 230 0 1 {name=p29 lab=IB_LDO}
C {lab_pin.sym} 220 200 0 1 {name=p30 lab=VDD}
T {same unit as core} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=p32 lab=pbias}
C {lab_pin.sym} 620 230 0 1 {name=p33 lab=IB_IREF}
C {lab_pin.sym} 620 200 0 1 {name=p34 lab=VDD}
T {same unit as core} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p36 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=p37 lab=kick}
C {lab_pin.sym} 1020 200 0 1 {name=p38 lab=VDD}
T {weak pull-up, tens of nA} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p39 lab=kick}
C {lab_pin.sym} 1380 200 0 0 {name=p40 lab=nbias}
C {lab_pin.sym} 1420 230 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=p42 lab=VSS}
T {pulls kick low once current flows} 1440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p43 lab=pbias}
C {lab_pin.sym} 1780 200 0 0 {name=p44 lab=kick}
C {lab_pin.sym} 1820 230 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=p46 lab=VSS}
T {kick, off in operation} 1840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MC1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=p48 lab=pbias}
C {lab_pin.sym} 2220 230 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} 2220 200 0 1 {name=p50 lab=VDD}
T {PMOS line decap to VDD} 2240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MC2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=p52 lab=nbias}
C {lab_pin.sym} 220 430 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=p54 lab=VSS}
T {NMOS line decap to VSS} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=p55 lab=pbias}
C {lab_pin.sym} 600 430 0 0 {name=p56 lab=VSS}
T {wire load} 640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=p57 lab=nbias}
C {lab_pin.sym} 1000 430 0 0 {name=p58 lab=VSS}
T {wire load} 1040 445 0 0 0.2 0.2 {}
