v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=P2}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=P3}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=P4}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=P5}
C {opin.sym} -400 -460 0 0 {name=p7 lab=X}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1[25:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l8 sig_type=std_logic lab=P1,s1[24:0]}
C {lab_pin.sym} 200 30 0 0 {name=l9 sig_type=std_logic lab=s1[24:0],X}
T {26 units of 4 kOhm, weight 1/2, -60 degrees; separate instances so mismatch draws apart} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2[14:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l10 sig_type=std_logic lab=P2,s2[13:0]}
C {lab_pin.sym} 400 30 0 0 {name=l11 sig_type=std_logic lab=s2[13:0],X}
T {15 units of 4 kOhm, weight sqrt(3)/2, -30 degrees; separate instances so mismatch draws apart} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3[12:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l12 sig_type=std_logic lab=P3,s3[11:0]}
C {lab_pin.sym} 600 30 0 0 {name=l13 sig_type=std_logic lab=s3[11:0],X}
T {13 units of 4 kOhm, weight 1, reference phase; separate instances so mismatch draws apart} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4[14:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=P4,s4[13:0]}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=s4[13:0],X}
T {15 units of 4 kOhm, weight sqrt(3)/2, +30 degrees; separate instances so mismatch draws apart} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R5[25:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 sig_type=std_logic lab=P5,s5[24:0]}
C {lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=s5[24:0],X}
T {26 units of 4 kOhm, weight 1/2, +60 degrees; separate instances so mismatch draws apart} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RD[9:0] w=1e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {dummies at the array ends, shorted} 1420 -10 0 0 0.2 0.2 {}
