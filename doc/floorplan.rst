Floorplan
---------

The macro is planned at about 425 by 360 um (0.15 mm2). The clock path runs
along the bottom edge from iref to the level shifter, and the counter sits
under the drivers, whose output strings reach the network above them. The
filter and its amplifier sit to the right, and the regulator with its output
capacitor fills the top left. The sketch is not to scale; the tables give
the sizes and places, with the origin at the lower left.

.. code-block:: text

     y (um)
     360 +------------------------------------+
         |                                    |
         |                ldo                 |
         |          (VREG capacitor)          |    P2..P4
         |                                    |  +--------+  +----------------------------+ 180
         |                                    |  |        |  |                            |
         |                                    |  |  rnet  |  |  lpf: C1, C2, C3, CIN,     |
     110 +-------------------------+----------+  |        |  |  R2, R3, R4                |
     102 +-----+                   |VREG         |        |  |                            |
         |bias |                   |             |        |  +----------------------------+ 75
      70 +-----+                   |             +---X----+ 52
      63 +-----------+             |          +-----------+  +--------------+ 68
         |           | +---------+ |          |  drivers  |  |              |
         |   iref    | |ring_dac |+-------+   +-----------+  |     amp      |
         |           | |         ||  ring |+ls+ +johnson6-+  |              |
       0 +-----------+ +---------++-------++--+ +----------+  +--------------+
         0          62 68     118 124   164 178 186     261  270           345   425 x (um)

Cells
~~~~~

The drivers and the network are drawn. Every other cell is sized from its
devices: the sum of each device's footprint (channel and contacts for MOS,
body and heads for rppd, plate and margin for MIM) times a fill factor. The
drawn drivers give 4.4 for cells of small devices (361 um2 of devices in
1,589 um2) and the drawn network 1.2 for passive arrays (3,633 in 4,355).
Cells that mix long devices and passives are taken at 1.5 to 2.5.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Lower left (um)
     - Device footprint (um2)
     - Fill factor
   * - iref
     - 62 by 63
     - 0, 0
     - 2,611
     - 1.5
   * - bias
     - 32 by 32
     - 0, 70
     - 515
     - 2.0
   * - ring_dac
     - 50 by 45
     - 68, 0
     - 1,249
     - 1.8
   * - ring
     - 40 by 34
     - 124, 0
     - 549
     - 2.5
   * - lshift
     - 10 by 9
     - 168, 0
     - 20
     - 4.4
   * - johnson6 (six dff, clock buffer, gate, Q1 dummy)
     - 75 by 14
     - 186, 0
     - 180
     - 4.4, and a 4 um strip for the gate
   * - drivers (drawn)
     - 53.6 by 29.65
     - 196, 18
     - 361
     -
   * - rnet (drawn)
     - 44.9 by 97.0
     - 200.35, 52
     - 3,633
     -
   * - amp
     - 75 by 68
     - 270, 0
     - 3,428
     - 1.5
   * - lpf passives
     - 170 by 105
     - 255, 75
     - 14,856
     - 1.2
   * - ldo
     - 185 by 250
     - 0, 110
     - 40,215 (32,000 of it the VREG MOS capacitor)
     - 1.15

The flip-flops sit at the drivers' channel pitch (10.72 um), X1 to X5 each
right under the channel that its Q drives, so the five Q risers are equal.
The correction gate sits in a strip under X2, and the Q1 dummy (a copy of a
flip-flop's master latch) sits to the left of X1, one flip-flop's distance
from Q1, as every other Q is from the next D input.

Routes between cells
~~~~~~~~~~~~~~~~~~~~

Every route is a Manhattan path between pin edges at 0.15 fF per um. The
network's P1 and P5 enter at its bottom edge and P2 to P4 at its top edge
(layout/rnet.tcl), so P2 to P4 run up beside it. Their 20 fF sits on a node
that the drivers hold through about 35 Ohm, which is under 1 ps.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length (um)
     - Load (fF)
     - Placed in
   * - Q1 to Q5
     - flip-flop to the next D input (Q1 to its dummy), then up into the
       drivers
     - 5 and 8
     - 0.75 and 1.2
     - johnson6, path_wires
   * - Q6
     - X6 back to the gate under X2
     - 45
     - 6.75
     - johnson6
   * - QB6, QB1, QB3, D2
     - X6 back to X1, and the gate's inputs and output
     - 54, 8, 15, 5
     - 8.1, 1.2, 2.25, 0.75
     - johnson6
   * - ckb, cki, RN
     - spines along the counter row
     - 75 each
     - 11.25 each
     - johnson6
   * - P1, P5
     - drivers' top edge to the network's bottom edge
     - 11
     - 1.65
     - path_wires
   * - P2, P3, P4
     - around the network to its top edge
     - 131, 137, 131
     - 19.65, 20.55, 19.65
     - path_wires
   * - ib_amp
     - bias along y = 66 um, over the drivers' VSS rail in Metal3, to amp
     - 290
     - 43.5
     - path_wires
   * - ib_ldo
     - bias up into ldo
     - 8
     - 1.2
     - path_wires
   * - ib_iref
     - bias down into iref
     - 22
     - 3.3
     - clock_wires
   * - pref
     - iref to ring_dac
     - 15
     - 2.25
     - clock_wires
   * - idac
     - ring_dac to ring
     - 11
     - 1.65
     - clock_wires
   * - osc
     - ring to lshift
     - 17
     - 2.55
     - clock_wires
   * - CLK12
     - lshift to the counter's clock buffer and the macro's edge
     - 20
     - 3 (20 carried)
     - lshift
   * - VREG
     - trunk down from ldo at x = 180 um, to the drivers' rail, ring and
       lshift
     - 160
     - 24 (100 carried)
     - ldo
   * - X
     - network's bottom bus to C1 and R2
     - 80
     - 12 (20 carried)
     - lpf

path_wires and clock_wires are in spice/wires.spice. maris places both,
and the hc testbench places path_wires, so the nets that both simulate carry
one definition. The ring testbench places its cells without the macro and
so carries no clock_wires. CLK12, VREG and X keep the loads that lshift, ldo
and lpf carry inside themselves, because the ring, reg_loop and amp_loop
testbenches need them. Those loads are larger than the routes here, so they
err on the slow side.

Inside ring, ring_dac, iref and dff, every net that runs between devices
carries its route at the same rate, with the length beside it in the
schematic. The node between two devices of a series stack shares their
diffusion and carries none.

What the loads moved
~~~~~~~~~~~~~~~~~~~~

The table compares the CI run of 7ee678d (stock ngspice) with runs of
``signoff sim`` on the design with the wire loads, the rebuilt correction
gate and the ring's 3.6 and 7.1 um stage loads (faster ngspice build, one
core each, 2026-12-21). Newton iterations do not depend on the build.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
     - Iterations before, after
   * - chip, tt
     - frequency error %, code, mVpp, THD dBc, spur dBc, uW
     - 0.09, 10, 401.9, -63.11, -55.70, 252.2
     - 1.30, 10, 401.5, -63.33, -55.57, 252.5
     - 750,632, 754,009
   * - chip, ss_cold
     - frequency error %, code, mVpp, THD dBc, spur dBc
     - 0.36, 23, 390.7, -67.23, -56.97
     - 0.08, 22, 391.2, -67.10, -57.11
     - 809,420, 794,330
   * - chip, ff_hot
     - frequency error %, code, mVpp, THD dBc, spur dBc
     - 0.77, 9, 404.0, -59.65, -54.90
     - 0.47, 8, 404.0, -59.50, -55.12
     - 743,767, 739,707
   * - hc, tt, ss_cold, ff_hot
     - THD dBc
     - -62.13, -66.31, -58.60
     - -62.13, -66.32, -58.57
     - 36,632, 36,779, 36,882 and 36,060, 37,039, 36,368
   * - hc, tt, 30 mismatch samples
     - worst THD dBc (range)
     - -61.73 (-62.57 to -61.73)
     - -61.82 (-62.72 to -61.82)
     - 1,099,344 and 1,085,159 in all
   * - ring, tt, ss_cold, ff_hot
     - largest step %
     - 2.17, 2.11, 2.37
     - 2.15, 2.11, 2.37
     - 134,486, 128,261, 148,092 and 136,520, 128,753, 149,865
   * - model, tt
     - THD against hc, dB
     - 0.26
     - 0.25
     -

The tt run lands 1.3% fast on code 10, where the ring now runs 1.4%
faster than before. The search counts 72 edges in 3 us at 12 MHz, so one
edge is 1.4%, and a code 1.3% fast lies within one count of the target.
