v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=IB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -300 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p6 lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=p7 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p9 lab=VSS}
T {bias diode, the unit of every NMOS mirror} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p10 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p11 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p13 lab=VSS}
T {tail, 10 units, for 20 dB of loop gain at 1 MHz at ss_cold} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p14 lab=n1l}
C {lab_pin.sym} 980 0 0 0 {name=p15 lab=INN}
C {lab_pin.sym} 1020 30 0 1 {name=p16 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=p17 lab=VSS}
T {input pair, long L, weak inversion for gm/I} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p18 lab=n1r}
C {lab_pin.sym} 1380 0 0 0 {name=p19 lab=INP}
C {lab_pin.sym} 1420 30 0 1 {name=p20 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=p21 lab=VSS}
T {input pair, long L, weak inversion for gm/I} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p22 lab=d1l}
C {lab_pin.sym} 1780 0 0 0 {name=p23 lab=ncas}
C {lab_pin.sym} 1820 30 0 1 {name=p24 lab=n1l}
C {lab_pin.sym} 1820 0 0 1 {name=p25 lab=VSS}
T {cascode} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p26 lab=o1}
C {lab_pin.sym} 2180 0 0 0 {name=p27 lab=ncas}
C {lab_pin.sym} 2220 30 0 1 {name=p28 lab=n1r}
C {lab_pin.sym} 2220 0 0 1 {name=p29 lab=VSS}
T {cascode, Miller current enters at its source} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=ML1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=p31 lab=d1l}
C {lab_pin.sym} 220 230 0 1 {name=p32 lab=d1l}
C {lab_pin.sym} 220 200 0 1 {name=p33 lab=VDD}
T {load diode, wide for a low VSG so the cascodes keep headroom at 1.08 V} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=ML2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=p35 lab=d1l}
C {lab_pin.sym} 620 230 0 1 {name=p36 lab=o1}
C {lab_pin.sym} 620 200 0 1 {name=p37 lab=VDD}
T {load mirror} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MO l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p39 lab=o1}
C {lab_pin.sym} 1020 230 0 1 {name=p40 lab=OUT}
C {lab_pin.sym} 1020 200 0 1 {name=p41 lab=VDD}
T {output, 5 load widths for zero systematic offset with 18 sink and 5 load units} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MS l=1u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p42 lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=p43 lab=sg}
C {lab_pin.sym} 1420 230 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=p45 lab=VSS}
T {output sink, 18 units, its gate driven with MO's through CAB (class AB)} 1440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p46 lab=pc}
C {lab_pin.sym} 1780 200 0 0 {name=p47 lab=IB}
C {lab_pin.sym} 1820 230 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=p49 lab=VSS}
T {one unit to the PMOS bias diode} 1840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=p50 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=p51 lab=pc}
C {lab_pin.sym} 2220 230 0 1 {name=p52 lab=pc}
C {lab_pin.sym} 2220 200 0 1 {name=p53 lab=VDD}
T {PMOS bias diode} 2240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p54 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=p55 lab=pc}
C {lab_pin.sym} 220 430 0 1 {name=p56 lab=ncas}
C {lab_pin.sym} 220 400 0 1 {name=p57 lab=VDD}
T {one unit into the cascode bias diode} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MX l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p58 lab=ncas}
C {lab_pin.sym} 580 400 0 0 {name=p59 lab=ncas}
C {lab_pin.sym} 620 430 0 1 {name=p60 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=p61 lab=VSS}
T {cascode bias from the tail node, so it follows the input common mode; L sets the input pair VDS} 640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CC model=cap_cmim w=19.9u l=19.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=p62 lab=n1r}
C {lab_pin.sym} 1000 430 0 1 {name=p63 lab=OUT}
T {indirect Miller capacitor, 0.6 pF, sets GBW with the pair gm; smaller leaves under 55 deg at ff_hot} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CD model=cap_cmim w=19.9u l=19.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=p64 lab=n1l}
C {lab_pin.sym} 1400 430 0 1 {name=p65 lab=VSS}
T {copy of CC on the diode side, so supply ripple common to both cascode sources cancels in the mirror} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CO model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=p66 lab=o1}
C {lab_pin.sym} 1800 430 0 1 {name=p67 lab=VDD}
T {0.15 pF to VDD, so MO's gate follows its source} 1840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 1 {name=p68 lab=ncas}
C {lab_pin.sym} 2200 430 0 1 {name=p69 lab=tail}
T {2 pF holds the cascode gates to the tail, so VDD on the cascode drains does not reach the Miller node} 2240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=p70 lab=o1}
C {lab_pin.sym} 200 630 0 1 {name=p71 lab=VSS}
T {wire} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=p72 lab=n1r}
C {lab_pin.sym} 600 630 0 1 {name=p73 lab=VSS}
T {wire} 640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=p74 lab=OUT}
C {lab_pin.sym} 1000 630 0 1 {name=p75 lab=VSS}
T {wire} 1040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=p76 lab=tail}
C {lab_pin.sym} 1400 630 0 1 {name=p77 lab=VSS}
T {wire} 1440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=p78 lab=n1l}
C {lab_pin.sym} 1800 630 0 1 {name=p79 lab=VSS}
T {wire} 1840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CAB model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=p70 lab=o1}
C {lab_pin.sym} 2600 430 0 1 {name=p71 lab=sg}
T {0.5 pF carries the output drive to the sink gate too; HD2 at ss_cold -59 to -77 dBc, more costs supply rejection} 2640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RSG w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=p72 lab=IB}
C {lab_pin.sym} 2600 30 0 0 {name=p73 lab=sg}
T {about 0.5 MOhm sets the sink gate to the mirror bias with no DC current; with CAB and the gate the corner is about 0.4 MHz, so the gate settles within 2 us of start-up} 2620 -10 0 0 0.2 0.2 {}
