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
     - reference from a source of 1 kOhm or less, gate loads only; sets
       VREG (0.88 V), the ring current and the output common mode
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
     - 0.55 V from a source of 1 kOhm or less, settled with VDD
   * - Load on OUT
     - 2 pF in parallel with 50 kOhm to VSS
   * - CLK4M
     - 4 MHz during the search, VDD logic levels

Results
-------

Every figure below comes from the CI run of commit f69a4f1 (``bash .ci/run``
in a fresh clone with FARM_NGSPICE=0, pinned to two cores), except the hc
row on schematics, which comes from ``signoff sim signoff/maris.toml hc
--schematic`` at each corner on commit 19be2dd, whose circuits and benches
are those of f69a4f1 (session build of ngspice). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-20 C, rppd and MIM wcs) and ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs).
The drivers and the resistor network are extracted from their layouts in
every bench, and the other blocks are simulated from their schematics with
estimated wire loads. A limit marked (spec) is the specification's, one
marked (own) is a row of our own that CI holds as well, and a figure
without a limit is printed for the record.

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
     - 1.30
     - 0.08
     - 0.47
     - chip
   * - DONE after RST_N rises, us
     - 30 or less (spec)
     - 25.5
     - 25.5
     - 25.5
     - chip
   * - Trim code chosen
     -
     - 10
     - 22
     - 8
     - chip
   * - Amplitude, mVpp
     - 340 to 460 (spec)
     - 401.5
     - 391.2
     - 404.0
     - chip
   * - THD, harmonics 2 to 13, dBc
     - -50 or better (spec)
     - -63.33
     - -67.10
     - -59.50
     - chip
   * - Supply spur from 30 mVpp at 2.5 MHz, dBc
     - -45 or lower (spec)
     - -55.56
     - -57.11
     - -55.12
     - chip
   * - Power, uW
     - 600 or less (spec)
     - 252.5
     - tt only, as specified
     - tt only, as specified
     - chip
   * - Reset margin after VREG settles, us
     - 0 or more (own)
     - 2.17
     - 1.86
     - 2.39
     - chip
   * - Fourth CLK12 edge from the start of the ramp, us
     - 4 or less (own)
     - 1.72
     - 2.22
     - 1.57
     - chip
   * - Illegal counter states after DONE
     - 0 (own)
     - 0
     - 0
     - 0
     - chip
   * - THD of the cancellation path, schematic drivers and network, dBc
     -
     - -62.39
     - -66.56
     - -58.83
     - hc
   * - THD of the cancellation path, extracted drivers and network, dBc
     - -50 or better (spec)
     - -62.13
     - -66.35
     - -58.54
     - hc
   * - THD, worst of 30 mismatch samples, dBc
     - -45 or better (spec)
     - -61.83
     - tt only, as specified
     - tt only, as specified
     - hc
   * - Filter amplifier phase margin, deg
     - 55 or more (spec)
     - 63.2
     - 70.5
     - 56.5
     - amp_loop
   * - Filter loop gain at 1 MHz, dB
     - 20 or more (own)
     - 24.9
     - 20.6
     - 28.7
     - amp_loop
   * - Regulator phase margin, worst load, deg
     - 45 or more (spec)
     - 71.8
     - 72.9
     - 72.3
     - reg_loop
   * - Regulator abs(Z_out), 1 to 3 MHz, worst load, Ohm
     -
     - 99
     - 117
     - 86
     - reg_loop
   * - Reference loop phase margin, deg
     - 45 or more (spec)
     - 59.5
     - 66.7
     - 51.5
     - iref_loop
   * - Start-up after a 10 us ramp, us
     - 10 or less (spec)
     - 0.218
     - 0.381
     - 0.178
     - startup
   * - Start-up after a 2 us ramp, us
     - 1.5 or less (own)
     - 0.883
     - 1.197
     - 0.651
     - startup
   * - Ring at code 2, MHz
     - below 12 (own)
     - 10.42
     - 8.64
     - 10.53
     - ring
   * - Ring at code 16, MHz
     -
     - 13.37
     - 11.02
     - 13.89
     - ring
   * - Ring at code 29, MHz
     - above 12 (own)
     - 15.99
     - 13.14
     - 16.94
     - ring
   * - Largest DAC step, %
     - 2.5 or less (own)
     - 2.19
     - 2.11
     - 2.39
     - ring
   * - CLK12 duty cycle, %
     - 45 to 55 (own)
     - 50.3
     - 49.8
     - 50.0
     - ring
   * - Model THD against hc, dB
     - 3 or less (spec)
     - 0.26
     - tt only, as specified
     - tt only, as specified
     - model
   * - Model THD, dBc
     - -62 or better (own)
     - -62.39
     - tt only, as with the model agreement
     - tt only, as with the model agreement
     - model
   * - Model SFDR, dB
     - 60 or more (spec, stretch)
     - 65.2
     - tt only, as specified
     - tt only, as specified
     - model

The layout costs 0.2 to 0.3 dB of THD against the schematics. The trim
logic passes every case of its testbench and its reset test, and the stock
flow routes it with 0 violations,
18.47 ns of setup slack and
0.116 ns of hold slack at the worse of its slow and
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
     - 85.7 nV/sqrt(Hz)
   * - 10 kHz to 5 MHz, and the SNR it gives
     - 163.4 uVrms, 58.7 dB
   * - 10 kHz to 100 MHz, and the SNR it gives
     - 361.1 uVrms, 51.8 dB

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
  output common mode, and it sees gate loads only. Supply noise couples
  into it through the capacitance of those gates, so it must be driven
  from 1 kOhm or less, as every testbench drives it.
* Without CLK4M the search never starts. DONE stays low, the DAC holds code
  16 and the counter runs at once, so OUT carries an untrimmed sine
  (code 16 gives 1.114 MHz at tt).
* A reset during the search restarts it. A ring that stops during the
  search counts zero edges, so the remaining bits stay set.
* OUT is specified into 2 pF in parallel with 50 kOhm, and the filter
  loop's stability was shown with that load only (phase margin
  56.5 degrees at ff_hot, the least of the three corners).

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
