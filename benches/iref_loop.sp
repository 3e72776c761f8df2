* MARIS iref loop gain, voltage injection across RTEST

vdd vdds 0 {vdd}
rvdd vdds vdd 1
vref vrefs 0 0.55
rref vrefs vref 1k

xbias vdd 0 ib_amp ib_ldo ib_iref bias
xampdiode ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xldodiode ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref 0 0 0 0 vdd idac ring_dac
xring vdd 0 idac 0 osc ring

* A current from VR into FB equals a series voltage of RTEST times that current. The MIN1 gate
* draws next to nothing, so -v(vr)/v(fb) is the loop gain.
iinject xiref.vr xiref.fb dc 0 ac 1

.control
save xiref.vr xiref.fb
ac dec 50 1k 1g
let loop = -v(xiref.vr) / v(xiref.fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

let dc_gain = -1
let crossing = -1
meas ac dc_gain find loop_db at=1k
meas ac crossing when loop_db=0 fall=1
if dc_gain > 0 and crossing > 0
  let phase = 0
  meas ac phase find loop_deg at=$&crossing
  let phase_margin_deg = 180 + phase
  let unity_mhz = crossing / 1e6
  echo phase_margin_deg = $&phase_margin_deg
  echo unity_gain_mhz = $&unity_mhz
  echo loop_gain_db = $&dc_gain
end
rusage all
.endc
.end
