MARIS start-up of the self-biased blocks from a supply ramp

* supply and bench reference, ramped together
.param ramp=10u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vreference reference 0 pwl(0 0 {ramp} 0.55)
rreference reference vref 1k

* bias with its consumers' diode loads
xbias vdd 0 ib_amp ib_ldo ib_iref bias
vsense_amp ib_amp diode_amp 0
vsense_ldo ib_ldo diode_ldo 0
xload_amp diode_amp diode_amp 0 0 sg13_lv_nmos w=2u l=2u ng=1

* ring reference: iref, and the DAC at code 16 into the ring's own diode
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref 0 0 0 0 vdd idac ring_dac
vsense_ring idac diode_ring 0
xload_ring diode_ring diode_ring 0 0 sg13_lv_nmos w=4u l=1u ng=1

* regulator with a 30 uA rppd stand-in for the ring and drivers
xldo vdd 0 vref diode_ldo vreg ldo
xload_vreg vreg 0 0 rppd w=1e-6 l=114e-6 m=1 b=0

.control
* The locked 10 us ramp first, then the 2 us ramp of the chip bench and the
* integration rule, each followed by 20 us and 10 us of settling.
let ramps = vector(2)
let ramps[0] = 10e-6
let ramps[1] = 2e-6
let settled = vector(2)
let run = 0
while run < 2
  if run = 0
    tran 10n 30u
  else
    alterparam ramp=2u
    reset
    tran 10n 12u
  end
  let ramp_end = ramps[run]
  let last = length(time) - 1

  * watched quantities over the level at which each counts as running
  let amp_bias = i(vsense_amp) / 0.5u
  let ldo_bias = i(vsense_ldo) / 0.5u
  let ring_current = i(vsense_ring) / 1u
  let regulated = v(vreg) / 0.7

  let settle = 0
  let running = 1
  foreach quantity amp_bias ldo_bias ring_current regulated
    let watched = $quantity
    let final = watched[last]
    if final < 1
      let running = 0
    end
    let outside = abs(watched - final) gt (0.01 * final)
    let latest = vecmax(outside * time) - ramp_end
    if latest > settle
      let settle = latest
    end
  end

  if running
    let settled[run] = settle * 1e6
  else
    let settled[run] = -1
    echo "a watched quantity ended below its running level after the $&ramp_end s ramp"
  end
  let run = run + 1
end

if settled[0] >= 0
  let settle_us = settled[0]
  echo "settle_us = $&settle_us"
end
if settled[1] >= 0
  let settle_fast_us = settled[1]
  echo "settle_fast_us = $&settle_fast_us"
end
rusage all
.endc
.end
