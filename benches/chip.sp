chip: whole circuit from a supply ramp with a supply tone, trim search in co-simulation, ADC load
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

* bench clock, and reset released 3 us after supply and reference settle
VCLK clks 0 pulse(0 {vdd} 2u 1n 1n 124n 250n)
RCLK clks clk4m 200
VRST rsts 0 pwl(0 0 5u 0 5.001u {vdd})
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

.save v(vsupply) v(out) v(clk12) v(done) v(count_rn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(VSUP)
.save v(xdut.vreg)
.save v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6)
* The extracted network gives every rppd body a node of its own coupled to
* its neighbours, which the default sparse solver fills in badly.
.option klu

.control
* RST_N at 5 us, DONE about 25.4 us later, then 1.5 us of settling and 4
* periods at the slowest frequency the frequency row allows (0.96 MHz)
tran 2n 36.6u 0 2n
rusage all

* figures only from a run that reached its end, at half the supply's level
let finished = time[length(time) - 1] ge 36.59u
if finished
  meas tran supply_late avg v(vsupply) from=30u to=36.5u
  let half = 0.5 * supply_late

  * ring start-up: fourth CLK12 edge, from the start of the supply ramp
  meas tran clk12_running when v(clk12)=$&half rise=4
  let clk12_start_us = clk12_running * 1e6
  echo "clk12_start_us = $&clk12_start_us"

  * reset after the regulated rail settled, within 1% for good
  let railv = v(xdut.vreg)
  meas tran rail_at_reset find railv at=4.9u
  let outside = abs(railv - rail_at_reset) gt (0.01 * rail_at_reset)
  let before = time lt 4.9u
  let latest = vecmax(outside * before * time)
  let reset_margin_us = (5u - latest) * 1e6
  echo "reset_margin_us = $&reset_margin_us"

  * search result and its time
  meas tran b4 find v(trim4) at=36.5u
  meas tran b3 find v(trim3) at=36.5u
  meas tran b2 find v(trim2) at=36.5u
  meas tran b1 find v(trim1) at=36.5u
  meas tran b0 find v(trim0) at=36.5u
  let code = 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  echo "trim_code = $&code"
  let done_at = 0
  meas tran done_at when v(done)=$&half rise=1
  if done_at > 5u

    * counter held quiet through the search: highest Q1 from the first window to DONE
    let searching = (time gt 7u) * (time lt done_at)
    let search_q1_v = vecmax(v(xdut.q1) * searching)
    echo "search_q1_v = $&search_q1_v"
    let done_us = (done_at - 5u) * 1e6
    echo "done_us = $&done_us"

    * counter states after DONE: a legal Johnson state has at most one boundary
    let illegal = 0
    let sample = 0
    while sample < 24
      let at = done_at + 0.3u + sample * 0.237u
      let bits = 0 * vector(6)
      let n = 1
      while n < 7
        meas tran level find v(xdut.q$&n) at=$&at
        let bits[n - 1] = level gt half
        let n = n + 1
      end
      let boundaries = 0
      let n = 0
      while n < 5
        let boundaries = boundaries + (bits[n] ne bits[n + 1])
        let n = n + 1
      end
      if boundaries > 1
        let illegal = illegal + 1
      end
      let sample = sample + 1
    end
    echo "counter_illegal_states = $&illegal"

    * OUT, DONE, supply power and VREG for the figures over the window after DONE
    let outw = v(out)
    let donew = v(done)
    let powerw = -v(vsupply) * i(VSUP)
    let vregw = v(xdut.vreg)
    wrdata out.txt outw donew powerw vregw
  end
end
.endc
.end
