MARIS datasheet
===============

MARIS is a 1 MHz sine source of 400 mVpp for the power-up self-test of a
sensor chip's readout channel. It drives the channel's ADC input (2 pF in
parallel with 50 kOhm) directly and is built on IHP SG13G2 with sg13_lv
devices only.

The sine comes from harmonic cancellation. A current-starved ring oscillator
on a regulated rail runs at 12 MHz, trimmed at start-up by a five-bit current
DAC and a successive-approximation search in logic. It clocks a six-stage
Johnson counter, whose outputs are square waves 30 degrees apart. Five
drivers on the regulated rail VREG feed the reference phase and the pairs at
plus and minus 30 and 60 degrees into rppd strings of 13, 15 and 26 units,
which weight them 1, sqrt(3)/2 and 1/2 and so cancel harmonics 3, 5, 7 and
9 at their common node. The strings are the input resistors of an inverting
third-order lowpass near 1.7 MHz around a two-stage Miller amplifier with a
class-AB output, which removes harmonics 11 and 13 and everything above.

.. code-block:: text

    VDD, VREF --[bias, iref, ldo]-- VREG
    CLK4M, RST_N --[trim_search]-- TRIM[4:0] --[ring_dac, ring, lshift]-- CLK12
    CLK12 --[johnson6]-- Q1..Q5 --[drivers]-- P1..P5 --[rnet]-- X --[lpf]-- OUT

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - analog supply, may be shared with noisy digital logic
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - input
     - 0.55 V
     - reference, gate loads only; sets VREG (0.88 V), the ring current and
       the output common mode
   * - CLK4M
     - input
     - VDD logic
     - 4 MHz clock of the trim search
   * - RST_N
     - input
     - VDD logic
     - asynchronous reset, active low
   * - OUT
     - output
     - 0.60 V, 400 mVpp
     - sine into the ADC input
   * - DONE
     - output
     - VDD logic
     - high once the trim search has finished

TRIM[4:0], COUNT_RN and CLK12 run between the analog macro and the trim
logic and are not pins of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.08 to 1.32 V, with up to 30 mVpp of ripple at 2.5 MHz
   * - Temperature
     - -20 to 85 C
   * - VREF
     - 0.55 V, settled with VDD
   * - Load on OUT
     - 2 pF in parallel with 50 kOhm to VSS
   * - CLK4M
     - 4 MHz during the search, VDD logic levels

Results
-------

Every figure below comes from the CI run of commit @CI@ (``bash .ci/run``
in a fresh clone with FARM_NGSPICE=0), except the hc row on schematics,
which comes from ``signoff sim signoff/maris.toml hc --schematic`` at each
corner on the same commit. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-20 C, rppd and MIM wcs) and ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs).
The drivers and the resistor network are extracted from their layouts in
every bench, and the other blocks are simulated from their schematics with
estimated wire loads. A limit marked (spec) is the specification's, one
marked (own) is a row of our own that CI holds as well, and a figure
without a limit is printed for the record. A blank cell is a row taken at
tt only, as specified.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Frequency error after trim, %
     - 4 or less (spec)
     - {{chip.freq_error_pct@tt|.2f}}
     - {{chip.freq_error_pct@ss_cold|.2f}}
     - {{chip.freq_error_pct@ff_hot|.2f}}
     - chip
   * - DONE after RST_N rises, us
     - 30 or less (spec)
     - {{chip.done_us@tt|.1f}}
     - {{chip.done_us@ss_cold|.1f}}
     - {{chip.done_us@ff_hot|.1f}}
     - chip
   * - Trim code chosen
     -
     - {{chip.trim_code@tt|.0f}}
     - {{chip.trim_code@ss_cold|.0f}}
     - {{chip.trim_code@ff_hot|.0f}}
     - chip
   * - Amplitude, mVpp
     - 340 to 460 (spec)
     - {{chip.amplitude_mvpp@tt|.1f}}
     - {{chip.amplitude_mvpp@ss_cold|.1f}}
     - {{chip.amplitude_mvpp@ff_hot|.1f}}
     - chip
   * - THD, harmonics 2 to 13, dBc
     - -50 or better (spec)
     - {{chip.thd_dbc@tt|.2f}}
     - {{chip.thd_dbc@ss_cold|.2f}}
     - {{chip.thd_dbc@ff_hot|.2f}}
     - chip
   * - Supply spur from 30 mVpp at 2.5 MHz, dBc
     - -45 or lower (spec)
     - {{chip.spur_dbc@tt|.2f}}
     - {{chip.spur_dbc@ss_cold|.2f}}
     - {{chip.spur_dbc@ff_hot|.2f}}
     - chip
   * - Power, uW
     - 600 or less (spec)
     - {{chip.power_uw@tt|.1f}}
     -
     -
     - chip
   * - Reset margin after VREG settles, us
     - 0 or more (own)
     - {{chip.reset_margin_us@tt|.2f}}
     - {{chip.reset_margin_us@ss_cold|.2f}}
     - {{chip.reset_margin_us@ff_hot|.2f}}
     - chip
   * - Fourth CLK12 edge from the start of the ramp, us
     - 4 or less (own)
     - {{chip.clk12_start_us@tt|.2f}}
     - {{chip.clk12_start_us@ss_cold|.2f}}
     - {{chip.clk12_start_us@ff_hot|.2f}}
     - chip
   * - Illegal counter states after DONE
     - 0 (own)
     - {{chip.counter_illegal_states@tt|.0f}}
     - {{chip.counter_illegal_states@ss_cold|.0f}}
     - {{chip.counter_illegal_states@ff_hot|.0f}}
     - chip
   * - THD of the cancellation path, schematic drivers and network, dBc
     -
     - -62.36
     - -66.53
     - -58.86
     - hc
   * - THD of the cancellation path, extracted drivers and network, dBc
     - -50 or better (spec)
     - {{hc.thd_dbc@tt|.2f}}
     - {{hc.thd_dbc@ss_cold|.2f}}
     - {{hc.thd_dbc@ff_hot|.2f}}
     - hc
   * - THD, worst of 30 mismatch samples, dBc
     - -45 or better (spec)
     - {{hc.thd_dbc@tt_samples|.2f}}
     -
     -
     - hc
   * - Filter amplifier phase margin, deg
     - 55 or more (spec)
     - {{amp_loop.phase_margin_deg@tt|.1f}}
     - {{amp_loop.phase_margin_deg@ss_cold|.1f}}
     - {{amp_loop.phase_margin_deg@ff_hot|.1f}}
     - amp_loop
   * - Filter loop gain at 1 MHz, dB
     - 20 or more (own)
     - {{amp_loop.loop_gain_1mhz_db@tt|.1f}}
     - {{amp_loop.loop_gain_1mhz_db@ss_cold|.1f}}
     - {{amp_loop.loop_gain_1mhz_db@ff_hot|.1f}}
     - amp_loop
   * - Regulator phase margin, worst load, deg
     - 45 or more (spec)
     - {{reg_loop.phase_margin_deg@tt|.1f}}
     - {{reg_loop.phase_margin_deg@ss_cold|.1f}}
     - {{reg_loop.phase_margin_deg@ff_hot|.1f}}
     - reg_loop
   * - Regulator abs(Z_out), 1 to 3 MHz, worst load, Ohm
     -
     - {{reg_loop.zout_ohm@tt|.0f}}
     - {{reg_loop.zout_ohm@ss_cold|.0f}}
     - {{reg_loop.zout_ohm@ff_hot|.0f}}
     - reg_loop
   * - Reference loop phase margin, deg
     - 45 or more (spec)
     - {{iref_loop.phase_margin_deg@tt|.1f}}
     - {{iref_loop.phase_margin_deg@ss_cold|.1f}}
     - {{iref_loop.phase_margin_deg@ff_hot|.1f}}
     - iref_loop
   * - Start-up after a 10 us ramp, us
     - 10 or less (spec)
     - {{startup.settle_us@tt|.3f}}
     - {{startup.settle_us@ss_cold|.3f}}
     - {{startup.settle_us@ff_hot|.3f}}
     - startup
   * - Start-up after a 2 us ramp, us
     - 1.5 or less (own)
     - {{startup.settle_fast_us@tt|.3f}}
     - {{startup.settle_fast_us@ss_cold|.3f}}
     - {{startup.settle_fast_us@ff_hot|.3f}}
     - startup
   * - Ring at code 2, MHz
     - below 12 (own)
     - {{ring.f_code2_mhz@tt|.2f}}
     - {{ring.f_code2_mhz@ss_cold|.2f}}
     - {{ring.f_code2_mhz@ff_hot|.2f}}
     - ring
   * - Ring at code 16, MHz
     -
     - {{ring.f_code16_mhz@tt|.2f}}
     - {{ring.f_code16_mhz@ss_cold|.2f}}
     - {{ring.f_code16_mhz@ff_hot|.2f}}
     - ring
   * - Ring at code 29, MHz
     - above 12 (own)
     - {{ring.f_code29_mhz@tt|.2f}}
     - {{ring.f_code29_mhz@ss_cold|.2f}}
     - {{ring.f_code29_mhz@ff_hot|.2f}}
     - ring
   * - Largest DAC step, %
     - 2.5 or less (own)
     - {{ring.lsb_max_pct@tt|.2f}}
     - {{ring.lsb_max_pct@ss_cold|.2f}}
     - {{ring.lsb_max_pct@ff_hot|.2f}}
     - ring
   * - CLK12 duty cycle, %
     - 45 to 55 (own)
     - {{ring.duty_pct@tt|.1f}}
     - {{ring.duty_pct@ss_cold|.1f}}
     - {{ring.duty_pct@ff_hot|.1f}}
     - ring
   * - Model THD against hc, dB
     - 3 or less (spec)
     - {{model.thd_error_db@tt|.2f}}
     -
     -
     - model
   * - Model THD, dBc
     - @MODEL_THD_LIMIT@ (own)
     - {{model.model_thd_dbc@tt|.2f}}
     -
     -
     - model
   * - Model SFDR, dB
     - 60 or more (spec, stretch)
     - {{model.sfdr_db@tt|.1f}}
     -
     -
     - model

The layout costs @LAYOUT_COST@ dB of THD against the schematics. The trim
logic passes every case of its testbench and its reset test, and the stock
flow routes it with {{flow.route_violations@tt|.0f}} violations,
{{flow.setup_slack_ns@tt|.2f}} ns of setup slack and
{{flow.hold_slack_ns@tt|.3f}} ns of hold slack at the worse of its slow and
fast corners with a 5% derate.

Output noise
~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of this clocked circuit is an estimate from .noise
at the mean operating point of the filter and the network (model bench,
tt, same run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Estimate at tt
   * - Density at OUT at 1 MHz
     - @NOISE_DENSITY@
   * - 10 kHz to 5 MHz, and the SNR it gives
     - @NOISE_5M@
   * - 10 kHz to 100 MHz, and the SNR it gives
     - @NOISE_100M@

Start-up and trim
-----------------

After VDD and VREF have settled, RST_N must stay low for at least 3 us.
The bias, the ring reference and VREG settle within 1.5 us of the end of a
2 us supply ramp at every corner, so the first count window opens at least
3.5 us after start-up has settled. While RST_N is low the DAC holds code
16, the counter is held in reset and DONE is low.

When RST_N rises the logic tests the five DAC bits from the MSB, counting
both edges of CLK12 over 12 CLK4M cycles (72 edges at exactly 12 MHz). A
count above 72 clears the bit. A sixth window counts the other code of the
pair {c, c+1}, and the logic keeps the code whose count lies nearer 72.
Times are from the first CLK4M edge after RST_N rises.

.. list-table::
   :header-rows: 1

   * - CLK4M cycles
     - Time, us
     - Step
   * - 0 to 7
     - 0 to 2
     - wait, counter held in reset from the first edge
   * - 8 to 19
     - 2 to 5
     - window 1 counts at code 10000
   * - 20 to 21
     - 5 to 5.5
     - drain the synchronisers, then decide the MSB and set the next bit
   * - 22 to 23
     - 5.5 to 6
     - settle the ring at the new code
   * - 24 to 87
     - 6 to 22
     - windows 2 to 5, 16 cycles each (count 12, drain 2, settle 2)
   * - 88 to 99
     - 22 to 25
     - window 6 counts the other code of {c, c+1}
   * - 100 to 101
     - 25 to 25.5
     - drain, keep the nearer code, DONE rises and the counter starts

The code then holds. OUT is quiet during the search and starts at the
trimmed frequency, and OUT and VREG have settled 1.5 us after DONE, which
is where every figure above is taken.

The search reaches codes 0 to 31. The ring runs below 12 MHz at code 2 and
above it at code 29 at every corner, so two codes stay spare at each end.
The largest step between adjacent codes is under 2.5%, and the counting
resolution is one edge in 72 (1.4%).

Integration rules
-----------------

* Hold RST_N low for at least 3 us after VDD and VREF have settled. A
  search started while the bias and VREG are still settling counts a slow
  ring and can lock a code far too fast.
* VREF must be a settled 0.55 V. It sets VREG, the ring current and the
  output common mode, and it sees gate loads only.
* Without CLK4M the search never starts. DONE stays low, the DAC holds code
  16 and the counter runs at once, so OUT carries an untrimmed sine
  (code 16 gives {{ring.f_code16_over12@tt}} MHz at tt).
* A reset during the search restarts it. A ring that stops during the
  search counts zero edges, so the remaining bits stay set.
* OUT is specified into 2 pF in parallel with 50 kOhm, and the filter
  loop's stability was shown with that load only (phase margin
  {{amp_loop.phase_margin_deg@ff_hot|.1f}} degrees at ff_hot, the least of the three corners).

Curves
------

The pictures are made by ``make plots`` (python/maris/plots.py) from the run
folders of the CI run above, and the layouts from ``make layout``.

.. figure:: out_tt.png

   OUT over the window after DONE of the whole-circuit run at tt and its
   harmonics 2 to 13 (chip bench of the run above, drawn core extracted).

.. figure:: corners.png

   THD of the whole circuit and of the harmonic-cancellation path, and the
   frequency error after trim, at each corner (run above).

.. figure:: dac.png

   Ring frequency against DAC code at each corner (ring bench), with the code
   that the search chose in the whole-circuit run (dashed) and the spare
   codes at each end (grey).

.. list-table::

   * - .. image:: drivers_layout.png
     - .. image:: rnet_layout.png

The drawn cells: the five drivers in one row (53.6 by 29.65 um) and the
network of 95 units and 10 dummies in a common-centroid array (44.9 by
97.0 um).
