v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 110 0 0 {name=p2 lab=IB}
C {ipin.sym} 1920 20 0 0 {name=p3 lab=INP}
C {ipin.sym} 1680 20 0 1 {name=p4 lab=INN}
C {opin.sym} 3520 -40 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 1 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, the unit
of every NMOS mirror} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 260 0 0 {name=MT l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 10 units, for 20 dB of loop
gain at 1 MHz at ss_cold} 1820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 20 0 1 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, long L,
weak inversion for gm/I} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 20 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, long L,
weak inversion for gm/I} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -100 0 1 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 1700 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -100 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, Miller current
enters at its source} 2090 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -250 0 1 {name=ML1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load diode, wide for a low VSG so the
cascodes keep headroom at 1.08 V} 1620 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -250 0 0 {name=ML2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load mirror} 2020 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -250 0 0 {name=MO l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, 5 load widths for zero systematic
offset with 18 sink and 5 load units} 3180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 200 0 0 {name=MS l=1u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output sink, 18 units, its gate driven
with MO's through CAB (class AB)} 3180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit to the
PMOS bias diode} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 1 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS bias diode} 240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit into the
cascode bias diode} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 20 0 1 {name=MX l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias from the tail node, so it
follows the input common mode; L sets
the input pair VDS} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 120 0 0 {name=CC model=cap_cmim w=19.9u l=19.9u m=1 spiceprefix=X}
T {indirect Miller capacitor, 0.6 pF,
sets GBW with the pair gm; smaller
leaves under 55 deg at ff_hot} 2030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 200 0 0 {name=CD model=cap_cmim w=19.9u l=19.9u m=1 spiceprefix=X}
T {copy of CC on the
diode side, so supply
ripple common to both
cascode sources cancels
in the mirror} 1435 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -220 2 0 {name=CO model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {0.15 pF to VDD, so MO's
gate follows its source} 2220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 20 0 1 {name=CN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF holds the cascode gates to the tail,
so VDD on the cascode drains does not
reach the Miller node} 620 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 -100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire} 2575 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2460 20 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire} 2475 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3420 20 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {wire} 3435 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 160 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
T {wire} 1675 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 20 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {wire} 1015 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 -50 0 0 {name=CAB model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {0.5 pF carries the output drive to the
sink gate too; HD2 at ss_cold -59 to
-77 dBc, more costs supply rejection} 2640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3620 100 0 0 {name=RSG w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 0.5 MOhm sets the sink gate to the mirror bias
with no DC current; with CAB and the gate the corner
is about 0.4 MHz, so the gate settles within 2 us of
start-up} 3640 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 260 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 1800 -60 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 1900 140 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 420 -100 0 0 {name=l4 lab=ncas}
C {lab_pin.sym} 600 80 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 2340 190 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 2960 200 0 0 {name=l7 lab=sg}
C {lab_pin.sym} 3620 40 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 3620 170 0 0 {name=l9 lab=sg}
N -200 -400 3160 -400 {lab=VDD}
N -200 400 3420 400 {lab=VSS}
N -200 110 20 110 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 100 200 100 140 {}
N 100 140 20 140 {}
N 60 200 100 200 {}
N 100 200 180 200 {}
N 20 200 20 230 {}
N 20 230 20 400 {}
N 220 200 220 230 {}
N 220 230 220 400 {}
N 220 -220 220 -160 {}
N 220 -160 220 170 {}
N 220 -160 300 -160 {}
N 300 -160 300 -250 {}
N 260 -250 300 -250 {}
N 300 -250 380 -250 {}
N 220 -250 220 -280 {}
N 220 -280 220 -400 {}
N 420 -250 420 -280 {}
N 420 -280 420 -400 {}
N 420 -220 420 -100 {}
N 420 -100 420 -60 {}
N 420 -60 420 -10 {}
N 460 20 480 20 {}
N 480 20 480 -60 {}
N 480 -60 420 -60 {}
N 420 20 410 20 {}
N 410 20 410 400 {}
N 420 -100 600 -100 {}
N 600 -100 600 -10 {}
N 600 50 600 80 {}
N 600 80 420 80 {}
N 420 50 420 80 {}
N 1600 -250 1600 -280 {}
N 1600 -280 1600 -400 {}
N 2000 -250 2000 -280 {}
N 2000 -280 2000 -400 {}
N 1600 -220 1600 -160 {}
N 1600 -160 1600 -130 {}
N 1600 -160 1680 -160 {}
N 1680 -160 1680 -250 {}
N 1640 -250 1680 -250 {}
N 1680 -250 1960 -250 {}
N 2000 -220 2000 -160 {}
N 2000 -160 2000 -130 {}
N 1640 -100 1800 -100 {}
N 1800 -100 1960 -100 {}
N 1800 -100 1800 -60 {}
N 1600 -70 1600 -40 {}
N 1600 -40 1600 -10 {}
N 2000 -70 2000 -40 {}
N 2000 -40 2000 -10 {}
N 1600 -100 1590 -100 {}
N 1590 -100 1590 20 {}
N 1600 20 1590 20 {}
N 1590 20 1590 400 {}
N 2000 -100 2010 -100 {}
N 2010 -100 2010 20 {}
N 2000 20 2010 20 {}
N 2010 20 2010 400 {}
N 1640 20 1680 20 {}
N 1920 20 1960 20 {}
N 1600 50 1600 100 {}
N 1600 100 1660 100 {}
N 1660 100 1800 100 {}
N 1800 100 1900 100 {}
N 1900 100 2000 100 {}
N 2000 100 2000 50 {}
N 1900 100 1900 140 {}
N 1660 100 1660 130 {}
N 1660 190 1660 400 {}
N 1800 230 1800 100 {}
N 1720 260 1760 260 {}
N 1800 260 1800 290 {}
N 1800 290 1800 400 {}
N 1600 -40 1420 -40 {}
N 1420 -40 1000 -40 {}
N 1420 -40 1420 170 {}
N 1420 230 1420 400 {}
N 1000 -40 1000 -10 {}
N 1000 50 1000 400 {}
N 2000 -40 2340 -40 {}
N 2340 -40 2460 -40 {}
N 2340 -40 2340 90 {}
N 2340 150 2340 190 {}
N 2460 -40 2460 -10 {}
N 2460 50 2460 400 {}
N 2000 -160 2200 -160 {}
N 2200 -160 2560 -160 {}
N 2560 -160 2960 -160 {}
N 2960 -160 3080 -160 {}
N 3080 -160 3080 -250 {}
N 3080 -250 3120 -250 {}
N 2200 -160 2200 -190 {}
N 2200 -250 2200 -400 {}
N 2560 -160 2560 -130 {}
N 2560 -70 2560 400 {}
N 2960 -160 2960 -80 {}
N 2960 -20 2960 200 {}
N 2960 200 3120 200 {}
N 3160 -250 3160 -280 {}
N 3160 -280 3160 -400 {}
N 3160 -220 3160 -40 {}
N 3160 -40 3160 170 {}
N 3160 200 3160 230 {}
N 3160 230 3160 400 {}
N 3160 -40 3420 -40 {}
N 3420 -40 3520 -40 {}
N 3420 -40 3420 -10 {}
N 3420 50 3420 400 {}
N 3620 40 3620 70 {}
N 3620 130 3620 170 {}
