v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 700 0 0 {name=p1 lab=VSS}
C {ipin.sym} 500 0 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 420 0 0 {name=p3 lab=IB}
C {opin.sym} 2200 -40 0 0 {name=p4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same unit as the bias
output, so 1:1 with IB} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MT l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {8 x IB tail,
about 20 uA at tt} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 160 0 0 {name=MBL l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {8 x IB bleeder holds the gate
pole up at least load} 1380 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNA l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for weak inversion gm} 330 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 1 {name=MNB l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNA} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 0 1 {name=MPB l=0.3u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input, 10 fingers of the MPL unit} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MPX l=0.3u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9 fingers of 10 mirrored into gate,
leaving a light diode} 600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -150 0 0 {name=MPL l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light diode, EA gain
of several up to 20 MHz} 860 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -150 0 0 {name=MPASS l=0.3u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
T {90 units of MPL, near weak
inversion at 100 uA} 1120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 20 0 0 {name=RD[7] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RD[6] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 180 0 0 {name=RD[5] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=RD[4] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 340 0 0 {name=RD[3] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 420 0 0 {name=RD[2] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RD[1] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 580 0 0 {name=RD[0] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3 over 5 units gives VREG = 1.6 VREF, 5 uA} 2130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 100 0 0 {name=CFF model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
T {5.8 pF lifts the divider towards unity above
1 MHz. Larger values slow VREG after a fast
supply ramp, because CFF charges through the
upper divider (0.5 us at 8 pF).} 1620 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MC l=20u w=100u ng=5 m=16 model=sg13_lv_nmos spiceprefix=X}
T {16 x 25 pF output cap} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -20 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wire to pass gate} 955 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 20 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
T {VREG wire} 1215 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 280 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {wire} 1915 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 1280 160 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 300 0 0 1 {name=l3 lab=feedback}
C {lab_pin.sym} 1700 220 0 0 {name=l4 lab=feedback}
N -200 -300 1100 -300 {lab=VDD}
N -200 700 2000 700 {lab=VSS}
N -200 420 20 420 {}
N 20 420 20 440 {}
N 20 440 20 470 {}
N -40 440 20 440 {}
N -40 440 -40 500 {}
N -40 500 -20 500 {}
N 20 500 20 530 {}
N 20 530 20 700 {}
N 220 30 220 70 {}
N 220 70 400 70 {}
N 400 70 580 70 {}
N 580 70 580 30 {}
N 400 120 400 70 {}
N 320 150 360 150 {}
N 400 150 400 180 {}
N 400 180 400 700 {}
N 220 0 210 0 {}
N 210 0 210 700 {}
N 580 0 590 0 {}
N 590 0 590 700 {}
N 260 0 300 0 {}
N 500 0 540 0 {}
N 220 -150 220 -180 {}
N 220 -180 220 -300 {}
N 580 -150 580 -180 {}
N 580 -180 580 -300 {}
N 260 -150 300 -150 {}
N 300 -150 540 -150 {}
N 220 -120 220 -80 {}
N 220 -80 220 -30 {}
N 220 -80 300 -80 {}
N 300 -80 300 -150 {}
N 580 -120 580 -80 {}
N 580 -80 580 -30 {}
N 580 -80 800 -80 {}
N 800 -80 840 -80 {}
N 840 -80 940 -80 {}
N 940 -80 1060 -80 {}
N 1060 -80 1060 -150 {}
N 800 -150 800 -80 {}
N 840 -120 840 -80 {}
N 840 -150 840 -180 {}
N 840 -180 840 -300 {}
N 940 -80 940 -50 {}
N 940 10 940 700 {}
N 1100 -150 1100 -180 {}
N 1100 -180 1100 -300 {}
N 1100 -120 1100 -40 {}
N 1100 -40 1200 -40 {}
N 1200 -40 1360 -40 {}
N 1360 -40 1540 -40 {}
N 1540 -40 1760 -40 {}
N 1760 -40 2000 -40 {}
N 2000 -40 2200 -40 {}
N 1200 -40 1200 -10 {}
N 1200 50 1200 700 {}
N 1360 -40 1360 130 {}
N 1280 160 1320 160 {}
N 1360 160 1360 190 {}
N 1360 190 1360 700 {}
N 1540 -40 1540 100 {}
N 1580 70 1580 100 {}
N 1580 100 1580 130 {}
N 1580 130 1580 700 {}
N 1760 -40 1760 70 {}
N 1760 130 1760 220 {}
N 2000 -40 2000 -10 {}
N 2000 50 2000 70 {}
N 2000 130 2000 150 {}
N 2000 210 2000 220 {}
N 2000 220 2000 230 {}
N 2000 290 2000 310 {}
N 2000 370 2000 390 {}
N 2000 450 2000 470 {}
N 2000 530 2000 550 {}
N 2000 610 2000 700 {}
N 2000 220 1900 220 {}
N 1900 220 1760 220 {}
N 1760 220 1700 220 {}
N 1900 220 1900 250 {}
N 1900 310 1900 700 {}
