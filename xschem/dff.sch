v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p3 lab=D}
C {ipin.sym} -200 400 0 0 {name=p4 lab=CKB}
C {ipin.sym} -200 440 0 0 {name=p5 lab=CKI}
C {ipin.sym} -200 480 0 0 {name=p6 lab=RN}
C {opin.sym} 1020 -60 0 0 {name=p7 lab=Q}
C {opin.sym} 1280 0 0 0 {name=p8 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 3 0 {name=MPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master input,
open while CK low} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 1 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS half of the gate,
passes the low level} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -150 0 0 {name=MPAM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master forward, reset
forces m2 high} 260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -150 0 0 {name=MPBM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset pull-up, same
as the data PMOS} 480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=MNAM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, twice the
inverter width} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 0 {name=MNBM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset side of the
stack, same width} 330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -150 0 0 {name=MPMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper} 1520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 60 0 0 {name=MNMF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, the
input gate overrides it} 1520 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -60 3 0 {name=MPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master keeper,
closed while CK high} 1820 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 1 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS half of the gate,
passes the low level} 1820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 3 0 {name=MPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave input,
open while CK high} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 1 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS half of the gate,
passes the low level} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPQ l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver, P/N set for equal rise
and fall into the driver buffer} 940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q pull-down, fall
matched to the rise} 940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -150 0 0 {name=MPAS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave keeper, reset forces
s1 high so Q is low} 2120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MPBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset pull-up, same
as the data PMOS} 2340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 60 0 0 {name=MNAS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, twice the
inverter width} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=MNBS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset side of the
stack, same width} 2190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -60 3 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave keeper,
closed while CK low} 2640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 60 1 0 {name=MNT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS half of the gate,
passes the low level} 2640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -150 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {QB, one small load
on every Q alike} 1200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 60 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1200 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -20 0 0 {name=l1 lab=CKI}
C {lab_pin.sym} 0 20 0 1 {name=l2 lab=CKB}
C {lab_pin.sym} 700 -20 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 700 20 0 1 {name=l4 lab=CKI}
C {lab_pin.sym} 1760 -20 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 1760 20 0 1 {name=l6 lab=CKI}
C {lab_pin.sym} 2580 -20 0 0 {name=l7 lab=CKI}
C {lab_pin.sym} 2580 20 0 1 {name=l8 lab=CKB}
C {lab_pin.sym} 160 160 0 0 {name=l9 lab=RN}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=RN}
C {lab_pin.sym} 1420 0 0 0 {name=l11 lab=m2}
C {lab_pin.sym} 1860 0 0 1 {name=l12 lab=m1}
C {lab_pin.sym} 2020 0 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 2020 160 0 0 {name=l14 lab=RN}
C {lab_pin.sym} 2240 -150 0 0 {name=l15 lab=RN}
C {lab_pin.sym} 2680 0 0 1 {name=l16 lab=s1}
C {lab_pin.sym} 200 0 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 540 -60 0 0 {name=l18 lab=m2}
C {lab_pin.sym} 880 0 0 0 {name=l19 lab=s1}
N -200 -300 2510 -300 {lab=VDD}
N -200 300 2510 300 {lab=VSS}
N -200 0 -50 0 {}
N -30 -80 -30 -60 {}
N -30 -60 -50 -60 {}
N -50 -60 -50 0 {}
N -50 0 -50 60 {}
N -50 60 -30 60 {}
N -30 60 -30 80 {}
N 30 -80 30 -60 {}
N 30 -60 50 -60 {}
N 50 -60 50 0 {}
N 50 0 50 60 {}
N 50 60 30 60 {}
N 30 60 30 80 {}
N 0 -40 0 -20 {}
N 0 40 0 20 {}
N 0 -80 0 -85 {}
N 0 -85 -70 -85 {}
N -70 -85 -70 -300 {}
N 0 80 0 85 {}
N 0 85 -70 85 {}
N -70 85 -70 300 {}
N 50 0 200 0 {}
N 200 -150 200 0 {}
N 200 0 200 60 {}
N 240 -150 240 -180 {}
N 240 -180 240 -300 {}
N 460 -150 460 -180 {}
N 460 -180 460 -300 {}
N 240 -120 240 -60 {}
N 240 -60 240 30 {}
N 460 -120 460 -60 {}
N 240 -60 460 -60 {}
N 460 -60 540 -60 {}
N 540 -60 540 0 {}
N 540 0 650 0 {}
N 240 90 240 130 {}
N 240 60 250 60 {}
N 250 60 250 160 {}
N 240 160 250 160 {}
N 250 160 250 300 {}
N 240 190 240 300 {}
N 160 160 200 160 {}
N 380 -150 420 -150 {}
N 670 -80 670 -60 {}
N 670 -60 650 -60 {}
N 650 -60 650 0 {}
N 650 0 650 60 {}
N 650 60 670 60 {}
N 670 60 670 80 {}
N 730 -80 730 -60 {}
N 730 -60 750 -60 {}
N 750 -60 750 0 {}
N 750 0 750 60 {}
N 750 60 730 60 {}
N 730 60 730 80 {}
N 700 -40 700 -20 {}
N 700 40 700 20 {}
N 700 -80 700 -85 {}
N 700 -85 630 -85 {}
N 630 -85 630 -300 {}
N 700 80 700 85 {}
N 700 85 630 85 {}
N 630 85 630 300 {}
N 750 0 880 0 {}
N 880 -150 880 0 {}
N 880 0 880 60 {}
N 920 -150 920 -180 {}
N 920 -180 920 -300 {}
N 920 60 920 90 {}
N 920 90 920 300 {}
N 920 -120 920 0 {}
N 920 0 920 30 {}
N 920 0 1020 0 {}
N 1020 0 1140 0 {}
N 1020 0 1020 -60 {}
N 1140 -150 1140 0 {}
N 1140 0 1140 60 {}
N 1180 -150 1180 -180 {}
N 1180 -180 1180 -300 {}
N 1180 60 1180 90 {}
N 1180 90 1180 300 {}
N 1180 -120 1180 0 {}
N 1180 0 1180 30 {}
N 1180 0 1280 0 {}
N 1420 0 1460 0 {}
N 1460 -150 1460 0 {}
N 1460 0 1460 60 {}
N 1500 -150 1500 -180 {}
N 1500 -180 1500 -300 {}
N 1500 60 1500 90 {}
N 1500 90 1500 300 {}
N 1500 -120 1500 0 {}
N 1500 0 1500 30 {}
N 1500 0 1710 0 {}
N 1730 -80 1730 -60 {}
N 1730 -60 1710 -60 {}
N 1710 -60 1710 0 {}
N 1710 0 1710 60 {}
N 1710 60 1730 60 {}
N 1730 60 1730 80 {}
N 1790 -80 1790 -60 {}
N 1790 -60 1810 -60 {}
N 1810 -60 1810 0 {}
N 1810 0 1810 60 {}
N 1810 60 1790 60 {}
N 1790 60 1790 80 {}
N 1760 -40 1760 -20 {}
N 1760 40 1760 20 {}
N 1760 -80 1760 -85 {}
N 1760 -85 1690 -85 {}
N 1690 -85 1690 -300 {}
N 1760 80 1760 85 {}
N 1760 85 1690 85 {}
N 1690 85 1690 300 {}
N 1810 0 1860 0 {}
N 2020 0 2060 0 {}
N 2060 -150 2060 0 {}
N 2060 0 2060 60 {}
N 2100 -150 2100 -180 {}
N 2100 -180 2100 -300 {}
N 2320 -150 2320 -180 {}
N 2320 -180 2320 -300 {}
N 2100 -120 2100 -60 {}
N 2100 -60 2100 30 {}
N 2320 -120 2320 -60 {}
N 2100 -60 2320 -60 {}
N 2320 -60 2480 -60 {}
N 2480 -60 2480 0 {}
N 2480 0 2530 0 {}
N 2100 90 2100 130 {}
N 2100 60 2110 60 {}
N 2110 60 2110 160 {}
N 2100 160 2110 160 {}
N 2110 160 2110 300 {}
N 2100 190 2100 300 {}
N 2020 160 2060 160 {}
N 2240 -150 2280 -150 {}
N 2550 -80 2550 -60 {}
N 2550 -60 2530 -60 {}
N 2530 -60 2530 0 {}
N 2530 0 2530 60 {}
N 2530 60 2550 60 {}
N 2550 60 2550 80 {}
N 2610 -80 2610 -60 {}
N 2610 -60 2630 -60 {}
N 2630 -60 2630 0 {}
N 2630 0 2630 60 {}
N 2630 60 2610 60 {}
N 2610 60 2610 80 {}
N 2580 -40 2580 -20 {}
N 2580 40 2580 20 {}
N 2580 -80 2580 -85 {}
N 2580 -85 2510 -85 {}
N 2510 -85 2510 -300 {}
N 2580 80 2580 85 {}
N 2580 85 2510 85 {}
N 2510 85 2510 300 {}
N 2630 0 2680 0 {}
C {sg13g2_pr/cap_cpara.sym} -200 680 0 0 {name=CWD model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -200 650 0 0 {name=lcD lab=D}
C {lab_pin.sym} -200 710 0 0 {name=lgD lab=VSS}
T {2 um} -185 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 680 0 0 {name=CWM1 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=lcM1 lab=m1}
C {lab_pin.sym} 0 710 0 0 {name=lgM1 lab=VSS}
T {6 um} 15 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 680 0 0 {name=CWM2 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 200 650 0 0 {name=lcM2 lab=m2}
C {lab_pin.sym} 200 710 0 0 {name=lgM2 lab=VSS}
T {6 um} 215 685 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -120 0 0 {name=lwMK lab=mk}
C {sg13g2_pr/cap_cpara.sym} 400 680 0 0 {name=CWMK model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 400 650 0 0 {name=lcMK lab=mk}
C {lab_pin.sym} 400 710 0 0 {name=lgMK lab=VSS}
T {3 um} 415 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 680 0 0 {name=CWS1 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 600 650 0 0 {name=lcS1 lab=s1}
C {lab_pin.sym} 600 710 0 0 {name=lgS1 lab=VSS}
T {6 um} 615 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 680 0 0 {name=CWQ model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=lcQ lab=Q}
C {lab_pin.sym} 800 710 0 0 {name=lgQ lab=VSS}
T {8 um} 815 685 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -120 0 0 {name=lwSK lab=sk}
C {sg13g2_pr/cap_cpara.sym} 1000 680 0 0 {name=CWSK model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1000 650 0 0 {name=lcSK lab=sk}
C {lab_pin.sym} 1000 710 0 0 {name=lgSK lab=VSS}
T {4 um} 1015 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 680 0 0 {name=CWQB model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1200 650 0 0 {name=lcQB lab=QB}
C {lab_pin.sym} 1200 710 0 0 {name=lgQB lab=VSS}
T {3 um} 1215 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 680 0 0 {name=CWCKB model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1400 650 0 0 {name=lcCKB lab=CKB}
C {lab_pin.sym} 1400 710 0 0 {name=lgCKB lab=VSS}
T {10 um} 1415 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 680 0 0 {name=CWCKI model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 650 0 0 {name=lcCKI lab=CKI}
C {lab_pin.sym} 1600 710 0 0 {name=lgCKI lab=VSS}
T {10 um} 1615 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 680 0 0 {name=CWRN model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1800 650 0 0 {name=lcRN lab=RN}
C {lab_pin.sym} 1800 710 0 0 {name=lgRN lab=VSS}
T {8 um} 1815 685 0 0 0.2 0.2 {}
