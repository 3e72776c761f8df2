model noise: output noise of amplifier, lowpass and network, and of the network alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lpf.spice

* KLU gives wrong answers in .noise, so this deck keeps the default solver.

VSUP vsup 0 dc {vdd}
RSUP vsup vdd 1
VREFS vrefs 0 dc 0.55
RREF vrefs vref 1k
XBIAS vdd 0 ib ib_ldo ib_spare bias
XDL ib_ldo ib_ldo 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XDS ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Every port sits at the mean level, half the ldo run's VREG, through its
* source. The drivers' on-resistance, 0.1% of a string, is left out.
.param vmean = {$LEVEL_VREG / 2}
VP1 p1 0 dc {vmean}
VP2 p2 0 dc {vmean}
VP3 p3 0 dc {vmean} ac 0
VP4 p4 0 dc {vmean}
VP5 p5 0 dc {vmean}
Xnet 0 p1 p2 p3 p4 p5 x rnet
Xlpf vdd 0 ib vref x out lpf
RADC out 0 50k
CADC out 0 2p

* a second network alone, open at X
VQ1 q1 0 dc {vmean}
VQ2 q2 0 dc {vmean}
VQ3 q3 0 dc {vmean} ac 0
VQ4 q4 0 dc {vmean}
VQ5 q5 0 dc {vmean}
Xquiet 0 q1 q2 q3 q4 q5 xq rnet

.control
* Each noise run leaves its spectrum in the plot before the current one.
noise v(out) vp3 dec 10 1e4 1e8
noise v(xq) vq3 dec 10 1e4 1e8
wrdata noise_out.txt noise1.onoise_spectrum
wrdata noise_network.txt noise3.onoise_spectrum
.endc
.end
