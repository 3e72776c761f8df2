chip_count_release: the chip bench with the counter released 1 us after RST_N by a stand-in for the search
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

* code 10 and the release of COUNT_RN from tests/cases/count_release.sv
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/count_release.vvp"]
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
* the first counter cycles, where every coarser setting of reltol or trtol
* stopped a whole run; a setting under trial goes in as one more .option line
tran 2n 7u 0 2n
rusage all
let finished = time[length(time) - 1] ge 6.99u
echo "finished = $&finished"
.endc
.end
