chip_early_reset: the chip bench with RST_N released at 2.5 us, before the regulated rail settles
.include spice/johnson6.spice
.include spice/lpf.spice
.include spice/maris.spice

* supply ramp in 2 us, 30 mVpp at 2.5 MHz on it from the start
VSUP vramp 0 pwl(0 0 2u {vdd})
VTONE vsupply vramp sin(0 15m 2.5meg)
RSUP vsupply vdd 1
* bypass at the supply pin; without it mismatch runs stall on driver edges
CBYP vdd 0 200p

* reference ramp with the supply
VREFS vrefs 0 pwl(0 0 2u 0.55)
RREF vrefs vref 1k

* bench clock, and reset released 0.5 us after the end of the ramp
VCLK clks 0 pulse(0 {vdd} 2u 1n 1n 124n 250n)
RCLK clks clk4m 200
VRST rsts 0 pwl(0 0 2.5u 0 2.501u {vdd})
RRST rsts rst_n 200

* trim search, compiled with its co-simulation top
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_search.vvp"]
ABRIN [clk4m rst_n clk12] [dclk4m drst_n dclk12] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
ALOGIC [dclk4m drst_n dclk12] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone dcount] trim_logic
* an unknown output shows as mid-supply, so it cannot pass for a valid level
ABROUT [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone dcount] [trims4 trims3 trims2 trims1 trims0 done counts] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
RT4 trims4 trim4 500
RT3 trims3 trim3 500
RT2 trims2 trim2 500
RT1 trims1 trim1 500
RT0 trims0 trim0 500
RCNT counts count_rn 500

* macro and ADC input
Xdut vdd 0 vref count_rn trim0 trim1 trim2 trim3 trim4 clk12 out maris
RADC out 0 50k
CADC out 0 2p

.save v(vsupply) v(rst_n) v(out) v(clk12) v(done) v(count_rn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(VSUP)
.save v(xdut.vreg)
.save v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6)
* The extracted network gives every rppd body a node of its own coupled to
* its neighbours, which the default sparse solver fills in badly.
.option klu

.control
* RST_N at 2.5 us, DONE about 25.4 us later, then 1.5 us of settling and 4
* periods at the slowest frequency the frequency row allows (0.96 MHz)
tran 2n 34.6u 0 2n
rusage all

* figures only from a run that reached its end, at half the supply's level
let finished = time[length(time) - 1] ge 34.59u
if finished
  meas tran supply_late avg v(vsupply) from=27.5u to=34.5u
  let half = 0.5 * supply_late

  * ring start-up: fourth CLK12 edge, from the start of the supply ramp
  meas tran clk12_running when v(clk12)=$&half rise=4
  let clk12_start_us = clk12_running * 1e6
  echo "clk12_start_us = $&clk12_start_us"

  * search result and its time
  meas tran b4 find v(trim4) at=34.5u
  meas tran b3 find v(trim3) at=34.5u
  meas tran b2 find v(trim2) at=34.5u
  meas tran b1 find v(trim1) at=34.5u
  meas tran b0 find v(trim0) at=34.5u
  let code = 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  echo "trim_code = $&code"
  let done_at = 0
  meas tran done_at when v(done)=$&half rise=1
  if done_at > 2.5u

    * counter held quiet through the search: highest Q1 from the first window to DONE
    let searching = (time gt 4.5u) * (time lt done_at)
    let search_q1_v = vecmax(v(xdut.q1) * searching)
    echo "search_q1_v = $&search_q1_v"
    let done_us = (done_at - 2.5u) * 1e6
    echo "done_us = $&done_us"

    * whole-run vectors for maris.measure, which takes the figures after DONE,
    * the reset margin and the counter states from them
    let outw = v(out)
    let donew = v(done)
    let powerw = -v(vsupply) * i(VSUP)
    let vregw = v(xdut.vreg)
    let resetw = v(rst_n)
    let supplyw = v(vsupply)
    let q1w = v(xdut.q1)
    let q2w = v(xdut.q2)
    let q3w = v(xdut.q3)
    let q4w = v(xdut.q4)
    let q5w = v(xdut.q5)
    let q6w = v(xdut.q6)
    wrdata out.txt outw donew powerw vregw resetw supplyw q1w q2w q3w q4w q5w q6w
  end
end
.endc
.end
