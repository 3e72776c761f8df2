model lowpass: amplifier distortion, the lowpass fed with a sine through the network's Thevenin resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lpf.spice

* supply and reference ramped from zero, as in hc
VSUP vsup 0 pwl(0 0 0.5u {vdd})
RSUP vsup vdd 1
CBYP vdd 0 200p
VREFS vrefs 0 pwl(0 0 0.5u 0.55)
RREF vrefs vref 1k
XBIAS vdd 0 ib ib_ldo ib_spare bias
XDL ib_ldo ib_ldo 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XDS ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* The network's fundamental about VREG/2, both from the ldo and rnet runs,
* through its Thevenin resistance of 3.48 units (13.9 kOhm). A pure sine
* leaves only what the amplifier adds.
VNET xs 0 sin({$LEVEL_VREG / 2} $LEVEL_DRIVE 1e6 1u)
XRTH xs x 0 rppd w=1e-6 l=53.83e-6 m=1 b=0
Xlpf vdd 0 ib vref x out lpf

* ADC input
RADC out 0 50k
CADC out 0 2p

.save v(out)

.control
set nfreqs = 14
set fourgridsize = 4096
tran 1n 5u 0 2n
rusage all
fourier 1e6 v(out) > fourier.txt
.endc
.end
