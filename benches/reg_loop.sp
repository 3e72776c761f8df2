MARIS regulator loop gain, output impedance and supply rejection under the drivers, strings and ring

* The extracted network ties its string nodes into one mesh, which the
* default sparse solver fills in badly.
.option klu

* supply and bench reference
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vreference reference 0 0.55
rreference reference vref 1k

* One regulator with everything that hangs on VREG in the macro. The drivers
* sit in their mean state: Q2 and Q3 low put P2 and P3 at VREG, and the 15-
* and 13-unit strings then draw half of what all five strings would, which is
* the mean of the staircase. The strings end at X, which the lowpass holds at
* its DC level through R2 from node A, where the amplifier keeps VREF.
.subckt regulated vdd vref en vreg
xbias vdd 0 ib_amp ib_ldo ib_iref bias
* the amplifier's bias input, the diode unit of the hc bench
xampload ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xldo vdd 0 vref ib_ldo vreg ldo
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref 0 0 0 0 vdd idac ring_dac
xring vreg 0 idac en osc ring
xshift vdd vreg 0 osc clk12 lshift
* 30 fF of logic input on CLK12, as in the ring bench
xclkload clk12 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
xdrivers vdd vreg 0 vdd 0 0 vdd vdd p1 p2 p3 p4 p5 drivers
xnet 0 p1 p2 p3 p4 p5 x rnet
* the lowpass's C1 (9.58 pF) and R2 (40 kOhm)
xlowpass_c1 x 0 cap_cmim w=79.5u l=79.5u m=1
xlowpass_r2 x a 0 rppd w=1e-6 l=155.43e-6 m=1 b=0
vlowpass a 0 dc 0.55
.ends

* The loop closes inside the cell. Holding its feedback node at AC ground
* with a large capacitor opens the loop for AC and keeps the DC point, and
* shorting VREG breaks every path around the loop, so Blackman's relation
* gives the return ratio as Z_open / Z_closed - 1. The capacitor starts at
* 1 aF, against the node's own 5 fF of wiring, and is raised to 1 F for the
* open run.

* Ring stopped, its enable low. With the enable high the operating point
* leaves the five starved stages at their switching threshold, where they
* draw their starved current with both devices on (0.444 V on every stage at
* tt). That stands for the ring mid-edge, when every stage conducts, rather
* than for its time average.
xstopped vdd vref 0 vreg_stopped regulated
iprobe_stopped 0 vreg_stopped dc 0 ac 1
cbreak_stopped xstopped.xldo.feedback 0 1e-18

xrunning vdd vref vreg_running vreg_running regulated
iprobe_running 0 vreg_running dc 0 ac 1
cbreak_running xrunning.xldo.feedback 0 1e-18

* A shunt of 1 pS on every node, far below any conductance that matters here,
* keeps the first Newton steps from a singular matrix in the network's mesh,
* which otherwise sent the operating point through gmin and source stepping.
.option rshunt=1e12

.control
* Every ac run repeats the operating point, the larger part of this bench's
* cost, so the closed run gives both the return ratio and Z_out.
ac dec 100 1k 1G
foreach state stopped running
  let closed$state = v(vreg_$state)
end
alter cbreak_stopped c=1
alter cbreak_running c=1
ac dec 100 1k 1G
let points = length(frequency)
foreach state stopped running
  let opened = v(vreg_$state)
  let ratio = opened / ac1.closed$state - 1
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
      echo "phase_margin_deg_$state = $&margin"
    else
      echo "return ratio with the ring $state starts at $&phase[0] deg"
    end
  else
    echo "no unity-gain crossing with the ring $state"
  end
end
alter cbreak_stopped c=1e-18
alter cbreak_running c=1e-18

* output impedance over the band where the staircase has its harmonics
setplot ac1
let band = (frequency ge 1e6) and (frequency le 3e6)
foreach state stopped running
  let zout = vecmax(band * abs(closed$state))
  echo "zout_ohm = $&zout"
  echo "zout_ohm_$state = $&zout"
end

* supply rejection
alter iprobe_stopped acmag=0
alter iprobe_running acmag=0
alter vsupply acmag=1
ac lin 1 2.5e6 2.5e6
foreach state stopped running
  let rejection = -db(v(vreg_$state) / v(vdd))
  echo "psrr_db = $&rejection"
  echo "psrr_db_$state = $&rejection"
end
rusage all
.endc
.end
