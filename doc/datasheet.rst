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

Every figure below comes from the CI run of commit 7ee678d (2026-12-21,
``bash .ci/run`` in a fresh clone), except the hc row on schematics, which
comes from ``signoff sim signoff/maris.toml hc --schematic`` at each corner
on the same commit. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C,
rppd and MIM wcs) and ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs). The
drivers and the resistor network are extracted from their layouts in every
bench; the other blocks are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Frequency error after trim
     - 4% or less
     - 0.09
     - 0.36
     - 0.77
     - chip
   * - Trim code chosen
     - 2 to 29
     - 10
     - 23
     - 9
     - chip
   * - Amplitude, mVpp
     - 340 to 460
     - 401.9
     - 390.7
     - 404.0
     - chip
   * - THD, harmonics 2 to 13, dBc
     - -50 or better
     - -63.11
     - -67.23
     - -59.65
     - chip
   * - Supply spur from 30 mVpp at 2.5 MHz, dBc
     - -45 or lower
     - -55.70
     - -56.97
     - -54.90
     - chip
   * - Power, uW
     - 600 or less at tt
     - 252.2
     -
     -
     - chip
   * - THD of the cancellation path, schematic drivers and network, dBc
     -
     - -62.37
     - -66.49
     - -58.88
     - hc
   * - THD of the cancellation path, extracted drivers and network, dBc
     - -50 or better
     - -62.13
     - -66.31
     - -58.60
     - hc
   * - THD, worst of 30 mismatch samples, dBc
     - -45 or better
     - -61.73
     -
     -
     - hc
   * - Filter amplifier phase margin, deg
     - 55 or more
     - 63.2
     - 70.5
     - 56.5
     - amp_loop
   * - Regulator phase margin, worst load, deg
     - 45 or more
     - 72.1
     - 73.0
     - 72.2
     - reg_loop
   * - Reference loop phase margin, deg
     - 45 or more
     - 59.7
     - 66.9
     - 51.7
     - iref_loop
   * - Start-up after a 10 us ramp, us
     - 10 or less
     - 0.185
     - 0.305
     - 0.085
     - startup
   * - Largest DAC step, %
     - 2.5 or less
     - 2.17
     - 2.11
     - 2.37
     - ring
   * - CLK12 duty cycle, %
     - 45 to 55
     - 50.3
     - 49.9
     - 50.1
     - ring
   * - Model THD against hc, dB
     - 3 or less at tt
     - 0.26
     -
     -
     - model
   * - Model SFDR (stretch), dB
     - 60 or more
     - 65.2
     -
     -
     - model

The layout costs 0.2 to 0.3 dB of THD against the schematics. The trim
logic passes every case of its testbench and its reset test, and the stock
flow routes it with no violation, 18.47 ns of setup slack and 0.116 ns of
hold slack at the worst of its slow and fast corners with a 5% derate.

Start-up and trim
-----------------

After VDD and VREF have settled, RST_N must stay low for at least 3 us.
The bias, the ring reference and VREG settle within 1.5 us of the end of a
2 us supply ramp at every corner, so this leaves the first count window at
least 3.5 us clear of start-up. While RST_N is low the DAC holds code 16,
the counter is held in reset and DONE is low.

When RST_N rises the logic waits 8 CLK4M cycles (2 us) and then tests the
five DAC bits from the MSB. For each bit it sets the bit, waits 2 cycles,
and counts both edges of CLK12 over 12 cycles (3 us, 72 edges at exactly
12 MHz). A count above 72 clears the bit. A sixth window counts the other
code of the pair {c, c+1} and the logic keeps the code whose count lies
nearer 72. DONE rises 25.5 us after RST_N in the whole-circuit run, and the
code then holds.
From the first CLK4M edge after reset until DONE the Johnson counter is held
in reset, so OUT is quiet during the search and starts at the trimmed
frequency. OUT and VREG have settled 1.5 us after DONE, which is where every
figure above is taken.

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
  16 and the counter runs at once, so OUT carries an untrimmed sine (13.24
  MHz at code 16 gives 1.103 MHz at tt).
* A reset during the search restarts it. A ring that stops during the
  search counts zero edges, so the remaining bits stay set.
* OUT is specified into 2 pF in parallel with 50 kOhm, and the filter
  loop's stability was shown with that load only (phase margin 56.5 degrees
  at ff_hot, the least of the three corners).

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
