MARIS start-up of the self-biased blocks from a supply ramp, under the drivers, strings and ring

* supply and bench reference, ramped together
.param ramp=10u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vreference reference 0 pwl(0 0 {ramp} 0.55)
rreference reference vref 1k

* bias, with the amplifier's bias input as a diode, and the ldo
xbias vdd 0 ib_amp ib_ldo ib_iref bias
vsense_amp ib_amp diode_amp 0
xload_amp diode_amp diode_amp 0 0 sg13_lv_nmos w=2u l=2u ng=1
vsense_ldo ib_ldo sense_ldo 0
xldo vdd 0 vref sense_ldo vreg ldo

* ring at code 16 with its reference, DAC and level shifter
xiref vdd 0 vref ib_iref pref iref
xdac vdd 0 pref 0 0 0 0 vdd idac ring_dac
vsense_ring idac sense_ring 0
xring vreg 0 sense_ring en osc ring
xshift vdd vreg 0 osc clk12 lshift
* 30 fF of logic input on CLK12, as in the ring bench
xclkload clk12 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1

* The enable follows VREG, as in the macro, from ring_on on. The running
* ring sets the cost of this bench, so on both ramps it starts only 0.5 us
* before the ramp ends. Its own start then falls closer to the ramp's end
* than in the macro, where it starts as VREG rises. Starting it 0.3 us later
* already moves settle_us at ss_cold from 0.38 to 0.31 us.
.param ring_on=9.5u
vgate gate 0 pwl(0 0 {ring_on+1n} 0 {ring_on+2n} 1)
ben en 0 v = v(vreg) * v(gate)

* Drivers in their mean state: Q2 and Q3 low put P2 and P3 at VREG, which
* draws half the current of all five strings, the staircase's mean. The
* strings end at X, which the lowpass holds at its DC level through R2 from
* node A, where the amplifier keeps VREF.
xdrivers vdd vreg 0 vdd 0 0 vdd vdd p1 p2 p3 p4 p5 drivers
xnet 0 p1 p2 p3 p4 p5 x rnet
* the lowpass's C1 (9.58 pF) and R2 (40 kOhm)
xlowpass_c1 x 0 cap_cmim w=79.5u l=79.5u m=1
xlowpass_r2 x a 0 rppd w=1e-6 l=155.43e-6 m=1 b=0
vlowpass a 0 pwl(0 0 {ramp} 0.55)

* The extracted network ties its string nodes into one mesh, which the
* default sparse solver fills in badly.
.option klu

.control
save i(vsense_amp) i(vsense_ldo) i(vsense_ring) v(vreg) v(clk12)

* The locked 10 us ramp, then the 2 us ramp of the chip bench and the
* integration rule. settle_us and settle_fast_us: maris.blocks startup.
* Keep both stop times: at ss_cold VREG still creeps up at the end, and the
* final value is the last ring period's mean, so a record cut to 11.0 us
* gives a settle_us 0.09 us shorter.
tran 10n 11.2u 0 50n
rusage all
wrdata slow.txt i(vsense_amp) i(vsense_ldo) i(vsense_ring) v(vreg) v(clk12)

alterparam ramp=2u
alterparam ring_on=1.5u
reset
tran 10n 4u 0 50n
rusage all
wrdata fast.txt i(vsense_amp) i(vsense_ldo) i(vsense_ring) v(vreg) v(clk12)
.endc
.end
