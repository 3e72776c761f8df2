* johnson6: six-stage Johnson counter, phases 30 degrees apart at CK/12
.subckt johnson6 VDD VSS CK RN Q1 Q2 Q3 Q4 Q5 Q6

* shared clock buffer
* Sized so that both phases at every flip-flop switch at least as fast as a
* local 0.6/0.3 um pair did into one flip-flop, at tt and ss_cold.
* ckb carries six flip-flops' gates (9.6 um), the cki stage and 15 fF of wire
XMPCB ckb CK VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 m=1
* 2.4 times narrower than the PMOS for equal rise and fall
XMNCB ckb CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* cki carries the same gates and wire without a following stage
XMPCI cki ckb VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2 m=1
* 2.5 times narrower than the PMOS for equal rise and fall
XMNCI cki ckb VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1

* ring
X1 VDD VSS QB6 ckb cki RN Q1 QB1 dff
X2 VDD VSS D2 ckb cki RN Q2 QB2 dff
X3 VDD VSS Q2 ckb cki RN Q3 QB3 dff
X4 VDD VSS Q3 ckb cki RN Q4 QB4 dff
X5 VDD VSS Q4 ckb cki RN Q5 QB5 dff
X6 VDD VSS Q5 ckb cki RN Q6 QB6 dff

* self-correction, D2 = Q1 & (Q3 | QB6)
* Any state off the 12-state cycle reaches it within a few clocks. The gate sits
* in the D path, so it adds no clock-to-Q delay to any phase.
XMP1 nd Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP2 nd Q3 pm VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 pm QB6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 nd Q1 nm VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 nm Q3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN3 nm QB6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP4 D2 nd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN4 D2 nd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* Q6 dummy, the drivers' first buffer
XMP5 q6d Q6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN5 q6d Q6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* clock wiring to six flops, about 100 um a phase
XCKB ckb VSS cparasitic C=15f
XCKI cki VSS cparasitic C=15f
.ends johnson6
