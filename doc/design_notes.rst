Design notes
============

These notes explain how MARIS is built and why, block by block, for a
colleague joining the design. The figures that describe the design as it
stands come from the CI run named in the datasheet's results, unless a run
is named beside them. Each design failure met so far has a short note with
its cause and the fix.

Floorplan and wire loads
------------------------

The macro is planned at about 425 by 360 um (0.15 mm2). The clock path runs
along the bottom edge from iref to the level shifter, the counter sits under
the drivers, whose strings reach the network above them, the filter and its
amplifier sit to the right, and the regulator with its output capacitor
fills the top left. The sketch is not to scale, with the origin at the lower
left.

.. code-block:: text

     y (um)
     360 +------------------------------------+
         |                ldo                 |    P2..P4
         |          (VREG capacitor)          |  +--------+  +------------------+ 180
         |                                    |  |  rnet  |  |  lpf passives    |
     110 +-------------------------+----------+  |        |  |                  |
     102 +-----+                   |VREG         |        |  +------------------+ 75
      70 +-----+ bias              |             +---X----+ 52
      63 +-----------+             |          +-----------+  +----------+ 68
         |   iref    | +---------+ |          |  drivers  |  |   amp    |
         |           | |ring_dac |+-------+   +-----------+  |          |
       0 +-----------+ +---------++ ring  ++ls+ +johnson6-+  +----------+
         0          62 68     118 124   164 178 186     261  270      345   425 x (um)

The drivers (53.6 by 29.65 um) and the network (44.9 by 97.0 um) are drawn.
Every other cell is sized from the sum of its device footprints times a fill
factor taken from the drawn cells: 4.4 for small devices (the drivers) and
1.2 for passive arrays (the network), 1.5 to 2.5 for cells that mix them.
The flip-flops sit at the drivers' channel pitch (10.72 um), each under the
channel that its Q drives, so the five Q risers are equal.

Every net that leaves a device carries 0.15 fF per um of its route as the
kit's cparasitic. Inside ring, ring_dac, iref and dff the length stands
beside each load in the schematic, and the node between two devices of a
series stack shares their diffusion and carries none. The nets between cells
are in spice/wires.spice, which maris places whole and hc and the ring
testbench place in part, so they cannot drift apart.

===================  ================================================  ===========  ===============
Net                  Route                                             Length (um)  Load (fF)
===================  ================================================  ===========  ===============
Q1 to Q5             to the next D input, then up into the drivers     5 and 8      0.75, 1.2
Q6, QB6              X6 back to the gate under X2, and back to X1      45, 54       6.75, 8.1
ckb, cki, RN         spines along the counter row                      75 each      11.25 each
P1, P5               drivers' top edge to the network's bottom edge    11           1.65
P2, P3, P4           around the network to its top edge                131 to 137   19.65 to 20.55
ib_amp               bias to amp, over the drivers in Metal3           290          43.5
ib_iref, pref, idac  bias to iref, iref to ring_dac, ring_dac to ring  22, 15, 11   3.3, 2.25, 1.65
osc                  ring to lshift                                    17           2.55
CLK12, VREG, X       inside lshift, ldo and lpf                        20, 160, 80  20, 100, 20
===================  ================================================  ===========  ===============

CLK12, VREG and X keep the larger loads that lshift, ldo and lpf carried
already, because their own testbenches need them, so they err on the slow
side. The P2 to P4 routes load a node that the drivers hold through about
35 Ohm, which costs under 1 ps.

The loads moved the design by little (runs of commit 409bb0e on the session
build against the CI run of 7ee678d). With the ring's stage loads trimmed
from 3.7 and 7.3 um to 3.6 and 7.1 um to make up for 1.5 fF on each stage
output, code 16 runs at 13.43 MHz at tt and code 29 at 13.14 MHz at ss_cold.
chip at tt, ss_cold and ff_hot gave THD -63.33, -67.10 and -59.50 dBc
against -63.11, -67.23 and -59.65, and 754,009, 794,330 and 739,707 Newton
iterations against 750,632, 809,420 and 743,767. hc gave -62.13, -66.32 and
-58.57 dBc (-62.13, -66.31, -58.60 before), and all 30 mismatch samples at
tt ran through, from -62.72 to -61.82 dBc (-62.57 to -61.73 before). The tt
chip run now lands 1.3% fast on code 10, within one count of the target.

Bias and regulator
------------------

The bias is a constant-gm reference with a 31 kOhm rppd resistor and a
start-up branch, 2.47 uA at tt. It feeds the amplifier, the ldo and iref
through mirrors. The ldo makes VREG = 1.6 VREF = 0.88 V with a PMOS pass
device of 90 diode units, a single-stage error amplifier whose mirror puts 9
of 10 load units onto the pass gate, an rppd divider with a 5.8 pF
feed-forward capacitor across its upper half, and an 8-unit bleeder. Its
low-frequency transconductance is about N (1 + k) gm_in / 2 (N the pass to
diode ratio, k the mirrored share), which does not depend on the load
current because the pass device and the diode run at the same density.

The loop closes inside the cell, so reg_loop opens it with a second copy
whose feedback node is held at AC ground and takes the return ratio from
Blackman's relation, T = Z_open / Z_closed - 1. A scratch copy of the cell
with a Tian break at the pass gate agreed within 0.7 deg and 0.7 dB (tt).
reg_loop and startup load the regulator with its real neighbours: the
extracted drivers held in their mean state (Q2 and Q3 low, so P2 and P3 sit
at VREG, which draws exactly half of all five strings' conductance), the
extracted network into X through R2 and C1, and the ring with its DAC and
level shifter. reg_loop runs the ring stopped (enable low) and at its
operating point with the enable high, where every stage sits mid-edge with
both devices on. The locked row holds the worse of the two.

Bias current too high
   A 24 kOhm resistor from a weak-inversion estimate gave 3.5 uA, because
   the devices sit in moderate inversion. 31 kOhm gives 2.47 uA.

Regulator output impedance too high
   The first ldo had an error gain of about 2.7 and abs(Z_out) of about
   300 Ohm at 1 MHz against the 150 Ohm budget. The feed-forward capacitor,
   a wider input pair, the 9 of 10 mirror and a 90-unit pass device
   brought it under 130 Ohm at every corner.

Regulator too slow after a 2 us ramp
   VREG took 1.75 us to settle at ss_cold, because the feed-forward
   capacitor charges through the upper divider. 5.8 pF instead of 8 pF
   settles within 1.2 us and costs a few Ohm of Z_out.

Regulator current over budget
   A 12-unit bleeder drew 62 uA at tt against 50 uA. An 8-unit bleeder
   draws 50.5 uA.

reg_loop's operating point singular with the real loads
   With four copies of the regulator carrying the extracted strings, the
   operating point hit a singular matrix, fell back to source stepping
   (about 2,500 iterations) and repeated it for every AC run. KLU, 1 pS
   from every node to ground (rshunt) and one copy per load state bring it
   to 340 iterations.

startup never settled on raw samples with the ring running
   The ring's switching leaves up to 11% peak-to-peak ripple on the ring
   reference current and 6% on the bias currents, so a 1% window on the
   samples never closes. Settling is judged on each quantity's mean over
   every ring period. Starting the ring with the enable during the ramp
   cost 124,000 iterations, because the starved stages switch slowly at low
   VREG, so the ring starts 0.5 us before the ramp ends.

startup's settling at ss_cold depends on the record's length
   VREG is still creeping up at the end of the slow ramp's record at
   ss_cold, so the settling time is only decided by the record that
   follows. Cutting the saved records from 11.2 to 11.0 us moved settle_us
   from 0.3805 to 0.290 us, and starting the ring 0.3 us later moved it to
   0.3051 us. Both stop times and the ring's start stay as they are, so
   startup still costs about 50,000 Newton iterations a corner, 93 to 97%
   of its timepoints while the ring runs.

Filter amplifier and lowpass
----------------------------

The lowpass is a Butterworth at 1.72 MHz with the network's Thevenin
resistance (13.9 kOhm) as its source: C1 = 9.58 pF at X, then a
multiple-feedback section with R2 = 40 kOhm, C2 = 8.73 pF, R3 = 23.8 kOhm
(gain 0.45), R4 = 30 kOhm and C3 = 1.29 pF, and 1.0 pF from the inverting
input to VSS. The corner sits below 2 MHz so that 11 MHz stays 43 dB under
1 MHz with bcs passives. The amplifier is a two-stage design with indirect
Miller compensation (CC = 0.6 pF into the cascode) and a class-AB output:
the sink's gate follows MO's gate through CAB = 0.5 pF and is held at the
mirror bias through about 0.5 MOhm of rhigh.

Compensation capacitor too small
   CC was first drawn at 0.1 pF from a wrong MIM density and gave 5 deg of
   phase margin. The kit's 1.5 fF/um2 gives the area.

Gain margin of 1.5 to 4 dB
   Above about 30 MHz the compensation zero levels the amplifier's gain
   near 1 while C3 feeds back nearly all of OUT, and the inner Miller loop
   peaks near 80 to 100 MHz. 1 pF from the inverting input to VSS cuts the
   feedback there and gives about 7 dB. A resistor in series with CC made
   the phase margin worse.

Supply rejection of 27 dB
   The cascode gate bias had a high impedance, so supply ripple moved the
   cascode sources and CC turned it into a differential error. A stiffer
   diode, 2 pF from the cascode gates to the tail and a copy of CC on the
   diode-side cascode give about 40 dB.

Headroom at 1.08 V
   The input pair at ss_cold and the cascodes hot at 1.08 V left
   saturation. Wider PMOS loads and a 3 um cascode-bias diode restored a
   few mV, which is thin (see open points).

Filter too weak at ff_hot
   A 1.9 MHz corner left the step from 1 to 11 MHz at 41.2 dB at ff_hot,
   against 43 dB. The corner moved to 1.72 MHz.

HD2 of the class-A output
   With an ideal 1 MHz source the lowpass gave -59.3 dBc at ss_cold, all
   HD2, because the sink carried a fixed current that at ss_cold was three
   times the load's. The class-AB output gives -77.4 dBc there. CAB of
   1 pF cost 2 dB of supply rejection for nothing, and CC of 0.5 pF left
   54.6 deg at ff_hot.

Clock generation
----------------

iref forces VREF across an rppd resistor with a single-stage loop (about
5 uA). ring_dac mirrors it through a 44-unit offset and five binary bits
(bit k one device of w = 2^k um and ng = 2^k, so every finger keeps the
unit's width and the mismatch scales with area), all of L = 8 um. The ring
has four current-starved inverters and one starved NAND whose enable is
VREG, with starve mirrors of L = 4 um and gate-capacitor stage loads of 3.6
and 7.1 um. lshift is a current-mirror stage with no latch into a restoring
buffer that gives CLK12 on VDD. A small rppd (RTEST) between the resistor
node and the amplifier input lets iref_loop inject its test current.

DAC reference diode of one wide device
   One 25 um diode mirrored by 0.5 um units gave 1.55 times the iref
   current at code 16 instead of 1.12, through narrow-width effects. The
   diode is now built from copies of the unit.

Ring frequency grew slower than its current
   A fixed part of about 17 ns in the period gave f(31)/f(16) = 1.165
   against the 1.268 that the DAC law needs. Wider switches cut it to 11 ns.

Ring spread over corners
   With MIM stage loads code 16 spanned 0.647 to 1.359 of tt against 0.81
   to 1.32, because the MIM corner moves with the rppd corner. Gate-capacitor
   loads (whose charge falls as the threshold rises), L = 4 um starve
   mirrors and L = 8 um DAC units brought it inside. Wider starve devices
   dumped drain charge onto the outputs and were dropped.

Level shifter latch flipped slowly during the ramp
   chip stopped with "timestep too small" at 1.67 us. VREG trails VDD in the
   ramp, so the cross-coupled latch sat against its input while its pull-down
   slowly gained on the keeper, and Newton could not take that flip in one
   step. The current-mirror stage has no latch to flip.

DAC step above 2.5% with ff transistors
   With a 40-unit offset the step from code 0 to 1 was 2.57% at ff, because
   f(0) sits below the straight line through codes 16 and 31. The offset is
   44 units, and rows hold the step, code 2 below 12 MHz and code 29 above.

Ring frequency under mismatch
   Ten mismatch samples of the ring at tt gave a sigma of 2.2% at code 16,
   and with 3.9 and 7.7 um loads code 29 at ss_cold sat only 2.8% above
   12 MHz. Lighter loads move both ends more than four sigma clear (3.6 and
   7.1 um with the wire loads, code 29 at ss_cold 9.5% above 12 MHz and
   code 2 at ff_hot 11.2% below it). The cost is the untrimmed frequency
   without CLK4M (1.12 MHz at tt).

Ring bench read codes too early and across a change
   Code 0 was read before bias and iref had settled at ss_cold, and a
   six-cycle count ran into the next code below 8.7 MHz, which showed steps
   of 6.3% and 2.63% that did not exist. Code 0 is held 4 us longer, and
   each code is timed over the most whole cycles that end before the change.

Ring frequencies carry about 0.3% of step error
   With step caps of 2, 1, 0.5 and 0.25 ns, code 0 at tt reads 9.9746,
   9.9844, 9.9993 and 10.0035 MHz, while the step between codes and the
   duty cycle move by 0.03 points or less. The absolute frequencies of the
   ring bench are therefore good to about 0.3%, and any change of the cap
   moves all of them. The 2 ns of its tran line is no cap at all, because
   ngspice already limits the step to the 1 ns print step and the fourth
   argument only lets it grow. The rows on the ring bench (the step, the
   ends of the range and the duty cycle) have margins far beyond that
   error.

Ring bench without the ring during the settling
   The ring now starts at 3.8 us instead of 1 us, because its edges set
   the cost and bias and iref settle the same without it (code 0 at
   ss_cold moves by 13 ppm). It saves about 18% of the bench's Newton
   iterations, and moves the frequencies by at most 0.027%, against 0.008%
   for a change of the print step alone. Shorter holds per code would save
   more, but codes 15 and 29 still drift by 0.1 to 0.2% over the hold while
   PREF recovers from its dip at the change, so the holds stay.

Counter and drivers
-------------------

johnson6 holds six static master-slave flip-flops with an asynchronous
reset, clocked by one shared buffer pair. D2 comes from a self-correcting
gate, so any state off the 12-state cycle returns to it within 19 clocks.
The gate sits in the D path and adds no clock-to-Q delay.

Each driver channel is a VDD-domain buffer into an inverter on VREG. The
final devices set R_on at 0.1% of the string or less, and the delays from Q
to P match within 100 ps. The drivers are drawn as one row of five channels
(53.6 by 29.65 um) with the same 10.75 um riser from each final inverter to
its pin, and rails sized for 0.11 mV of drop. The drivers configuration
holds DRC, LVS and the delay match on the extraction.

Correction gate loaded the driven phases
   The gate for D2 took Q1 and Q3, so those phases carried an input more
   than Q2, Q4 and Q5, and a dummy buffer on Q6 balanced no driven phase.
   The gate is now one AOI stage, D2 = NOT(QB1 | (QB3 & Q6)), the same
   function as Q1 & (Q3 | QB6). QB is a separate inverter off Q, and a
   heavy load on it moved Q by under 1 ps. Q1 feeds no flip-flop, so it
   drives a copy of a flip-flop's master latch (dff_master in johnson6).
   In a scratch deck of johnson6 into the drivers at ss_cold and 20 MHz,
   Q1 to Q5 switch within 0.2 ps of each other rising and 2.1 ps falling,
   against 7.9 and 14.9 ps with the old gate. An enumeration of the gate
   over all 64 states reaches the 12-state cycle within 19 clocks.

Mismatch runs stalled on bench-clock edges
   hc lost mismatch samples to "timestep too small" on bench-clock edges.
   A bypass and gentler edges only hid it. The cause was a breakpoint that
   ngspice loses (see the simulation rules), and hc now carries a
   breakpoint marker and CLK12's own edges at ff_hot.

Resistor network
----------------

rnet is five rows of 21 rppd units (w 1 um, l 15.3 um) with a dummy at
both ends of every row, 44.9 by 97.0 um. Every string has zero x and y
moments about the array's centroid, which takes four split columns. Each
string ends on the bottom edge, where a Metal2 bus collects X. The rnet
configuration holds DRC, LVS and the string weights with 30 mismatch
samples at every corner (0.45% or less, which keeps their share of THD
near -70 dBc).

EXTBlock missing from Magic's GDS
   Magic writes no EXTBlock (111/0), so the GDS read back held plain poly.
   The script writes the block as a small GDS of its own and places it in
   the top cell.

No mirror-symmetric placement
   With the 13-unit string in the centre column and P5 mirroring P1, both
   moment sums need an even sum of distances, and the nine distances add to
   45. P2 and P4 and the split columns are mirror symmetric, P1 and P5 not.

Extracted network slows the default solver
   Magic gives every rppd body a floating node of about 2.8 fF coupled to
   its neighbours, which ties the strings into one mesh, and the fill-in of
   hc's matrix rose from 1,971 to 18,616. hc and chip use KLU. Folding the
   body nodes onto the unit ends counted the substrate capacitance twice
   and was dropped.

Weights row passes on its seeds only
   In 2000 model draws, 40 give a weight error above the row's 0.45%, but
   the worst costs only tenths of a dB of THD (doc/records/model_sweep.txt).

Trim search
-----------

The search runs on CLK4M and counts both edges of CLK12, each through its
own synchroniser. Its timing is a table in the RTL header and in the
datasheet: 8 cycles of wait, then six windows of 16 cycles (2 to set the
bit, 12 to count, 2 to drain), so DONE rises 25.5 us after reset. The edge
counters are cleared from the CLK4M side between windows.

The chip bench's reset_after_settle row takes the rail's mean over the
figure window after DONE as VREG's settled value, and finds the last time
before the first count window (2 us after RST_N rises) that VREG was
outside 1% of it. The margin is negative when the window opens on a rail
still settling: a variant of chip with RST_N released at 2.5 us
(tests/cases, ``make early-reset``) gave -0.37 us at tt, against +2.17 us
for the bench as it stands (runs of commit c9cb3ab).

Windows of 16 cycles, not 14
   The counters see a window's end up to three CLK12 cycles late. The
   search drains two CLK4M cycles before it decides and settles two more.

Co-simulated search never reset without CLK4M
   ngspice's Icarus shim sets every input to 0 before the processes start,
   so a reset low from time zero makes no edge, and the logic stayed
   unknown until the first CLK4M edge. chip co-simulates the logic through
   a top that delays RST_N by 1 ps.

A stopped ring was judged on the previous count
   A ring that stopped between windows left its last count in place, and
   the logic bench's case ring_stops_between_windows drove the code to 0.
   The CLK4M side now clears the counters between windows.

First flow timing report unreadable
   OpenROAD prints "worst slack max" and "worst slack min". The script
   looked for "worst slack", stopped as it should, and now reads both.

Model
-----

The model (python/maris/model.py) works harmonic by harmonic. Each driver
output is a pulse between VSS and VREG with its own edges and delays, each
string has its measured conductance and distributed RC response, the
regulator's output impedance acts on the network's current, and the
lowpass is a nodal solve of its measured parts around an amplifier of
finite gain and GBW with its own harmonic distortion. The model bench takes
every parameter from block decks at the corner and runs hc beside it.

Model HD2 4.4 dB low
   The missing term was the amplifier's own HD2, which adds nearly in phase
   to the HD2 from Z_out. The lowpass deck now takes each harmonic with its
   phase, with no fitted factor.

Short AC tables
   The model keeps 48 harmonics in the products with the VREG ripple and
   refused tables that ended at 30 MHz. The decks sweep to 100 MHz.

Control-section traps in the block decks
   ``print -i(a) -i(b)`` is read as one expression, ``wrdata`` inside a
   ``foreach`` loses the loop index, and a second noise run is plot noise3.

The model's block decks take every level from the run before them: VREG
from the ldo deck under the mean-state drivers and strings, X from the amp
deck and the drive amplitude from VREG and the strings' conductances. A
level that is missing fails the bench.

Two planted circuit faults move the model's THD at tt past our own -62 dBc
row (model_thd): MPQ, the flip-flop's Q pull-up, drawn at 0.16 um instead of
1.6 um, and CFF, the ldo's feed-forward capacitor, drawn 6.2 um wide instead
of 62 um. The healthy design gives -62.39 dBc (hc -62.14), the flip-flop
fault -61.54 (hc -61.48) and the capacitor fault -60.82 (hc -60.47), runs of
commit add6f83 on the session build. A Q pull-up of 0.6 um moved the duty
error by 83 ps and the model only to -62.19 dBc. Timing errors of a few
hundred ps barely show in THD, which is why the flip-flop fault is caught by
only 0.46 dB.

Budgets
-------

The THD sum must stay under -50 dBc at every corner, and we aim at -62 dBc
on the extracted core. The model's harmonics at tt and ff_hot (model bench,
commit add6f83, THD -62.39 and -58.92 dBc against hc's -62.14 and -58.58)
split it by source, because runs with one term removed at a time showed
which term sets each harmonic.

=======================================================  =========  =========  ====================================
Source                                                   tt         ff_hot     Held by
=======================================================  =========  =========  ====================================
HD3 from the string RC delays (0.95 ns, 13 to 26 units)  -68.3 dBc  -64.1 dBc  drivers that lead the long strings
HD2 from Z_out and the amplifier                         -65.2 dBc  -63.2 dBc  ldo Z_out, class-AB output
HD11 after the lowpass with bcs passives                 -70.0 dBc  -64.8 dBc  filter order and corner
counter and driver timing errors                         0.2 dB     0.2 dB     equal Q loads, matched driver delays
weight mismatch, worst of 2000 model draws               -61.7 dBc  not run    common centroid
=======================================================  =========  =========  ====================================

The power budget is 600 uW at tt (500 uA from 1.2 V). A scratch deck of
the macro at code 10 with the counter running, every block on its own
supply sense, gave these means over 6 to 10 us at tt (commit 64c80f0,
199,000 Newton iterations on the session build). Their sum, 210.3 uA or
252.4 uW, agrees with chip's power figure.

=====================================  ==================  ===========
Block                                  Current at tt (uA)  Budget (uA)
=====================================  ==================  ===========
amp (filter amplifier)                 92.8                150
ldo, own current                       50.5                50
iref                                   17.8
bias                                   12.6
ring, from VREG                        12.0
drivers and strings, from VREG         10.6
lshift                                 6.1
ring_dac                               5.6
johnson6 and the drivers' VDD buffers  2.4
total                                  210.3               500
=====================================  ==================  ===========

Simulation rules
----------------

Keep reltol at 1e-4 and trtol at 1 wherever the counter runs from CLK12
   Every coarser setting tried so far stopped a whole chip run while the
   counter ran (see "Whole-circuit run still twice its aim"). A deck without
   XSPICE devices runs at trtol = 7 unless told otherwise, and the power
   split deck above stopped at 4.72 us that way, 1.7 us after the counter
   started. hc runs at reltol = 1e-3, because its bench clock carries the
   breakpoint marker and it has no co-simulated logic: THD moves by 0.03 dB
   or less against 1e-4 at every corner.

Put a breakpoint at the end of every bench-clock edge
   The pulse source places itself in its period with a floor, and an edge
   start accepted one ulp early floors a period short. The end of that rise
   is never set as a breakpoint, the next step spans most of the edge, and
   the toggling flip-flop's iterates run off to NaN. hc carries a second
   pulse source (VMARK) whose corners fall on the clock's edges.

Cap the step only where the outputs sit still
   The drivers bench capped its step at 1 ns. Its pulse edges already set
   small steps through every edge, so a 10 ns cap halves its Newton
   iterations (8,860 to 4,766 at tt) and moves the on-resistances by 0.01%
   or less and one channel's delay mismatch by 0.2 ps, less than a tighter
   reltol moves it (commit 005245e). The model's counter deck went from a
   2 ns to a 10 ns cap, 18,973 to 13,836 iterations at tt, with its timing
   errors within 0.6 ps (commit 338851d).

Keep the marker's breakpoints apart
   After a breakpoint ngspice cuts the next step to a tenth of the gap to
   the following one. VMARK first had 1 fs edges, so every clock edge
   restarted from 0.1 fs and took about 25 extra steps, a third of hc's
   timepoints. hc's marker is now a triangle whose two corners are the ends
   of each rise and fall, and the model's counter deck builds a trapezoid
   from VCLK with the same corners. hc fell from 36,060 to 27,746 Newton
   iterations at tt with THD within 0.034 dB at every corner, and the 30
   samples from 1,085,159 to 832,031 (commit 44baac6).

A coarse step in hc stops as the counter switches
   With the marker fixed, a 10 ns step cap stopped hc at tt with "timestep
   too small" (trouble with node vdd) just after the clock rise at 6.42 us,
   and a 5 ns cap moved THD by 0.12 dB at ff_hot. hc keeps a 3 ns cap, which
   ran through at every corner and in all 30 samples. The stop is the same
   family as the whole-circuit stops below and is not solved.

Use KLU where the extracted network is simulated, never in .noise
   KLU cuts the fill-in of Magic's body nodes, and it breaks .noise.

Print a figure only from a run that reached its end
   A failed ``meas`` keeps its old value, and an aborted transient printed
   power_uw = 0 once.

No brace expressions in .control
   ``{0.5*vdd}`` is evaluated in the netlist only. Levels come from the
   waveforms.

Fail when the co-simulation does not load
   A relative path to the compiled logic only warned and left code 16. The
   path is under $ROOT, and chip writes no waveform unless DONE rose.

Suffix a control-section variable with a separator
   ``echo "margin_$state_deg"`` reads a variable named state_deg and prints
   the text unchanged. Names end in ``_$state``.

Bypass every supply pin
   Every bench has 200 pF at its supply pin behind 1 Ohm, as a real supply
   has.

Whole-circuit run still twice its aim
-------------------------------------

A chip corner costs about 750,000 Newton iterations, against the 450,000 of
the CI budget. The ring's edges set the cost. With trtol at 1, which XSPICE
forces in any deck with an A device, chip takes about 4,500 accepted
timepoints a microsecond while only the ring runs (about 340 a ring
period, median step 52 ps), and 5,100 once the counter, drivers and
filter switch (tt run of commit 7e22e1a on the session build, 754,009
iterations, the same count as CI's stock build). The search is 72% of the
timepoints, the 5 us before it 10% and the 6.1 us after DONE 19%.
Recorded attempts, each on whole runs at tt unless said otherwise:

1. xtrtol = 7 ran the search but stopped at 34.21 us as a counter
   flip-flop toggled on a CLK12 edge that has no breakpoint.
2. reltol = 1e-3 stopped at 5.03 us, and xtrtol = 3 at 5.20 us, both in the
   250 ns after RST_N in which COUNT_RN is released asynchronously to CLK12.
3. xtrtol = 2 ran through (636,150 against 759,981 iterations, THD within
   0.1 dB) but saved only 16%.
4. On the present counter, reltol = 1e-3 passed the release after RST_N
   and stopped at 30.72 us, 220 ns after DONE had released COUNT_RN, at
   about 345,000 iterations.
5. A short reproduction (tests/cases/chip_count_release.sp): the chip deck
   with the trim logic replaced by a stand-in that sets code 10 and
   releases COUNT_RN 1 us after RST_N reaches
   the same stops within 40 to 140 ns of the release, in 3 minutes
   instead of 30. Every stop is "timestep too small ... cause unrecorded"
   at the smallest step, at a CLK12 edge in the first counter cycles, and
   the last attempt took over 100 Newton iterations. With xtrtol = 7 and
   reltol = 1e-3, Q1 and Q2 rose up to 80 ns before their clock edge, with
   CLK12 low. ngspice's transient loop (read in an older version of its
   source, not in 45) retries a rejected step from the state that the
   rejected step reached, and at a 2 ns step a latch's node capacitance is
   far too weak to pin it, so both states of the latch solve the shorter
   step too. That explains the early edges, and is our reading, not a
   traced run. With the
   drivers held still, reltol = 1e-3 with xtrtol = 7 still stopped (at
   6.59 us instead of 6.14 us), while reltol = 1e-4 with xtrtol = 7 ran
   through where it had stopped with the drivers switching. Without CLK12
   at the logic's bridge the stop became "trouble with node vdd". So the
   counter stops on its own at the coarsest setting, the drivers' edges
   make stops likelier, and the co-simulation is not needed for one. trap
   ran through but rang by 30 mV from point to point on CLK12.
6. On the stub, reltol = 3e-4 with xtrtol = 2 ran through at two release
   phases with flip-flop delays as at 1e-4 (210 to 253 ps) and 36% fewer
   iterations, where reltol = 3e-4 with xtrtol = 3 stopped. On whole runs
   the same setting stopped at tt at 31.17 us (670 ns after DONE, about
   397,000 iterations) and at ss, -20 C, 1.32 V at 5.24 us, as the first
   CLK4M edge reset the counter again.

On the stub (``make count-release``, chip deck of commit 7e22e1a, session
build), to 7 us at tt, with COUNT_RN released 1 us or 1.03 us after RST_N:

===============================  ============================  ============
Setting                          Release 1.000 and 1.030 us    Iterations
===============================  ============================  ============
reltol 1e-4, trtol 1 (in use)    runs                          115,942
reltol 1e-4, xtrtol 3            runs, runs                    90,104
reltol 2e-4, xtrtol 2            runs                          82,372
reltol 3e-4, xtrtol 2            runs, runs                    74,448
reltol 3e-4, xtrtol 3            stops at 6.83 us
reltol 1e-4, xtrtol 7            stops at 6.13 us, runs        74,832
reltol 1e-3, trtol 1             stops at 6.09 us
reltol 1e-3, xtrtol 7            stops at 6.14 and 6.09 us
===============================  ============================  ============

ngspice cannot change reltol or trtol within a running transient, so the
search, which runs with the counter held in reset and never stopped at any
setting, cannot run coarser than the cycles after DONE. A release of
COUNT_RN synchronised to CLK12 would remove the short run of the counter
between RST_N and the first CLK4M edge, but the stops after DONE come many
cycles after the release. chip keeps reltol = 1e-4 and trtol = 1.

Run cost read only the last transient
   CI's cost print took the last ``rusage all`` block of each log, so
   startup, which runs two transients with a reset between them, was
   counted at its second one only. The CI run of 5d0d3be printed 4.29
   million iterations, and the same logs sum to 4.36 million now that each
   block is added.

Crossings run with the wrong passives and with mismatch samples
   The first crossings configuration left the passives typical at the two
   supply crossings, and hc at a crossing also ran its 30 mismatch samples.
   The supply crossings now keep the passives of their sign-off corner, and
   the target runs without samples.

Crossings
---------

Each block's shortest bench runs outside CI at the four crossings that the
specification's ranges allow beyond the sign-off corners: ss_cold and
ff_hot each at the other end of the supply, and the passives against the
transistors (ss, -20 C, 1.08 V with bcs passives, and ff, 85 C, 1.32 V with
wcs). ``make crossings BENCH=NAME`` writes doc/records/crossings_NAME.txt.
Every row holds at every crossing (records of commit 8b5ff4e).

=========  =============================  ==============================  ==============================  =============================
Bench      ss, -20 C, 1.32 V              ff, 85 C, 1.08 V                ss, -20 C, 1.08 V, bcs          ff, 85 C, 1.32 V, wcs
=========  =============================  ==============================  ==============================  =============================
amp_loop   69.5 deg, 21.3 dB, 71 uA       57.4 deg, 28.2 dB, 125 uA       63.1 deg, 26.8 dB, 79 uA        64.0 deg, 22.7 dB, 109 uA
reg_loop   66.2 deg, 91.8 Ohm             77.7 deg, 103.8 Ohm             73.9 deg, 104.2 Ohm             71.4 deg, 94.0 Ohm
iref_loop  63.5 deg                       55.1 deg                        62.9 deg                        56.0 deg
startup    0.27 and 1.10 us               0.19 and 0.77 us                0.17 and 0.72 us                0.32 and 1.12 us
ring       8.91, 13.52 MHz, 2.09%, 49.8%  10.27, 16.57 MHz, 2.39%, 50.1%  10.34, 15.48 MHz, 2.07%, 49.6%  8.59, 13.98 MHz, 2.38%, 50.3%
hc         -66.11 dBc, 391.2 mVpp         -58.69 dBc, 404.9 mVpp          -58.19 dBc, 405.1 mVpp          -65.91 dBc, 387.7 mVpp
=========  =============================  ==============================  ==============================  =============================

amp_loop gives the phase margin, the loop gain at 1 MHz and the current,
reg_loop the worse phase margin and abs(Z_out) of its two load states,
startup the settling after the 10 us and the 2 us ramps, and ring code 2,
code 29, the largest step and the duty cycle. The thinnest figures are the
amplifier's 57.4 deg and the 1 to 11 MHz step of 43.2 and 43.5 dB (budget
43 dB) with bcs passives, and hc's -58.2 dBc there against the -62 dBc aim.

Open points
-----------

Run cost
   The CI run of f69a4f1, pinned to two cores, took 110 minutes and 3.92
   million Newton iterations, against 100 minutes and 2.5 million. chip is
   2.29 million of it, and a corner costs about 750,000 against 450,000.
   Both stand on the pending list (chip_runtime, ci_two_cores). The real
   neighbours in startup cost about 50,000 iterations a corner against
   2,900 before. hc's marker triangle and the counter deck's trapezoid
   solve the same problem twice, and one of them could serve both.

THD at ff_hot
   hc gives -58.6 dBc at ff_hot against the -62 dBc aim. The largest term
   is HD3 from the strings' RC delays, which drivers that lead the long
   strings by their extra delay would take out.

Supply tone through the ring
   The largest supply line is ring FM, because the DAC's and iref's output
   currents follow VDD. It grows as the tone moves towards f0.

Filter amplifier margins
   The phase margin at ff_hot is 56.5 deg against a 60 deg aim, the loop
   gain at ss_cold 20.6 dB against 22 dB, the input stack keeps only a few
   mV above VDSAT at 1.08 V, and the current spreads from 65 to 135 uA with
   the constant-gm bias.

Output noise
   The estimate from .noise is 163 uVrms from 10 kHz to 5 MHz at tt,
   against an aim of 150 uVrms, and 361 uVrms to 100 MHz (model bench,
   commit f414b6d).

model_thd margin
   The healthy model passes the row by 0.39 dB at tt and the flip-flop
   fault fails it by 0.46 dB. Drivers that lead the long strings would
   lower HD3 at tt, which widens the row's margin and narrows that fault's.

Q1's dummy load
   dff_master in johnson6 copies the master latch of dff.sch by hand and
   must be kept in step with it.

Not built yet
   The power-down mode (EN) and the layouts of every cell but the drivers
   and the network.
