MARIS drivers: rise and fall delay match into the rppd strings, on the regulated rail

.include build/netlist/bias.spice
.include build/netlist/ldo.spice

* supply with its source resistance and bypass; VREG from bias and ldo as in the macro
VSUP vsup 0 pwl(0 0 0.2u {vdd})
RSUP vsup vdd 1
CBYP vdd 0 200p
VREFS vrefs 0 pwl(0 0 0.2u 0.55)
RREF vrefs vref 1k
Xbias vdd 0 ib_amp ib_ldo ib_iref bias
* the amplifier's and iref's bias inputs, the diode unit of the hc bench
Xampload ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xirefload ib_iref ib_iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xldo vdd 0 vref ib_ldo vreg ldo

* Q1..Q5 30 degrees apart at 1 MHz. The edges are the counter's fastest
* (ff_hot, 67 ps rise and 89 ps fall from 10 to 90% into this load), taken
* through about its output resistance.
.param trq = 84p
.param tfq = 111p
.param high = {500n - (trq + tfq) / 2}
VQ1 qs1 0 pulse(0 {vdd} 500n {trq} {tfq} {high} 1u)
VQ2 qs2 0 pulse(0 {vdd} 583.333n {trq} {tfq} {high} 1u)
VQ3 qs3 0 pulse(0 {vdd} 666.667n {trq} {tfq} {high} 1u)
VQ4 qs4 0 pulse(0 {vdd} 750n {trq} {tfq} {high} 1u)
VQ5 qs5 0 pulse(0 {vdd} 833.333n {trq} {tfq} {high} 1u)
RQ1 qs1 q1 1k
RQ2 qs2 q2 1k
RQ3 qs3 q3 1k
RQ4 qs4 q4 1k
RQ5 qs5 q5 1k

Xdut vdd vreg 0 q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 drivers

* strings of 4 kOhm rppd units to a mid-rail node, sensed at the far end
.subckt string13 a b vss
XR1 a n1 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR2 n1 n2 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR3 n2 n3 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR4 n3 n4 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR5 n4 n5 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR6 n5 n6 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR7 n6 n7 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR8 n7 n8 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR9 n8 n9 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR10 n9 n10 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR11 n10 n11 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR12 n11 n12 vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR13 n12 b vss rppd w=1e-6 l=15.3e-6 m=1 b=0
.ends
.subckt string15 a b vss
X1 a n vss string13
XR14 n m vss rppd w=1e-6 l=15.3e-6 m=1 b=0
XR15 m b vss rppd w=1e-6 l=15.3e-6 m=1 b=0
.ends
.subckt string26 a b vss
X1 a n vss string13
X2 n b vss string13
.ends
XS1 p1 e1 0 string26
XS2 p2 e2 0 string15
XS3 p3 e3 0 string13
XS4 p4 e4 0 string15
XS5 p5 e5 0 string26
VM1 e1 x 0
VM2 e2 x 0
VM3 e3 x 0
VM4 e4 x 0
VM5 e5 x 0
VX x 0 pwl(0 0 0.2u 0.44)

.save v(vdd) v(vreg) v(x) v(q1) v(q2) v(q3) v(q4) v(q5) v(p1) v(p2) v(p3) v(p4) v(p5)
+ i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.control
* The pulse edges put breakpoints that hold the step fine through every edge,
* so the cap only matters between edges, where the outputs sit still. 10 ns
* there moves the delays less than a reltol of 1e-5 does, and the
* on-resistances by under 0.05%.
tran 10p 2.5u 0 10n
rusage all

* delay mismatch and on-resistance of each channel, and the worst: maris.blocks drivers
wrdata channels.txt v(vdd) v(vreg) v(x) v(q1) v(q2) v(q3) v(q4) v(q5) v(p1) v(p2) v(p3) v(p4) v(p5)
+ i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.endc
.end
