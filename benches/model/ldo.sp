model ldo: regulated level and output impedance under the network's load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VSUP vsup 0 dc {vdd}
RSUP vsup vdd 1
VREFS vrefs 0 dc 0.55
RREF vrefs vref 1k
Xbias vdd 0 ib_amp ib_ldo ib_spare bias
Xamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xspare ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xldo vdd 0 vref ib_ldo vreg ldo

* Drivers in their mean state: Q2 and Q3 low put P2 and P3 at VREG, which
* draws half the current of all five strings, the staircase's mean. The
* strings end at X, which the lowpass holds at its DC level through R2 from
* node A, where the amplifier keeps VREF.
Xdrivers vdd vreg 0 vdd 0 0 vdd vdd p1 p2 p3 p4 p5 drivers
Xnet 0 p1 p2 p3 p4 p5 x rnet
* the lowpass's C1 (9.58 pF) and R2 (40 kOhm)
XC1 x 0 cap_cmim w=79.5u l=79.5u m=1
XR2 x a 0 rppd w=1e-6 l=155.43e-6 m=1 b=0
VA a 0 dc 0.55
IPROBE 0 vreg dc 0 ac 1

* The extracted network ties its string nodes into one mesh, which the
* default sparse solver fills in badly.
.option klu

.control
op
print v(vreg) > level.txt
ac dec 40 1e5 1e8
wrdata impedance.txt v(vreg)
.endc
.end
