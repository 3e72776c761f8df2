v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=IB}
C {opin.sym} -200 -220 0 0 {name=p4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=VSS}
T {same unit as the bias output, so 1:1 with IB} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p12 lab=VSS}
T {8 x IB tail, about 20 uA at tt} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MBL l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p13 lab=VREG}
C {lab_pin.sym} 980 0 0 0 {name=p14 lab=IB}
C {lab_pin.sym} 1020 30 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=p16 lab=VSS}
T {8 x IB bleeder holds the gate pole up at least load} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNA l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p17 lab=gate}
C {lab_pin.sym} 1380 0 0 0 {name=p18 lab=VREF}
C {lab_pin.sym} 1420 30 0 1 {name=p19 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=p20 lab=VSS}
T {wide for weak inversion gm} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p21 lab=mirror}
C {lab_pin.sym} 1780 0 0 0 {name=p22 lab=feedback}
C {lab_pin.sym} 1820 30 0 1 {name=p23 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=p24 lab=VSS}
T {matches MNA} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPB l=0.3u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=p26 lab=mirror}
C {lab_pin.sym} 2220 30 0 1 {name=p27 lab=mirror}
C {lab_pin.sym} 2220 0 0 1 {name=p28 lab=VDD}
T {mirror input, 10 fingers of the MPL unit} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPX l=0.3u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=p30 lab=mirror}
C {lab_pin.sym} 220 230 0 1 {name=p31 lab=gate}
C {lab_pin.sym} 220 200 0 1 {name=p32 lab=VDD}
T {9 fingers of 10 mirrored into gate, leaving a light diode} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPL l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p33 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=p34 lab=gate}
C {lab_pin.sym} 620 230 0 1 {name=p35 lab=gate}
C {lab_pin.sym} 620 200 0 1 {name=p36 lab=VDD}
T {light diode, EA gain of several up to 20 MHz} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPASS l=0.3u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p38 lab=gate}
C {lab_pin.sym} 1020 230 0 1 {name=p39 lab=VREG}
C {lab_pin.sym} 1020 200 0 1 {name=p40 lab=VDD}
T {90 units of MPL, near weak inversion at 100 uA} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RD[7:0] w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=p41 lab=VREG,top[1:2],feedback,bottom[1:4]}
C {lab_pin.sym} 1400 230 0 0 {name=p42 lab=top[1:2],feedback,bottom[1:4],VSS}
T {3 over 5 units gives VREG = 1.6 VREF, 5 uA} 1440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CFF model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=p43 lab=VREG}
C {lab_pin.sym} 1800 230 0 0 {name=p44 lab=feedback}
T {5.8 pF lifts the divider towards unity above 1 MHz. Larger values slow VREG after a fast supply ramp, because CFF charges through the upper divider (0.5 us at 8 pF).} 1840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MC l=20u w=100u ng=5 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=p46 lab=VREG}
C {lab_pin.sym} 2220 230 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=p48 lab=VSS}
T {16 x 25 pF output cap} 2240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=p49 lab=gate}
C {lab_pin.sym} 200 430 0 0 {name=p50 lab=VSS}
T {wire to pass gate} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=p51 lab=VREG}
C {lab_pin.sym} 600 430 0 0 {name=p52 lab=VSS}
T {VREG wire} 640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=p53 lab=feedback}
C {lab_pin.sym} 1000 430 0 0 {name=p54 lab=VSS}
T {wire} 1040 445 0 0 0.2 0.2 {}
