amp_loop: filter amplifier loop, lowpass and ADC load
.include spice/lpf.spice

* supply, reference and network source
VSUP vsup 0 dc {vdd} ac 0
RSUP vsup vdd 1
VIAMP vdd vdd_amp 0
VREF vref_src 0 dc 0.55
RREF vref_src vref 1k
VNET xs 0 dc 0.44 ac 0
* Thevenin resistance of the network, 13.9 kohm
XRTH xs x 0 rppd w=1e-6 l=53.83e-6 m=1 b=0

* bias with its other outputs in diode loads
XBIAS vdd 0 ib ib_ldo ib_iref bias
XDL ib_ldo ib_ldo 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XDI ib_iref ib_iref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* lowpass with the amplifier output opened by a Tian probe
XRC 0 x inn out lpf_rc
XAMP vdd_amp 0 ib vref inn amp_out amp
VPROBE out amp_out dc 0 ac 0
IPROBE 0 out dc 0 ac 0

* ADC input
RADC out 0 50k
CADC out 0 2p

.control
op
let out_dc = v(out)
let iamp = i(viamp)*1e6
echo "out_dc_v = $&out_dc"
echo "iamp_ua = $&iamp"

* A dead bias point would still give a loop gain, so the margins are
* printed only with the amplifier drawing current.
set alive = 0
if iamp > 20
  set alive = 1
end

* loop gain, voltage then current injection
alter vprobe acmag=1
ac dec 40 1e3 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e9
alter iprobe acmag=0
let vv = ac1.v(out)
let iv = ac1.vprobe#branch
let vi = v(out)
let ii = vprobe#branch
let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

* phase and gain margin
let loop_unity_hz = -1
let loop_phase_deg = -1000
let loop_at_180_db = 1000
meas ac loop_unity_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_ph when loop_db=0 fall=1
meas ac loop_at_180_db find loop_db when loop_ph=-180
if $alive > 0 and loop_unity_hz > 0 and loop_phase_deg > -999
  let pm = 180 + loop_phase_deg
  echo "phase_margin_deg = $&pm"
end
let loop_1mhz_db = -1000
meas ac loop_1mhz_db find loop_db at=1e6
if $alive > 0 and loop_1mhz_db > -999
  echo "loop_gain_1mhz_db = $&loop_1mhz_db"
end
if $alive > 0 and loop_at_180_db < 999
  let gm = -loop_at_180_db
  echo "gain_margin_db = $&gm"
end

* amplifier gain as loop gain over the passive feedback factor
let beta = ac1.v(inn)/ac1.v(out)
let amp_db = db(loop/beta)
let amp_unity_hz = -1
meas ac amp_unity_hz when amp_db=0 fall=1
if $alive > 0 and amp_unity_hz > 0
  let gbw = amp_unity_hz/1e6
  echo "gbw_mhz = $&gbw"
end

* filter response from the network source
alter vnet acmag=1
ac dec 40 1e5 1e8
alter vnet acmag=0
let out_db = db(v(out))
let out_1mhz_db = -1000
let out_11mhz_db = -1000
meas ac out_1mhz_db find out_db at=1e6
meas ac out_11mhz_db find out_db at=11e6
if out_1mhz_db > -999
  echo "gain_1mhz_db = $&out_1mhz_db"
end
if out_1mhz_db > -999 and out_11mhz_db > -999
  let atten = out_1mhz_db - out_11mhz_db
  echo "atten_11mhz_db = $&atten"
end

* supply to output, worst case in the mixing band
alter vsup acmag=1
ac dec 40 1e5 1e8
alter vsup acmag=0
let f = real(frequency)
let inband = (f ge 1.5e6) and (f le 3.5e6)
let supply_db = db(v(out)/v(vdd)) - 1000*(1 - inband)
let worst = vecmax(supply_db)
if worst > -500
  let psrr = -worst
  echo "psrr_db = $&psrr"
end
rusage all
.endc
.end
