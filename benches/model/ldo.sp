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

* The strings draw half their conductance times (VREG - VX) on average,
* about 15 uA, stood in for by one rppd resistor of 60 kOhm.
XLOAD vreg 0 0 rppd w=1e-6 l=233e-6 m=1 b=0
IPROBE 0 vreg dc 0 ac 1

.control
op
print v(vreg) > level.txt
ac dec 40 1e5 1e8
wrdata impedance.txt v(vreg)
.endc
.end
