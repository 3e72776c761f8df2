v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=VREG}
C {iopin.sym} -900 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 150 0 0 {name=p3 lab=IDAC}
C {ipin.sym} -60 160 0 0 {name=p4 lab=EN}
C {opin.sym} 3700 -40 0 0 {name=p5 lab=OSC}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 260 0 1 {name=MDIODE l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IDAC diode, mirrored 1:1 into
every stage. L of 4u keeps the
copies within a few percent
over corners.} -940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 260 0 0 {name=MPBIAS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies IDAC into the PMOS bias
branch, same 4u/4u as the diode} -560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -250 0 0 {name=MPDIODE l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve diode, twice the NMOS
width for the same current} -560 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPS1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve source, 1:1
copy of the PMOS diode} 100 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, 4u so its drop is
small beside the starve source} 100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -130 0 1 {name=MPEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable pull-up, same
as the data input} -500 -150 0 0 0.2 0.2 {}
T {enable NAND} -250 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND pull-down, 2u, in series
with the enable device} 100 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable pull-down, same
as the data input} 100 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNS1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS starve source, 1:1
copy of the diode} 100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -250 0 0 {name=MPS2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve source, 1:1
copy of the PMOS diode} 750 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -130 0 0 {name=MPI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 4u so its drop is small
beside the starve source} 750 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 60 0 0 {name=MNI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 2u, half the PMOS
for equal drive} 750 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 260 0 0 {name=MNS2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS starve source, 1:1
copy of the diode} 750 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPS3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve source, 1:1
copy of the PMOS diode} 1400 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -130 0 0 {name=MPI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 4u so its drop is small
beside the starve source} 1400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MNI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 2u, half the PMOS
for equal drive} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MNS3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS starve source, 1:1
copy of the diode} 1400 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -250 0 0 {name=MPS4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve source, 1:1
copy of the PMOS diode} 2050 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -130 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 4u so its drop is small
beside the starve source} 2050 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 60 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 2u, half the PMOS
for equal drive} 2050 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 260 0 0 {name=MNS4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS starve source, 1:1
copy of the diode} 2050 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MPS5 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starve source, 1:1
copy of the PMOS diode} 2700 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -130 0 0 {name=MPI5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 4u so its drop is small
beside the starve source} 2700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=MNI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 2u, half the PMOS
for equal drive} 2700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=MNS5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS starve source, 1:1
copy of the diode} 2700 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MCN[4] l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage loads are gate capacitors,
not MIM. Their charge over a
swing falls as Vth rises, which
offsets the slow corners. Sized with
the stage wires for 13.4 MHz at code
16 at tt, so code 29 stays 9% above
12 MHz at ss_cold, about four sigma
of ring mismatch.} 435 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 260 0 0 {name=MCN[3] l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MCN[2] l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 260 0 0 {name=MCN[1] l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=MCN[0] l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MCP[4] l=1u w=7.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the load,
about twice the NMOS area
for equal charge} 435 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -250 0 0 {name=MCP[3] l=1u w=7.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=MCP[2] l=1u w=7.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -250 0 0 {name=MCP[1] l=1u w=7.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=MCP[0] l=1u w=7.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -130 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer, a small
load on the last stage} 3290 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 60 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width
for a centred trip} 3290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3510 -130 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second buffer stage,
drives the level shifter} 3550 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3510 60 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width
for a centred trip} 3550 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 -190 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} -60 -250 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 590 -250 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 1240 -250 0 0 {name=l4 lab=PBIAS}
C {lab_pin.sym} 1890 -250 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 2540 -250 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} -60 260 0 0 {name=l7 lab=IDAC}
C {lab_pin.sym} 590 260 0 0 {name=l8 lab=IDAC}
C {lab_pin.sym} 1240 260 0 0 {name=l9 lab=IDAC}
C {lab_pin.sym} 1890 260 0 0 {name=l10 lab=IDAC}
C {lab_pin.sym} 2540 260 0 0 {name=l11 lab=IDAC}
C {lab_pin.sym} -60 -130 0 0 {name=l12 lab=N5}
C {lab_pin.sym} -60 60 0 0 {name=l13 lab=N5}
C {lab_pin.sym} -200 -130 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 3230 -40 0 0 {name=l15 lab=N5}
N -900 -400 3530 -400 {lab=VREG}
N -900 400 3530 400 {lab=VSS}
N -900 150 -780 150 {}
N -780 150 -780 200 {}
N -780 200 -780 230 {}
N -700 200 -780 200 {}
N -700 200 -700 260 {}
N -740 260 -700 260 {}
N -700 260 -620 260 {}
N -780 260 -780 290 {}
N -780 290 -780 400 {}
N -580 260 -580 290 {}
N -580 290 -580 400 {}
N -580 -250 -580 -280 {}
N -580 -280 -580 -400 {}
N -580 -220 -580 -190 {}
N -580 -190 -580 230 {}
N -620 -250 -640 -250 {}
N -640 -250 -640 -190 {}
N -640 -190 -580 -190 {}
N 20 -250 20 -280 {}
N 20 -280 20 -400 {}
N 20 -220 20 -190 {}
N 20 -190 20 -160 {}
N 20 -190 -280 -190 {}
N -280 -190 -280 -160 {}
N 20 -130 30 -130 {}
N 30 -130 30 -400 {}
N -280 -130 -290 -130 {}
N -290 -130 -290 -400 {}
N 20 -100 20 -70 {}
N 20 -70 20 -40 {}
N 20 -40 20 30 {}
N -280 -100 -280 -70 {}
N -280 -70 20 -70 {}
N -60 -250 -20 -250 {}
N -60 -130 -20 -130 {}
N -200 -130 -240 -130 {}
N -60 60 -20 60 {}
N -60 160 -20 160 {}
N -60 260 -20 260 {}
N 20 90 20 130 {}
N 20 190 20 230 {}
N 20 60 30 60 {}
N 30 60 30 160 {}
N 20 160 30 160 {}
N 30 160 30 400 {}
N 20 260 20 290 {}
N 20 290 20 400 {}
N 20 -40 380 -40 {}
N 380 -40 630 -40 {}
N 380 -40 380 -250 {}
N 380 -40 380 260 {}
N 420 -220 420 -250 {}
N 420 -250 420 -280 {}
N 420 -280 420 -400 {}
N 420 230 420 260 {}
N 420 260 420 290 {}
N 420 290 420 400 {}
N 670 -250 670 -280 {}
N 670 -280 670 -400 {}
N 670 -220 670 -160 {}
N 670 -130 680 -130 {}
N 680 -130 680 -400 {}
N 630 -130 630 -40 {}
N 630 -40 630 60 {}
N 670 -100 670 -40 {}
N 670 -40 670 30 {}
N 670 60 680 60 {}
N 680 60 680 400 {}
N 670 90 670 230 {}
N 670 260 670 290 {}
N 670 290 670 400 {}
N 590 -250 630 -250 {}
N 590 260 630 260 {}
N 670 -40 1030 -40 {}
N 1030 -40 1280 -40 {}
N 1030 -40 1030 -250 {}
N 1030 -40 1030 260 {}
N 1070 -220 1070 -250 {}
N 1070 -250 1070 -280 {}
N 1070 -280 1070 -400 {}
N 1070 230 1070 260 {}
N 1070 260 1070 290 {}
N 1070 290 1070 400 {}
N 1320 -250 1320 -280 {}
N 1320 -280 1320 -400 {}
N 1320 -220 1320 -160 {}
N 1320 -130 1330 -130 {}
N 1330 -130 1330 -400 {}
N 1280 -130 1280 -40 {}
N 1280 -40 1280 60 {}
N 1320 -100 1320 -40 {}
N 1320 -40 1320 30 {}
N 1320 60 1330 60 {}
N 1330 60 1330 400 {}
N 1320 90 1320 230 {}
N 1320 260 1320 290 {}
N 1320 290 1320 400 {}
N 1240 -250 1280 -250 {}
N 1240 260 1280 260 {}
N 1320 -40 1680 -40 {}
N 1680 -40 1930 -40 {}
N 1680 -40 1680 -250 {}
N 1680 -40 1680 260 {}
N 1720 -220 1720 -250 {}
N 1720 -250 1720 -280 {}
N 1720 -280 1720 -400 {}
N 1720 230 1720 260 {}
N 1720 260 1720 290 {}
N 1720 290 1720 400 {}
N 1970 -250 1970 -280 {}
N 1970 -280 1970 -400 {}
N 1970 -220 1970 -160 {}
N 1970 -130 1980 -130 {}
N 1980 -130 1980 -400 {}
N 1930 -130 1930 -40 {}
N 1930 -40 1930 60 {}
N 1970 -100 1970 -40 {}
N 1970 -40 1970 30 {}
N 1970 60 1980 60 {}
N 1980 60 1980 400 {}
N 1970 90 1970 230 {}
N 1970 260 1970 290 {}
N 1970 290 1970 400 {}
N 1890 -250 1930 -250 {}
N 1890 260 1930 260 {}
N 1970 -40 2330 -40 {}
N 2330 -40 2580 -40 {}
N 2330 -40 2330 -250 {}
N 2330 -40 2330 260 {}
N 2370 -220 2370 -250 {}
N 2370 -250 2370 -280 {}
N 2370 -280 2370 -400 {}
N 2370 230 2370 260 {}
N 2370 260 2370 290 {}
N 2370 290 2370 400 {}
N 2620 -250 2620 -280 {}
N 2620 -280 2620 -400 {}
N 2620 -220 2620 -160 {}
N 2620 -130 2630 -130 {}
N 2630 -130 2630 -400 {}
N 2580 -130 2580 -40 {}
N 2580 -40 2580 60 {}
N 2620 -100 2620 -40 {}
N 2620 -40 2620 30 {}
N 2620 60 2630 60 {}
N 2630 60 2630 400 {}
N 2620 90 2620 230 {}
N 2620 260 2620 290 {}
N 2620 290 2620 400 {}
N 2540 -250 2580 -250 {}
N 2540 260 2580 260 {}
N 2620 -40 2980 -40 {}
N 2980 -40 3230 -40 {}
N 2980 -40 2980 -250 {}
N 2980 -40 2980 260 {}
N 3020 -220 3020 -250 {}
N 3020 -250 3020 -280 {}
N 3020 -280 3020 -400 {}
N 3020 230 3020 260 {}
N 3020 260 3020 290 {}
N 3020 290 3020 400 {}
N 3230 -130 3230 -40 {}
N 3230 -40 3230 60 {}
N 3270 -130 3270 -160 {}
N 3270 -160 3270 -400 {}
N 3270 60 3270 90 {}
N 3270 90 3270 400 {}
N 3270 -100 3270 -40 {}
N 3270 -40 3270 30 {}
N 3270 -40 3490 -40 {}
N 3490 -130 3490 -40 {}
N 3490 -40 3490 60 {}
N 3530 -130 3530 -160 {}
N 3530 -160 3530 -400 {}
N 3530 60 3530 90 {}
N 3530 90 3530 400 {}
N 3530 -100 3530 -40 {}
N 3530 -40 3530 30 {}
N 3530 -40 3700 -40 {}
C {sg13g2_pr/cap_cpara.sym} -900 600 0 0 {name=CWID model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -900 570 0 0 {name=lcID lab=IDAC}
C {lab_pin.sym} -900 630 0 0 {name=lgID lab=VSS}
T {40 um} -885 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 600 0 0 {name=CWPB model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -700 570 0 0 {name=lcPB lab=PBIAS}
C {lab_pin.sym} -700 630 0 0 {name=lgPB lab=VSS}
T {40 um} -685 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 0 {name=lwO1 lab=o1}
C {sg13g2_pr/cap_cpara.sym} -500 600 0 0 {name=CWO1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -500 570 0 0 {name=lcO1 lab=o1}
C {lab_pin.sym} -500 630 0 0 {name=lgO1 lab=VSS}
T {10 um} -485 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -100 0 0 {name=lwO2 lab=o2}
C {sg13g2_pr/cap_cpara.sym} -300 600 0 0 {name=CWO2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -300 570 0 0 {name=lcO2 lab=o2}
C {lab_pin.sym} -300 630 0 0 {name=lgO2 lab=VSS}
T {10 um} -285 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 0 0 {name=lwO3 lab=o3}
C {sg13g2_pr/cap_cpara.sym} -100 600 0 0 {name=CWO3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} -100 570 0 0 {name=lcO3 lab=o3}
C {lab_pin.sym} -100 630 0 0 {name=lgO3 lab=VSS}
T {10 um} -85 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 -100 0 0 {name=lwO4 lab=o4}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=CWO4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=lcO4 lab=o4}
C {lab_pin.sym} 100 630 0 0 {name=lgO4 lab=VSS}
T {10 um} 115 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CWO5 model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=lcO5 lab=N5}
C {lab_pin.sym} 300 630 0 0 {name=lgO5 lab=VSS}
T {12 um} 315 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -220 0 0 {name=lwSP1 lab=sp1}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=CWSP1 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lcSP1 lab=sp1}
C {lab_pin.sym} 500 630 0 0 {name=lgSP1 lab=VSS}
T {3 um} 515 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -220 0 0 {name=lwSP2 lab=sp2}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CWSP2 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=lcSP2 lab=sp2}
C {lab_pin.sym} 700 630 0 0 {name=lgSP2 lab=VSS}
T {3 um} 715 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -220 0 0 {name=lwSP3 lab=sp3}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CWSP3 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=lcSP3 lab=sp3}
C {lab_pin.sym} 900 630 0 0 {name=lgSP3 lab=VSS}
T {3 um} 915 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 -220 0 0 {name=lwSP4 lab=sp4}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=CWSP4 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=lcSP4 lab=sp4}
C {lab_pin.sym} 1100 630 0 0 {name=lgSP4 lab=VSS}
T {3 um} 1115 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -220 0 0 {name=lwSP5 lab=sp5}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CWSP5 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=lcSP5 lab=sp5}
C {lab_pin.sym} 1300 630 0 0 {name=lgSP5 lab=VSS}
T {3 um} 1315 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=lwSN1 lab=sn1}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CWSN1 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=lcSN1 lab=sn1}
C {lab_pin.sym} 1500 630 0 0 {name=lgSN1 lab=VSS}
T {3 um} 1515 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 90 0 0 {name=lwSN2 lab=sn2}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=CWSN2 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=lcSN2 lab=sn2}
C {lab_pin.sym} 1700 630 0 0 {name=lgSN2 lab=VSS}
T {3 um} 1715 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 90 0 0 {name=lwSN3 lab=sn3}
C {sg13g2_pr/cap_cpara.sym} 1900 600 0 0 {name=CWSN3 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=lcSN3 lab=sn3}
C {lab_pin.sym} 1900 630 0 0 {name=lgSN3 lab=VSS}
T {3 um} 1915 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 90 0 0 {name=lwSN4 lab=sn4}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CWSN4 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=lcSN4 lab=sn4}
C {lab_pin.sym} 2100 630 0 0 {name=lgSN4 lab=VSS}
T {3 um} 2115 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 90 0 0 {name=lwSN5 lab=sn5}
C {sg13g2_pr/cap_cpara.sym} 2300 600 0 0 {name=CWSN5 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=lcSN5 lab=sn5}
C {lab_pin.sym} 2300 630 0 0 {name=lgSN5 lab=VSS}
T {3 um} 2315 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 3270 -100 0 0 {name=lwOB lab=ob}
C {sg13g2_pr/cap_cpara.sym} 2500 600 0 0 {name=CWOB model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=lcOB lab=ob}
C {lab_pin.sym} 2500 630 0 0 {name=lgOB lab=VSS}
T {2 um} 2515 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 600 0 0 {name=CWOUT model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=lcOUT lab=OSC}
C {lab_pin.sym} 2700 630 0 0 {name=lgOUT lab=VSS}
T {3 um} 2715 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 600 0 0 {name=CWEN model=cparasitic C=0.75f spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=lcEN lab=EN}
C {lab_pin.sym} 2900 630 0 0 {name=lgEN lab=VSS}
T {5 um} 2915 605 0 0 0.2 0.2 {}
