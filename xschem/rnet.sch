v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1400 1420 0 1 {name=p1 lab=VSS}
C {ipin.sym} 0 -80 0 0 {name=p2 lab=P1}
C {ipin.sym} 150 280 0 0 {name=p3 lab=P2}
C {ipin.sym} 300 640 0 0 {name=p4 lab=P3}
C {ipin.sym} 450 1000 0 0 {name=p5 lab=P4}
C {ipin.sym} 600 1360 0 0 {name=p6 lab=P5}
C {opin.sym} 800 1800 0 0 {name=p7 lab=X}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[25] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1[24:1] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1[0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {26 units of 4 kOhm, weight 1/2,
-60 degrees; separate instances
so mismatch draws apart} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 360 0 0 {name=R2[14] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 150 460 0 0 {name=R2[13:1] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 150 560 0 0 {name=R2[0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15 units of 4 kOhm, weight sqrt(3)/2,
-30 degrees; separate instances
so mismatch draws apart} 280 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=R3[12] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 820 0 0 {name=R3[11:1] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 920 0 0 {name=R3[0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {13 units of 4 kOhm, weight 1,
reference phase; separate instances
so mismatch draws apart} 430 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 1080 0 0 {name=R4[14] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 450 1180 0 0 {name=R4[13:1] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 450 1280 0 0 {name=R4[0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15 units of 4 kOhm, weight sqrt(3)/2,
+30 degrees; separate instances
so mismatch draws apart} 580 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1440 0 0 {name=R5[25] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 1540 0 0 {name=R5[24:1] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 1640 0 0 {name=R5[0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {26 units of 4 kOhm, weight 1/2,
+60 degrees; separate instances
so mismatch draws apart} 730 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RD[9:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dummies at the array ends, shorted} 1630 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=s1[24]}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=s1[24:1]}
C {lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=s1[23:0]}
C {lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=s1[0]}
C {lab_pin.sym} 150 390 0 0 {name=l5 sig_type=std_logic lab=s2[13]}
C {lab_pin.sym} 150 430 0 0 {name=l6 sig_type=std_logic lab=s2[13:1]}
C {lab_pin.sym} 150 490 0 0 {name=l7 sig_type=std_logic lab=s2[12:0]}
C {lab_pin.sym} 150 530 0 0 {name=l8 sig_type=std_logic lab=s2[0]}
C {lab_pin.sym} 300 750 0 0 {name=l9 sig_type=std_logic lab=s3[11]}
C {lab_pin.sym} 300 790 0 0 {name=l10 sig_type=std_logic lab=s3[11:1]}
C {lab_pin.sym} 300 850 0 0 {name=l11 sig_type=std_logic lab=s3[10:0]}
C {lab_pin.sym} 300 890 0 0 {name=l12 sig_type=std_logic lab=s3[0]}
C {lab_pin.sym} 450 1110 0 0 {name=l13 sig_type=std_logic lab=s4[13]}
C {lab_pin.sym} 450 1150 0 0 {name=l14 sig_type=std_logic lab=s4[13:1]}
C {lab_pin.sym} 450 1210 0 0 {name=l15 sig_type=std_logic lab=s4[12:0]}
C {lab_pin.sym} 450 1250 0 0 {name=l16 sig_type=std_logic lab=s4[0]}
C {lab_pin.sym} 600 1470 0 0 {name=l17 sig_type=std_logic lab=s5[24]}
C {lab_pin.sym} 600 1510 0 0 {name=l18 sig_type=std_logic lab=s5[24:1]}
C {lab_pin.sym} 600 1570 0 0 {name=l19 sig_type=std_logic lab=s5[23:0]}
C {lab_pin.sym} 600 1610 0 0 {name=l20 sig_type=std_logic lab=s5[0]}
N 0 -80 0 -30 {}
N 150 280 150 330 {}
N 300 640 300 690 {}
N 450 1000 450 1050 {}
N 600 1360 600 1410 {}
N 0 230 0 1800 {}
N 150 590 150 1800 {}
N 300 950 300 1800 {}
N 450 1310 450 1800 {}
N 600 1670 600 1800 {}
N 0 1800 150 1800 {}
N 150 1800 300 1800 {}
N 300 1800 450 1800 {}
N 450 1800 600 1800 {}
N 600 1800 800 1800 {}
N 1400 1420 1500 1420 {}
N 1500 1420 1500 1470 {}
N 1500 1530 1500 1580 {}
N 1500 1580 1400 1580 {}
N 1400 1580 1400 1420 {}
