MARIS regulator loop gain, output impedance and supply rejection

* supply and bench reference
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vreference reference 0 0.55
rreference reference vref 1k

* The ring and driver load is stood in for by rppd resistors that draw its DC
* current at 0.88 V (light 10 uA, heavy 60 uA). The resistor adds an output
* conductance that the real load lacks, which matters only well below crossover.
.param load_light = 342e-6
.param load_heavy = 57e-6

* The loop closes inside the cell, so each load state has a second copy whose
* feedback node is held at AC ground by a large capacitor. That opens the loop
* for AC and keeps the DC point. Shorting VREG breaks every path around the
* loop, so Blackman's relation gives the return ratio as Z_open / Z_closed - 1.

* light load
xbias_light vdd 0 ib_open_light ib_light ib_spare_light bias
xdiode_light ib_spare_light ib_spare_light 0 0 sg13_lv_nmos w=2u l=2u ng=1
xldo_light vdd 0 vref ib_light vreg_light ldo
xload_light vreg_light 0 0 rppd w=1e-6 l={load_light} m=1 b=0
iprobe_light 0 vreg_light dc 0 ac 1
xldo_open_light vdd 0 vref ib_open_light vopen_light ldo
xload_open_light vopen_light 0 0 rppd w=1e-6 l={load_light} m=1 b=0
iprobe_open_light 0 vopen_light dc 0 ac 1
cbreak_light xldo_open_light.feedback 0 1

* heavy load
xbias_heavy vdd 0 ib_open_heavy ib_heavy ib_spare_heavy bias
xdiode_heavy ib_spare_heavy ib_spare_heavy 0 0 sg13_lv_nmos w=2u l=2u ng=1
xldo_heavy vdd 0 vref ib_heavy vreg_heavy ldo
xload_heavy vreg_heavy 0 0 rppd w=1e-6 l={load_heavy} m=1 b=0
iprobe_heavy 0 vreg_heavy dc 0 ac 1
xldo_open_heavy vdd 0 vref ib_open_heavy vopen_heavy ldo
xload_open_heavy vopen_heavy 0 0 rppd w=1e-6 l={load_heavy} m=1 b=0
iprobe_open_heavy 0 vopen_heavy dc 0 ac 1
cbreak_heavy xldo_open_heavy.feedback 0 1

.control
op
echo "vreg_light_v = $&v(vreg_light)"
echo "vreg_heavy_v = $&v(vreg_heavy)"

* return ratio
ac dec 40 1k 1G
let points = length(frequency)
foreach state light heavy
  let closed = v(vreg_$state)
  let opened = v(vopen_$state)
  let ratio = opened / closed - 1
  let magnitude = db(ratio)
  let phase = 180 / pi * cph(ratio)

  * first unity-gain crossing from above, interpolated in dB
  let margin = 0
  let found = 0
  let index = 1
  while index < points
    if found = 0
      if magnitude[index - 1] >= 0
        if magnitude[index] < 0
          let share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
          let crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
          let margin = 180 + crossing
          let found = 1
        end
      end
    end
    let index = index + 1
  end

  * a loop that starts inverted or never crosses gives no figure
  if found = 1
    if abs(phase[0]) < 30
      echo "phase_margin_deg = $&margin"
    else
      echo "return ratio of the $state load starts at $&phase[0] deg"
    end
  else
    echo "no unity-gain crossing at the $state load"
  end
end

* output impedance over the band where the staircase has its harmonics
ac lin 81 1e6 3e6
foreach state light heavy
  let zout = vecmax(abs(v(vreg_$state)))
  echo "zout_ohm = $&zout"
end

* supply rejection
alter iprobe_light acmag=0
alter iprobe_heavy acmag=0
alter iprobe_open_light acmag=0
alter iprobe_open_heavy acmag=0
alter vsupply acmag=1
ac lin 1 2.5e6 2.5e6
foreach state light heavy
  let rejection = -db(v(vreg_$state) / v(vdd))
  echo "psrr_db = $&rejection"
end
rusage all
.endc
.end
