hc: counter, drivers, network and filter from a 12 MHz bench clock
.include spice/johnson6.spice
.include spice/lpf.spice
.include spice/wires.spice

* The thd row asks for the extracted drivers and network. signoff/maris.toml
* names both layouts, so this bench takes their extracted netlists of the same
* run, one instance per unit so that mismatch draws apart, and a missing
* layout fails the run.

* supply and reference, ramped from zero
VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup vdd 1
* bypass at the supply pin; without it mismatch runs stall on driver edges
CBYP vdd 0 200p
VREFS vrefs 0 pwl(0 0 1u 0.55)
RREF vrefs vref 1k

* bench clock and reset, with CLK12's edges at ff_hot (107 and 73 ps from
* 10 to 90%) through a gate's output resistance
VCLK clks 0 pulse(0 {vdd} 2u 130p 90p 41.5567n 83.3333n)
RCLK clks ck 200

* The pulse source places itself in its period with a floor, and an edge
* start accepted one ulp early floors a period short, so the end of that
* rise is never set as a breakpoint and the next step spans most of the
* edge. This source puts breakpoints at the ends of every rise and fall.
* It is a triangle whose corners are those two instants, because after a
* breakpoint ngspice cuts the step to a tenth of the gap to the next one,
* and corners 1 fs apart restarted every edge from 0.1 fs.
VMARK mark 0 pulse(0 1 2.00013u 41.6467n 41.6866n 0 83.3333n)
RMARK mark 0 1k
VRST rsts 0 pwl(0 0 1.9u 0 1.9002u {vdd})
RRST rsts rn 1k

* harmonic-cancellation path
Xbias vdd 0 ib_amp ib_ldo ib_spare bias
Xspare ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xldo vdd 0 vref ib_ldo vreg ldo
Xcount vdd 0 ck rn q1 q2 q3 q4 q5 q6 johnson6
Xdrivers vdd vreg 0 q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 drivers
Xnet 0 p1 p2 p3 p4 p5 x rnet
Xlpf vdd 0 ib_amp vref x out lpf
Xwires 0 q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 ib_amp ib_ldo path_wires

* ADC input
RADC out 0 50k
CADC out 0 2p

.save v(out) v(vreg) i(VSUP)
* The extracted network gives every rppd body a node of its own coupled to
* its neighbours, which the default sparse solver fills in badly.
.option klu
* The deck has no latch that flips by contention and no co-simulation, and
* at 1e-3 its THD stays within 0.03 dB of the 1e-4 runs at every corner,
* for about two thirds of the Newton iterations.
.option reltol=1e-3

.control
* Steps are capped at 3 ns. A 5 ns cap moved THD by 0.12 dB at ff_hot, partly
* in the simulation and partly through the post's linear resampling of OUT.
tran 1n 9u 0 3n
rusage all
let outw = v(out)
wrdata out.txt outw
meas tran vreg_v avg v(vreg) from=5u to=9u
meas tran vreg_ripple_mvpp pp v(vreg) from=5u to=9u
let ripple = vreg_ripple_mvpp * 1000
echo "vreg_ripple_mvpp = $&ripple"
.endc
.end
