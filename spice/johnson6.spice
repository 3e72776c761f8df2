* johnson6: six-stage Johnson counter, phases 30 degrees apart at CK/12
.subckt johnson6 VDD VSS CK RN Q1 Q2 Q3 Q4 Q5 Q6

* shared clock buffer
* Sized so that both phases at every flip-flop switch at least as fast as a
* local 0.6/0.3 um pair did into one flip-flop, at tt and ss_cold.
* ckb carries six flip-flops' gates (9.6 um), the Q1 dummy, the cki stage and the wire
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

* self-correction, D2 = NOT(QB1 | (QB3 & Q6)), which is Q1 & (Q3 | QB6)
* Every state off the 12-state cycle reaches it within 19 clocks. The gate
* takes QB1, QB3 and Q6, so it loads no driven phase, and it sits in the D
* path, so it adds no clock-to-Q delay to any phase.
* QB1 pull-down alone, as strong as the series pair
XMN1 D2 QB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* series pair, twice the single device
XMN2 D2 QB3 nm VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN3 nm Q6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* two in series at worst, twice the series NMOS for the lower hole mobility
XMP1 pm QB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 D2 QB3 pm VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 D2 Q6 pm VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1

* Q1 feeds no flip-flop, so it gets the D input of one: a copy of dff's
* master latch. Keep its sizes with xschem/dff.sch.
XD1 VDD VSS Q1 ckb cki RN dff_master

* wire loads of the nets between the flip-flops, 0.15 fF per um of route
* (design notes, "Floorplan and wire loads")
* clock and reset spines along the row, 75 um
XCKB ckb VSS cparasitic C=11.25f
XCKI cki VSS cparasitic C=11.25f
XCRN RN VSS cparasitic C=11.25f
* Q to the next D input, or to the Q1 dummy, 5 um
XCQ1 Q1 VSS cparasitic C=0.75f
XCQ2 Q2 VSS cparasitic C=0.75f
XCQ3 Q3 VSS cparasitic C=0.75f
XCQ4 Q4 VSS cparasitic C=0.75f
XCQ5 Q5 VSS cparasitic C=0.75f
* gate under X2: QB1 8 um, QB3 15 um, Q6 45 um, D2 5 um, pm 2 um
XCB1 QB1 VSS cparasitic C=1.2f
XCB3 QB3 VSS cparasitic C=2.25f
XCQ6 Q6 VSS cparasitic C=6.75f
XCD2 D2 VSS cparasitic C=0.75f
XCPM pm VSS cparasitic C=0.3f
* QB6 back along the row to X1, 54 um
XCB6 QB6 VSS cparasitic C=8.1f
.ends johnson6

* dff's master latch (MPT1 to MNT2), the load that a flip-flop's D input puts
* on its net, with dff's own wire loads on those nodes
.subckt dff_master VDD VSS D CKB CKI RN
XMPT1 m1 CKI D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNT1 m1 CKB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPAM m2 m1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPBM m2 RN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAM m2 m1 stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNBM stack RN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPMF mk m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNMF mk m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPT2 m1 CKB mk VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNT2 m1 CKI mk VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCD D VSS cparasitic C=0.3f
XCM1 m1 VSS cparasitic C=0.9f
XCM2 m2 VSS cparasitic C=0.9f
XCMK mk VSS cparasitic C=0.45f
.ends dff_master
