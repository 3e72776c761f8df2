v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 330 0 0 {name=p1 lab=VSS}
C {opin.sym} 900 -100 0 0 {name=p2 lab=IB_AMP}
C {opin.sym} 1100 -100 0 0 {name=p3 lab=IB_LDO}
C {opin.sym} 1300 -100 0 0 {name=p4 lab=IB_IREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 1 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for output resistance} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -150 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the PMOS line} 720 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 1 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit NMOS diode} 300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 4 as four fingers of the MN1 unit} 720 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=R1 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {31 kOhm, 2.5 uA
at tt with K = 4} 575 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same unit as core,
2.5 uA at tt} 920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -150 0 0 {name=MPL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same unit as core} 1120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -150 0 0 {name=MPI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same unit as core} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -150 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, tens of nA} 2020 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 150 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls kick low once current flows} 2020 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 1 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, off in operation} 1800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -150 0 0 {name=MC1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS line decap to VDD} 1520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 1 {name=MC2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS line decap to VSS} -80 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load} 1665 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 30 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load} 215 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -150 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 1920 150 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 1780 -60 0 1 {name=l4 lab=pbias}
N -200 -300 2000 -300 {lab=VDD}
N -200 330 560 330 {lab=VSS}
N 560 330 2000 330 {lab=VSS}
N 280 -150 280 -180 {}
N 280 -180 280 -300 {}
N 280 -120 280 0 {}
N 280 0 280 90 {}
N 280 90 280 120 {}
N 280 90 380 90 {}
N 380 90 380 150 {}
N 320 150 380 150 {}
N 380 150 660 150 {}
N 280 150 280 180 {}
N 280 180 280 330 {}
N 320 -150 600 -150 {}
N 600 -150 660 -150 {}
N 700 -150 700 -180 {}
N 700 -180 700 -300 {}
N 700 -120 700 -90 {}
N 700 -90 700 -60 {}
N 700 -60 700 120 {}
N 700 -90 600 -90 {}
N 600 -90 600 -150 {}
N 700 150 710 150 {}
N 710 150 710 330 {}
N 700 180 700 200 {}
N 700 200 560 200 {}
N 560 200 560 270 {}
N 280 0 200 0 {}
N 200 0 100 0 {}
N 100 0 100 60 {}
N 200 60 200 330 {}
N 60 30 60 60 {}
N 60 60 60 90 {}
N 60 90 60 330 {}
N 700 -60 860 -60 {}
N 860 -60 1060 -60 {}
N 1060 -60 1260 -60 {}
N 1260 -60 1460 -60 {}
N 1460 -60 1650 -60 {}
N 1650 -60 1780 -60 {}
N 1780 -60 1780 120 {}
N 860 -60 860 -150 {}
N 1060 -60 1060 -150 {}
N 1260 -60 1260 -150 {}
N 1460 -60 1460 -150 {}
N 1650 -60 1650 -30 {}
N 1650 30 1650 330 {}
N 900 -150 900 -180 {}
N 900 -180 900 -300 {}
N 900 -120 900 -100 {}
N 1100 -150 1100 -180 {}
N 1100 -180 1100 -300 {}
N 1100 -120 1100 -100 {}
N 1300 -150 1300 -180 {}
N 1300 -180 1300 -300 {}
N 1300 -120 1300 -100 {}
N 1500 -120 1500 -150 {}
N 1500 -150 1500 -180 {}
N 1500 -180 1500 -300 {}
N 1780 150 1780 180 {}
N 1780 180 1780 330 {}
N 1820 150 1840 150 {}
N 1840 150 1840 60 {}
N 1840 60 2000 60 {}
N 2000 -120 2000 60 {}
N 2000 60 2000 120 {}
N 2000 -150 2000 -180 {}
N 2000 -180 2000 -300 {}
N 2000 150 2000 180 {}
N 2000 180 2000 330 {}
N 1920 -150 1960 -150 {}
N 1920 150 1960 150 {}
