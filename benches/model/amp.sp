model amp: amplifier gain in the lowpass and the lowpass's own parts
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lpf.spice

VSUP vsup 0 dc {vdd}
RSUP vsup vdd 1
VREFS vrefs 0 dc 0.55
RREF vrefs vref 1k
XBIAS vdd 0 ib ib_ldo ib_spare bias
XDL ib_ldo ib_ldo 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XDS ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* network with every port at its mean level, half the ldo run's VREG, so X
* sits where it runs
.param vmean = {$LEVEL_VREG / 2}
VP1 p1 0 dc {vmean} ac 0
VP2 p2 0 dc {vmean} ac 0
VP3 p3 0 dc {vmean} ac 0
VP4 p4 0 dc {vmean} ac 0
VP5 p5 0 dc {vmean} ac 0
Xnet 0 p1 p2 p3 p4 p5 x rnet

* lowpass with the amplifier output opened by a Tian probe
XRC 0 x inn out lpf_rc
XAMP vdd 0 ib vref inn amp_out amp
VPROBE out amp_out dc 0 ac 0
IPROBE 0 out dc 0 ac 0
RADC out 0 50k
CADC out 0 2p

* copies of the lowpass's parts, each between an AC source and an ammeter
.include parts.spice

* The extracted network ties its string nodes into one mesh, which the
* default sparse solver fills in badly.
.option klu

.control
op
print v(x) v(out) v(inn) v(vref) > levels.txt

* amplifier gain as loop gain over the passive feedback factor (Tian)
alter vprobe acmag = 1
ac dec 20 1e3 1e9
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1e3 1e9
alter iprobe acmag = 0
let vv = ac1.v(out)
let iv = ac1.vprobe#branch
let vi = v(out)
let ii = vprobe#branch
let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let beta = ac1.v(inn)/ac1.v(out)
let gain = loop/beta
wrdata gain.txt gain

* network and lowpass from all five ports together, for comparison only
foreach k 1 2 3 4 5
  alter vp$k acmag = 1
end
ac dec 20 1e5 3e7
wrdata response.txt v(out)

* parts at the fundamental
ac lin 1 1e6 1e6
set filetype = ascii
write parts.raw

.endc
.end
