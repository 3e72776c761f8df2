v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 520 0 0 {name=p2 lab=VSS}
C {ipin.sym} 460 0 0 0 {name=p3 lab=VREF}
C {ipin.sym} -200 60 0 0 {name=p4 lab=IB}
C {opin.sym} 2180 -50 0 0 {name=p5 lab=PREF}
T {VREF forced across RREF, the current mirrored out to the PREF diode} -200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MBIAS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, long L lifts
IB to 0.3 V and more} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MTAIL l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 2 uA, same
size as the diode} 420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 1 {name=MIN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak inversion
for headroom at ss_cold} 310 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MIN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -150 0 1 {name=MLD1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -150 0 0 {name=MLD2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=MSET l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets VREF/RREF, 5 uA} 920 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 190 0 0 {name=RREF[3] w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 270 0 0 {name=RREF[2] w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 350 0 0 {name=RREF[1] w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 430 0 0 {name=RREF[0] w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {110 kOhm in
four segments} 780 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -20 0 0 {name=RTEST w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {The loop bench injects its test current
across RTEST. Its pole with the MIN1 gate
is far above the loop bandwidth.} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -20 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {Miller capacitor
around MSET} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 70 0 0 {name=RZ w=1e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 1/gm of MSET,
moves the zero to the
left half plane} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -150 0 0 {name=MCOPY l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MSET} 1820 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 150 0 1 {name=MND l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L, PREF follows VDD} 1820 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 150 0 0 {name=MNM l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -150 0 1 {name=MPREF l=8u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PREF diode, 50 fingers of the DAC unit
so that narrow-width effects cancel} 2020 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=FB}
C {lab_pin.sym} 1040 -80 0 0 {name=l3 lab=VR}
C {lab_pin.sym} 1040 50 0 0 {name=l4 lab=FB}
C {lab_pin.sym} 1720 -150 0 0 {name=l5 lab=G}
C {lab_pin.sym} 820 -80 0 0 {name=l6 lab=G}
N -200 -300 2000 -300 {lab=VDD}
N -200 520 2000 520 {lab=VSS}
N -200 60 20 60 {}
N 20 60 20 90 {}
N 20 90 20 120 {}
N -40 90 20 90 {}
N -40 90 -40 150 {}
N -40 150 -20 150 {}
N 20 150 20 180 {}
N 20 180 20 520 {}
N 320 150 360 150 {}
N 400 150 400 180 {}
N 400 180 400 520 {}
N 400 120 400 70 {}
N 260 30 260 70 {}
N 260 70 400 70 {}
N 400 70 540 70 {}
N 540 70 540 30 {}
N 260 0 250 0 {}
N 250 0 250 520 {}
N 540 0 550 0 {}
N 550 0 550 520 {}
N 300 0 340 0 {}
N 460 0 500 0 {}
N 260 -120 260 -80 {}
N 260 -80 260 -30 {}
N 260 -80 340 -80 {}
N 340 -80 340 -150 {}
N 300 -150 340 -150 {}
N 340 -150 500 -150 {}
N 260 -150 260 -180 {}
N 260 -180 260 -300 {}
N 540 -150 540 -180 {}
N 540 -180 540 -300 {}
N 540 -120 540 -80 {}
N 540 -80 540 -30 {}
N 540 -80 760 -80 {}
N 760 -80 820 -80 {}
N 820 -80 820 -150 {}
N 820 -150 860 -150 {}
N 760 -80 760 -50 {}
N 760 10 760 40 {}
N 760 100 760 130 {}
N 760 130 900 130 {}
N 900 -150 900 -180 {}
N 900 -180 900 -300 {}
N 900 -120 900 -80 {}
N 900 -80 900 130 {}
N 900 130 900 160 {}
N 900 -80 1040 -80 {}
N 1040 -80 1040 -50 {}
N 900 220 900 240 {}
N 900 300 900 320 {}
N 900 380 900 400 {}
N 900 460 900 520 {}
N 1040 10 1040 50 {}
N 1720 -150 1760 -150 {}
N 1800 -150 1800 -180 {}
N 1800 -180 1800 -300 {}
N 1800 -120 1800 80 {}
N 1800 80 1800 120 {}
N 1840 150 1880 150 {}
N 1880 150 1960 150 {}
N 1880 150 1880 80 {}
N 1880 80 1800 80 {}
N 1800 150 1800 180 {}
N 1800 180 1800 520 {}
N 2000 150 2000 180 {}
N 2000 180 2000 520 {}
N 2000 -120 2000 -50 {}
N 2000 -50 2000 120 {}
N 2040 -150 2060 -150 {}
N 2060 -150 2060 -50 {}
N 2060 -50 2000 -50 {}
N 2060 -50 2180 -50 {}
N 2000 -150 2000 -180 {}
N 2000 -180 2000 -300 {}
C {sg13g2_pr/cap_cpara.sym} -200 720 0 0 {name=CWIB model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} -200 690 0 0 {name=lcIB lab=IB}
C {lab_pin.sym} -200 750 0 0 {name=lgIB lab=VSS}
T {8 um} -185 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 120 0 0 {name=lwTAIL lab=tail}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CWTAIL model=cparasitic C=0.75f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=lcTAIL lab=tail}
C {lab_pin.sym} 0 750 0 0 {name=lgTAIL lab=VSS}
T {5 um} 15 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 0 {name=lwLD lab=ld}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CWLD model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=lcLD lab=ld}
C {lab_pin.sym} 200 750 0 0 {name=lgLD lab=VSS}
T {8 um} 215 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=CWG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=lcG lab=G}
C {lab_pin.sym} 400 750 0 0 {name=lgG lab=VSS}
T {20 um} 415 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 720 0 0 {name=CWVR model=cparasitic C=2.25f spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=lcVR lab=VR}
C {lab_pin.sym} 600 750 0 0 {name=lgVR lab=VSS}
T {15 um} 615 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=CWFB model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=lcFB lab=FB}
C {lab_pin.sym} 800 750 0 0 {name=lgFB lab=VSS}
T {10 um} 815 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 10 0 0 {name=lwRZ lab=rz}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CWRZ model=cparasitic C=0.75f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=lcRZ lab=rz}
C {lab_pin.sym} 1000 750 0 0 {name=lgRZ lab=VSS}
T {5 um} 1015 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 220 0 0 {name=lwR1 lab=r1}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=CWR1 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=lcR1 lab=r1}
C {lab_pin.sym} 1200 750 0 0 {name=lgR1 lab=VSS}
T {3 um} 1215 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 300 0 0 {name=lwR2 lab=r2}
C {sg13g2_pr/cap_cpara.sym} 1400 720 0 0 {name=CWR2 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=lcR2 lab=r2}
C {lab_pin.sym} 1400 750 0 0 {name=lgR2 lab=VSS}
T {3 um} 1415 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 380 0 0 {name=lwR3 lab=r3}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=CWR3 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=lcR3 lab=r3}
C {lab_pin.sym} 1600 750 0 0 {name=lgR3 lab=VSS}
T {3 um} 1615 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -120 0 0 {name=lwCD lab=cd}
C {sg13g2_pr/cap_cpara.sym} 1800 720 0 0 {name=CWCD model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=lcCD lab=cd}
C {lab_pin.sym} 1800 750 0 0 {name=lgCD lab=VSS}
T {8 um} 1815 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 720 0 0 {name=CWPREF model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=lcPREF lab=PREF}
C {lab_pin.sym} 2000 750 0 0 {name=lgPREF lab=VSS}
T {30 um} 2015 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 720 0 0 {name=CWVREF model=cparasitic C=0.75f spiceprefix=X}
C {lab_pin.sym} 2200 690 0 0 {name=lcVREF lab=VREF}
C {lab_pin.sym} 2200 750 0 0 {name=lgVREF lab=VSS}
T {5 um} 2215 725 0 0 0.2 0.2 {}
