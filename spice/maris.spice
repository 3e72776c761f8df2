* maris: analog macro of the 1 MHz harmonic-cancellation sine source
.include wires.spice

.subckt maris VDD VSS VREF COUNT_RN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK12 OUT

* references and regulated rail
Xbias VDD VSS ib_amp ib_ldo ib_iref bias
Xldo VDD VSS VREF ib_ldo VREG ldo
Xiref VDD VSS VREF ib_iref pref iref

* trimmed 12 MHz clock
Xdac VDD VSS pref TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 idac ring_dac
Xring VREG VSS idac VREG osc ring
Xlshift VDD VREG VSS osc CLK12 lshift

* phases, weighting and filter
Xcount VDD VSS CLK12 COUNT_RN q1 q2 q3 q4 q5 q6 johnson6
Xdrivers VDD VREG VSS q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 drivers
Xnet VSS p1 p2 p3 p4 p5 x rnet
Xlpf VDD VSS ib_amp VREF x OUT lpf

* wires between cells
* VREG, CLK12 and X carry theirs inside ldo, lshift and lpf, whose own
* testbenches need them.
Xpathwires VSS q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 ib_amp ib_ldo path_wires
Xclockwires VSS ib_iref pref idac osc clock_wires
.ends maris
