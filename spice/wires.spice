* Wire loads of the nets between cells, 0.15 fF per um of route, with the
* route lengths of the floorplan (design notes, "Floorplan and wire loads")

* Counter to drivers, drivers to the network and the bias lines of the
* harmonic-cancellation path. maris and the hc testbench both place this one
* definition, so the two cannot drift apart.
.subckt path_wires VSS Q1 Q2 Q3 Q4 Q5 P1 P2 P3 P4 P5 IB_AMP IB_LDO

* risers from the counter row into the drivers, 8 um
XCQ1 Q1 VSS cparasitic C=1.2f
XCQ2 Q2 VSS cparasitic C=1.2f
XCQ3 Q3 VSS cparasitic C=1.2f
XCQ4 Q4 VSS cparasitic C=1.2f
XCQ5 Q5 VSS cparasitic C=1.2f

* P1 and P5 enter the network at its bottom edge, 11 um. P2 to P4 enter at
* its top edge and run up beside it, 131, 137 and 131 um.
XCP1 P1 VSS cparasitic C=1.65f
XCP2 P2 VSS cparasitic C=19.65f
XCP3 P3 VSS cparasitic C=20.55f
XCP4 P4 VSS cparasitic C=19.65f
XCP5 P5 VSS cparasitic C=1.65f

* bias lines, 330 um to the amplifier and 8 um to the ldo
XCBA IB_AMP VSS cparasitic C=49.5f
XCBL IB_LDO VSS cparasitic C=1.2f
.ends path_wires

* Clock path, placed by maris and by the ring testbench
.subckt clock_wires VSS IB_IREF PREF IDAC OSC

* bias to iref 22 um, iref to DAC 15 um, DAC to ring 11 um, ring to level shifter 17 um
XCBI IB_IREF VSS cparasitic C=3.3f
XCPR PREF VSS cparasitic C=2.25f
XCID IDAC VSS cparasitic C=1.65f
XCOS OSC VSS cparasitic C=2.55f
.ends clock_wires
