Design notes
============

Each failure met while designing MARIS, with its cause and the fix. The
figures name the bench and corner that showed them.

Bias and regulator
------------------

Bias current too high
   The first beta-multiplier resistor (24 kOhm, from a weak-inversion
   estimate) gave 3.5 uA at tt. The devices run closer to moderate inversion,
   so the resistor was raised to 31 kOhm for 2.47 uA at tt.

Regulator output impedance too high
   The first ldo (plain divider, 8 of 10 mirror units, a 30-unit pass device)
   had an error-amplifier gain of about 2.7, a loop crossover near 0.9 MHz and
   abs(Z_out) of about 300 Ohm at 1 MHz against the 150 Ohm budget. Four
   changes brought it to 124 Ohm at worst (reg_loop, ss_cold): a feedforward
   capacitor across the upper divider, a wider input pair, mirroring 9 of 10
   load units onto the pass gate, and a pass device of 90 diode units. The
   low-frequency transconductance is about N (1 + k) gm_in / 2 (N the pass to
   diode ratio, k the mirrored share), which does not depend on load current
   because the pass device and the diode run at the same current density.

Regulator loop cannot be opened at its ports
   The loop closes inside the ldo and its ports are fixed, so neither Tian's
   method nor an L and C break can be placed from the bench. reg_loop runs a
   second copy whose feedback node is held at AC ground and takes the return
   ratio from Blackman's relation, T = Z_open / Z_closed - 1. A scratch copy
   of the cell with a real Tian break at the pass gate agreed within 0.7
   degrees and 0.7 dB (tt, heavy load).

Regulator too slow after a 2 us ramp
   The 3 us RST_N rule needs every self-biased quantity within 1% by 1.5 us
   after a 2 us supply ramp. VREG took 1.75 us at ss_cold, because the
   feed-forward capacitor charges through the upper divider (about 0.55 us)
   and at ss_cold the bias starts only about 0.5 us before the ramp ends.
   5.8 pF instead of 8 pF gives 0.84, 1.17 and 0.62 us (startup
   settle_fast_us at tt, ss_cold and ff_hot) and raises the worst abs(Z_out)
   from 104, 124 and 88 Ohm to 108, 127 and 92 Ohm, within the 150 Ohm
   budget (reg_loop, 2026-12-21).

Regulator current over budget
   With a 12-unit bleeder the ldo drew 62 uA at tt against 50 uA. An 8-unit
   bleeder gives 50.5 uA and raised the worst abs(Z_out) from 116 to 124 Ohm.

Filter amplifier
----------------

Compensation capacitor too small
   CC was first sized at 0.1 pF by a wrong MIM area, which gave 5 degrees of
   phase margin at a 104 MHz crossover. It is 0.67 pF from the kit's
   1.5 fF/um2.

Gain margin of 1.5 to 4 dB
   The indirect-compensation zero levels the amplifier gain near 1 above
   about 30 MHz, where C3 feeds back nearly all of OUT, and the inner Miller
   loop peaks near 80 to 100 MHz. 1 pF from the inverting input to VSS cuts
   the high-frequency feedback and gives 7.1 to 7.8 dB (amp_loop, all
   corners). A resistor in series with CC made the phase margin worse and
   was dropped.

Supply rejection of 27 to 28 dB
   The cascode gate bias had a high impedance and its PMOS source was near
   the edge of saturation, so supply ripple moved the cascode sources and CC
   turned it into a differential error. A wider, shorter diode, larger PMOS
   bias devices, 2 pF from the cascode gates to the tail and a copy of CC on
   the diode-side cascode source (so the common ripple cancels in the
   mirror) give 38 to 40 dB (amp_loop).

Headroom at 1.08 V
   The input pair at ss_cold and the cascodes when hot at 1.08 V fell out of
   saturation. Doubling the PMOS load and output widths and lengthening the
   cascode-bias diode to 3 um restored at least 4 mV of margin, for about
   4 dB of supply rejection.

Filter too weak at ff_hot
   With a 1.9 MHz corner the step from 1 to 11 MHz was 41.2 dB at ff_hot
   against the 43 dB that harmonics 11 and 13 need. The corner moved to
   1.72 MHz and the gain was retuned with the real amplifier in place.

Distortion of the class-A output stage
   With an ideal 1 MHz source in place of the network, the lowpass gave
   -63.7, -59.3 and -67.9 dBc (tt, ss_cold, ff_hot), all of it HD2, with
   22.5, 18.1 and 26.5 dB of loop gain at 1 MHz. The same run with an ideal
   amplifier gave -127 dBc or better, so the passives add nothing. The
   output sink carried a fixed current while the output PMOS alone followed
   the load, and at ss_cold the load current is a third of the sink's.
   More sink current would have broken the 150 uA budget at ff_hot, where
   the amplifier already drew 136 uA.

   The sink's gate is now driven together with MO's gate through 0.5 pF
   (CAB) and held at the mirror bias by about 0.5 MOhm of rhigh, so the
   stage works class AB. The tail went from 8 to 10 units and the sink from
   20 to 18, CC from 0.67 to 0.6 pF, and MO from 7 to 5 load widths to keep
   the systematic offset at zero. Results (amp_loop and a scratch lowpass
   run, 2026-12-21, tt / ss_cold / ff_hot): HD2 -72.9 / -77.4 / -70.8 dBc,
   loop gain at 1 MHz 24.9 / 20.6 / 28.7 dB, phase margin 63.2 / 70.5 /
   56.5 deg, supply rejection 40.6 / 37.3 / 46.8 dB, 93 / 65 / 135 uA. hc
   moved from -59.57 to -62.36 dBc at tt and from -57.67 to -66.21 dBc at
   ss_cold (schematic drivers and network). A larger CAB (1 pF) cost 2 dB
   of supply rejection for no better THD, and a smaller CC (0.5 pF) left
   54.6 deg at ff_hot. The supply crossings gave 21.3 dB and 69.5 deg
   (ss at 1.32 V) and 28.2 dB and 57.4 deg (ff at 1.08 V). The loop gain at 1 MHz is now a row of our
   own, amp_loop_gain.

Clock generation
----------------

DAC reference diode of one wide device
   The PREF diode was one 25 um, five-finger device mirrored by 0.5 um DAC
   units, and narrow-width effects made the DAC give 1.55 times the iref
   current at code 16 instead of 1.12, moving by 13% over corners. The diode
   is now built from copies of the DAC unit.

Ring frequency grew slower than its current
   The period behaved as a/I plus a fixed part of about 17 ns, so f(31)/f(16)
   was 1.165 against the 1.268 that the DAC law needs. Wider switches cut the
   fixed part to about 11 ns.

Ring spread over corners
   With MIM stage loads the frequency at code 16 spanned 0.647 (ss_cold) to
   1.359 (ff_hot) of typical against 0.81 to 1.32, because the MIM corner
   moves with the rppd corner and the thresholds add about another factor of
   0.78 at ss_cold. Three changes brought it to 0.828 and 1.033 (ring bench):
   gate-capacitor stage loads (NMOS and PMOS, twice the PMOS area), whose
   charge over a swing falls as the threshold rises and so offsets the slow
   corner; starve mirrors of L = 4 um, because at 1 um channel-length
   modulation moved the stage current by 8% each way; and DAC units and PREF
   diode of L = 8 um, because at 2 um the DAC current sat 14% high and moved
   7.5% from 1.08 to 1.32 V. Wider starve devices (16/4 and 32/4) dumped
   their drain charge onto the outputs and widened the spread again, and
   starve devices placed at the outputs kicked the shared bias lines, so both
   were dropped.

Level shifter latch flipped slowly during the supply ramp
   With the drawn network the whole circuit needs the KLU solver (see "Drawn
   core" below), and the first chip run at tt with it stopped with "timestep
   too small" at 1.67 us, inside the 2 us ramp. A probe that prints node
   voltages at every Newton iterate (a Verilog-A module loaded beside the
   deck, scratch) showed the cause. VREG trails VDD during the ramp (0.63 V
   at VDD = 1.015 V), so the cross-coupled latch sat in the state opposite
   to its input, with X at -0.13 V and XB at 0.69 V, while its pull-down
   (gate at VREG) slowly gained on the keeper (gate at -0.13 V). Near the
   flip the iterates swung X between -0.57 and +0.36 V without converging
   for about a hundred iterates, then the counter's clock buffer nodes and
   everything else ran off to 1e4 to 1e22 V, and every retry started from
   there. A latch that flips by slow contention is a bifurcation that the
   PSP model, without junction limiting, cannot take in one step.

   The level shifter is now a current-mirror stage with no latch. INB turns
   on a long, narrow NMOS into a PMOS diode (a few uA), the mirror twice the
   diode pulls XB high, and IN pulls XB low directly. The chip deck that
   stopped at 1.67 us ran through 3 us with it (scratch, KLU, tt). The ring
   bench gives the same frequencies as before (12.07 MHz at code 16 at tt,
   9.99 at ss_cold, 12.53 at ff_hot) and a duty cycle of 50.0 to 50.5%
   (ring, all corners and the two supply crossings, 2026-12-21) against
   50.6 to 51.2% with the latch.

Ring bench measured code 0 too early
   Code 0 was measured at 1.3 us, before bias and iref had settled at
   ss_cold, which showed a false 6.3% step. Code 0 is now held until 5.1 us.

Ring bench read slow codes across a code change
   Six cycles counted from the first rising edge need about 8.7 MHz to fit
   in the 0.8 us window of a code. At ss_cold the windows of codes 0 and 1
   took in cycles of the next code, so the 0 to 1 step read 2.63% instead
   of 2.32%, and with ff transistors and wcs passives 5.36% instead of
   2.57%. Each window now counts the most whole cycles (at least four) that
   end before the next code change (ring bench, 2026-12-21).

Units merged into multi-finger devices
   To cut the instances of the whole circuit, each DAC bit became one
   device with w and ng scaled by its weight (bit k: w = 2^k um, ng = 2^k),
   and so did the DAC offset (w 40 um, ng 40), the PREF diode (w 50 um,
   ng 50), the ldo's error-amplifier mirrors (10 and 9 fingers) and the
   bias's K device. Every finger keeps the unit's width, so ratios hold,
   and the mismatch of w and ng scales with area as a unit array does,
   where m copies would share one draw. Instances went from 483 to 437. No
   ring, reg_loop or iref_loop figure moved by more than a few tenths at
   any corner (ring, reg_loop and iref_loop at tt, ss_cold and ff_hot,
   2026-12-21); the ring bench at tt went from 132 to 103 CPU s.

DAC step above 2.5% with ff transistors
   With an offset of 40 units the step from code 0 to 1 was 2.39% at tt,
   2.32% at ss_cold and 2.57 to 2.59% with ff transistors (ring bench,
   2026-12-21). With ff transistors f(0) sits below the straight line
   through codes 16 and 31 (0.704 of code 16 at ff, 85 C, 1.08 V, against
   0.714 for a frequency in proportion to the current), so the first step
   is the largest. The offset is now 44 units. The ring bench now also runs
   codes 2 and 29, and three rows hold the result at every corner: the
   largest step of 0 to 2, 15 to 16 and 29 to 31 at 2.5% or less, code 2
   below 12 MHz and code 29 above it. The stage loads were then sized
   twice. Loads of 4.0 and 8.0 um kept 12.08 MHz at code 16 at tt, but
   scaled by the ratio of the runs below, code 29 at ss_cold would have run
   at about 11.9 MHz (not run). Loads of 3.9 and 7.7 um gave 12.51 MHz at
   tt and 12.34 MHz at code 29 at ss_cold, only 2.8% above the target,
   which the ring's mismatch (below) can use up.

Ring frequency under mismatch
   Ten fixed-seed mismatch samples of the ring bench at tt with the
   3.9 and 7.7 um loads spread code 16 from 11.90 to 12.75 MHz, a sigma of
   2.2% (0.273 MHz), while the largest step stayed at 2.11 to 2.23% (ring,
   --samples 10, 2026-12-21). At ss_cold a shift of 2.8% would have used up
   the two spare codes at the top. The loads are now 3.7 and 7.3 um, which
   puts code 16 at 13.24 MHz at tt and code 29 at 13.03 MHz at ss_cold,
   8.5% above 12 MHz, about four sigma. Code 2 stays at 10.49 MHz or less
   (ff_hot), 12.6% below it. The search then ends near code 11 at tt, 23 at
   ss_cold and 9 at ff_hot. Largest step 2.17, 2.11 and 2.37% (tt,
   ss_cold, ff_hot), and at the four crossings 2.37% or less, with code 29
   at 13.40 MHz or more and code 2 at 10.24 MHz or less (ring, main
   configuration and a scratch configuration of the crossings,
   2026-12-21). Ten mismatch samples at tt with these loads gave 12.58 to
   13.49 MHz at code 16, again a sigma of 2.2%, and a largest step of 2.11
   to 2.23%. The cost is the untrimmed frequency without CLK4M, 1.103
   MHz at tt, which no row covers.

Stage loads with the wires inside the ring
   The ring, the DAC, iref and the flip-flops now carry the routes inside
   them at 0.15 fF/um (see "Floorplan"), which puts 1.5 fF on each stage
   output of the ring. With the 3.7 and 7.3 um loads kept, code 16 fell
   from 13.24 to 13.04 MHz at tt and code 29 at ss_cold from 13.03 to
   12.78 MHz, only 6.5% above 12 MHz (ring at tt, ss_cold and ff_hot,
   2026-12-21). The loads are now 3.6 and 7.1 um. That gives 13.43 MHz at
   code 16 at tt, 13.14 MHz at code 29 at ss_cold (9.5% above 12 MHz) and
   10.66 MHz at code 2 at ff_hot (11.2% below it), so both ends keep more
   than four sigma of the ring's mismatch. The largest step is 2.15, 2.11 and
   2.37% and the duty cycle 50.3, 49.8 and 50.0% (tt, ss_cold, ff_hot).
   Code 16 at ss_cold and ff_hot is 0.822 and 1.046 of tt. Untrimmed,
   without CLK4M, the sine now runs at 1.119 MHz at tt. Ten mismatch
   samples at tt spread code 16 from 12.76 to 13.67 MHz, a sigma of 2.2%
   as before, with sigmas of 2.0% at code 29 and 2.4% at code 2 and a
   largest step of 2.12 to 2.23% (ring, --samples 10, 2026-12-21). The
   crossings were not rerun.

iref loop cannot be opened at its ports
   A small rppd (RTEST) sits between the resistor node and the amplifier
   input, and iref_loop injects an AC current there, which equals a series
   voltage of RTEST times that current. The loop gain is -v(VR)/v(FB).

Harmonic-cancellation path
--------------------------

Mismatch runs stalled on driver edges
   In hc, 6 of 30 mismatch samples at tt stopped with "timestep too small"
   at the supply node, always on a bench-clock edge. A 200 pF bypass at the
   supply pin, which every real supply has, cleared one of them, and 300 ps
   bench-clock edges instead of 200 ps let the rest through in a later run,
   which hid the fault rather than mended it. The cause turned out to be a
   breakpoint that ngspice loses on some clock edges (see "hc mismatch
   stalls" at the end). hc now drives the counter with the edges that the
   level shifter gives CLK12 at ff_hot, its fastest corner (107 ps rise and
   73 ps fall from 10 to 90%, against 129 and 84 ps at tt and 161 and 118 ps
   at ss_cold; scratch deck of lshift into johnson6, 2026-12-21), and
   carries a second pulse source that restores the lost breakpoints.

hc shortened to 9 us at a relative tolerance of 1e-3
   A version of hc that took THD over the last 4 periods of an 8 us run
   lost 4 of its 30 mismatch samples to "timestep too small", which turned
   out to be lost clock breakpoints (see "hc mismatch stalls"). With the
   breakpoint marker in place, hc now runs 9 us and takes THD over the 4
   periods from 5 to 9 us. Cut from the 12 us runs of the drawn core, that
   window gives THD within 0.03 dB of the last 8 periods at every corner,
   while the 4 to 8 us window is still 0.5 dB off at ss_cold (OUT's period
   mean settles by about 4.5 us there). hc also runs at reltol = 1e-3. It
   has no latch that flips by contention and no co-simulated logic, and its
   THD at 1e-3 was -62.134, -66.312 and -58.601 dBc at tt, ss_cold and
   ff_hot against -62.143 at 1e-4 (tt) and -62.140, -66.289 and -58.601 from
   the same window of the 12 us runs at 1e-4. At tt the run took 36,632
   Newton iterations and 165 CPU s against 56,238 and 225 s at 1e-4 (hc,
   9 us, scratch copies of the deck, 2026-12-21, machine loaded). All 30
   mismatch samples at tt ran through, from -62.571 to -61.728 dBc against
   -62.58 to -61.72 with the 12 us bench at 1e-4, in 4,122 CPU s in all
   (1,099,414 iterations) against 9,420 s in the CI run of 2026-12-21.

Counter clock buffers shared
   Each flip-flop had its own clock buffer pair. One pair in johnson6 now
   drives both phases of all six flip-flops, sized so that every phase
   switches at least as fast as a local pair did into one flip-flop at tt
   and ss_cold, which takes the counter from 166 to 146 transistors. hc at
   tt gave -59.57 dBc and 406.7 mVpp afterwards (2026-12-21) against -59.53
   and 406.7 before.

Correction gate off the driven phases
   The gate for D2 took Q1 and Q3, so those two phases carried a gate
   input more than Q2, Q4 and Q5, and a dummy buffer on Q6 balanced no
   driven phase. The gate is now one AOI stage, D2 = NOT(QB1 | (QB3 & Q6)),
   which is the same function as Q1 & (Q3 | QB6). QB is a separate
   inverter off Q inside dff, and loading it with the gate's input, a D
   input and 8.1 fF moved Q by under 1 ps at ss_cold (scratch pair of
   flip-flops, one QB loaded). Q1 feeds no flip-flop, so it gets a copy of
   a flip-flop's master latch (dff_master in johnson6) as the D input that
   Q2 to Q5 each see, and the Q6 buffer is gone. The counter has 152
   transistors instead of 146.

   In a scratch deck of johnson6 into the drivers at ss_cold with a 20 MHz
   clock, Q1 to Q5 switch 330.2 to 330.4 ps after the clock rising and
   378.2 to 380.3 ps falling, against 331.8 to 339.7 and 377.1 to 392.0 ps
   with the old gate (Q3 slowest). From reset the counter went through
   the 12 legal states with no illegal one in 40 clocks. An enumeration of
   the gate's logic over all 64 states shows that every state reaches the
   12-state cycle within 19 clocks.

Transient stalls at a relative tolerance of 1e-3
   To shorten the chip run we tried reltol = 1e-3, which left the THD of hc
   unchanged (-59.53 dBc both ways at tt). chip then stopped with "timestep
   too small" between 1.9 and 12.7 us, and so did the ring bench at 8.71 us
   (tt), "trouble with node vdd".

   The cause is a Newton divergence in the lshift latch, not the supply. On
   a rising OSC edge the step through the latch flip is 50 to 190 ps at
   1e-3 (10 to 20 ps at 1e-4), and node X, the drain of XMN2, has only a few
   fF. Each new step starts Newton from the last solution, and the first
   iterates throw X to -8.5 V. The kit's PSP model has no junction voltage
   limiting, so the iterates cycle between about -0.9 and -0.34 V, then one
   lands near a singular Jacobian and overflows to NaN. ngspice retries the
   smaller step from that last iterate, so every retry starts from NaN and
   the step shrinks to its minimum. "vdd" is only the first node that moved
   thousands of volts before the NaN. Zero-current probe devices compiled
   with OpenVAF, which print the node voltages at each iterate, showed this
   (scratch decks, ring bench at tt, 2026-12-21).

   The same runaway happens at 1e-4, only less often: in a whole ring run at
   tt, 43 attempts had ten or more iterates outside -1 to 2.5 V at 1e-4
   against 165 at 1e-3, with the largest iterate 511 V instead of NaN. So a
   stall is a matter of odds. Wire loads on the latch nodes, keepers and a
   latch with series PMOS pull-ups cut the odds by up to 15 times but did
   not remove them. Every bench therefore keeps reltol = 1e-4, and the fix
   at the cause needs junction limiting in the device model or a retry from
   the last accepted point in the simulator, neither of which this project
   changes.

XSPICE devices tighten every time step
   With any XSPICE device in a deck, ngspice lowers trtol from 7 to 1, so
   the chip deck takes about 1.5 times the timepoints of the same circuit
   without the co-simulated logic. Our A devices are only bridges and the
   digital co-simulation, with no analog state of their own, so restoring
   trtol = 7 (the xtrtol option) would be sound. In practice the coarser
   steps raise the odds of the latch runaway above: over the first 8 us at
   tt, xtrtol = 7 stopped at 1.70 us, xtrtol = 7 with series-PMOS lshift
   ran 8 us in 371 CPU s against 549 s at trtol = 1 but a whole run of it
   stopped at 12.79 us, and xtrtol = 3 ran 8 us in 445 s (scratch decks of
   chip, 2026-12-21). chip keeps trtol = 1.

Figures printed from an aborted run
   After an aborted transient the chip deck still printed power_uw = 0 and a
   count of illegal counter states from failed measurements. Every figure of
   chip is now printed only when the transient reached its end.

Whole-circuit run still twice its aim
   The first whole circuit took 2,949 CPU s at tt for 50 us with the counter
   running throughout. The plan cut the run to 36.6 us, held the counter in
   reset through the search, moved the supply tone into chip (one run a
   corner instead of two) and merged instances where no ratio depends on
   them, and aimed at 25 CPU minutes a corner. Measured on the loaded
   machine of this session with the merged clock-generation blocks (chip,
   2026-12-21): 3,197 CPU s at tt (205,301 timepoints, 60,258 rejected,
   680,133 iterations), 3,287 s at ss_cold and 2,868 s at ff_hot. About
   87% of the time is device evaluation, about 4.7 ms an iteration for some
   440 PSP and R3-CMC instances, and the ring's edges set about 5,600
   timepoints a microsecond, so the idle counter, drivers, network and
   filter cost as much during the search as they do later. The hold and the
   merges were outweighed by the tighter time steps that the co-simulation
   forces (see the note on XSPICE devices above). Three attempts at the
   remaining factor of two are recorded there: xtrtol = 7, xtrtol = 7 with
   a series-PMOS level shifter, and xtrtol = 3. Each coarser setting ran
   into the latch runaway sooner or later. The cap of the chip bench is 110
   minutes, twice its slowest corner. The fix that would reach the aim is
   junction limiting in the transistor model, which would let trtol and
   reltol return to their defaults.

   With the drawn core, the class-AB amplifier and the current-mirror level
   shifter, the CI run of 2026-12-21 took 3,341, 3,438 and 3,165 CPU s at
   tt, ss_cold and ff_hot (235,333, 245,643 and 218,096 timepoints), with
   every core busy. The level shifter's latch, on which all three coarser
   settings above had stalled, is gone, so xtrtol = 7 is worth a fourth
   attempt. Over the first 12 us of chip at tt (ramp, ring start and the
   first search windows) it ran through in 475 CPU s and 24,872 timepoints
   against 790 s and 47,923 with trtol = 1 (scratch copies of the chip deck,
   run side by side, 2026-12-21). A whole run at every corner, with THD
   within 0.3 dB and frequency within 0.1% of the trtol = 1 runs, has not
   been made yet.

   Two more attempts were made on whole runs at tt (scratch copies of the
   chip deck, 2026-12-21). With xtrtol = 7 the run passed the ramp and the
   whole search but stopped with "timestep too small" at 34.21 us, after
   DONE, with the counter and drivers switching, after 2,130 CPU s. The
   counter's clock now comes from the ring with no breakpoint at its edges,
   and a coarser step across a CLK12 edge throws the toggling flip-flop's
   iterates off, as the lost breakpoint did in hc. With reltol = 1e-3 (and
   trtol = 1) it stopped at 5.034 us, in the 250 ns after RST_N in which
   COUNT_RN is released until the first CLK4M edge, so the counter starts
   asynchronously to CLK12. The ring bench alone runs through at 1e-3 now
   that the level shifter has no latch (tt, 37 CPU s against 130, codes
   within 0.2% of 1e-4). A loose tolerance during the search only was also
   tried: ngspice stops a transient and resumes it (``stop when``,
   ``resume``), but an ``option reltol`` in between only changes the task,
   not the running circuit, so the resumed part kept 1e-3 (ring bench,
   scratch). xtrtol = 3 stopped at 5.20 us, in the same 250 ns after RST_N.
   xtrtol = 2 ran a whole run at tt with the 3.9 and 7.7 um ring loads in
   636,150 iterations against 759,981 for trtol = 1 in the CI run, with
   trim code 13, THD -63.01 dBc and a frequency error of 0.68%, but a run
   on the machine as loaded as CI's still took 3,353 CPU s, and no other
   corner was run with it. chip therefore keeps reltol = 1e-4 and
   trtol = 1. Both stops inside the 250 ns burst point at the counter's
   reset being released asynchronously to CLK12, where a flip-flop can sit
   near its metastable point. A release of COUNT_RN synchronised to CLK12
   would take that event out of the run and is the next change to try.

   In the CI run of 2026-12-21 with the final ring loads and the hc bench
   at 9 us, chip took 3,914, 4,157 and 3,853 CPU s at tt, ss_cold and
   ff_hot (750,632, 809,420 and 743,767 iterations), the whole run 75
   minutes of wall time and 291 CPU minutes on 8 cores.

Trim search and co-simulation
-----------------------------

Search windows are 16 cycles, not 14
   The edge counters see the end of a window through their synchronisers up
   to three CLK12 cycles later, 375 ns at the slowest ring. A decision taken
   in the first two settle cycles could read a count still moving, so the
   search waits two CLK4M cycles after each window before it decides and
   then two more for the ring to settle. DONE rises 25.4 us after reset
   instead of the 23 us of the first estimate, still inside the 30 us of the
   frequency row.

Co-simulated search never reset without CLK4M
   A whole-circuit run at tt with CLK4M held low gave trim code 0 and
   0.73 MHz instead of the code 16 of the plan. ngspice's Icarus shim sets
   every input of the Verilog to 0 before the processes start, so a reset
   that is low from the first instant makes no edge, and flip-flops that
   react to an edge of RST_N or CLK4M stay unknown. With CLK4M they were
   reset at its first edge, which hid the fault. Real flip-flops follow the
   level of an asynchronous reset. The chip bench now co-simulates
   trim_search through a top that delays RST_N by 1 ps, which turns the
   level at time zero into an edge. A digital check of the logic through
   the same bridges gave code 16, DONE low and COUNT_RN high without CLK4M,
   and a finished search with it. The whole circuit at tt with CLK4M held
   low (scratch copy of chip, 16 us, 2026-12-21) gave code 16, DONE at 0 V
   throughout, COUNT_RN at 1.196 V or more from 5.3 us on and OUT at
   1.0047 MHz, so the sine runs at code 16 as planned.

Co-simulated outputs and unknown levels
   The earlier note that every Verilog 1 reached the bridges as UNKNOWN was
   made before the reset fault above was found. With the search reset, a
   digital run through the same bridges with UNKNOWN mapped to mid-supply
   gave every output as a clean 0 or 1 (2026-12-21). The output bridges now
   map UNKNOWN to mid-supply, so an unknown can no longer pass for a valid
   level.

Brace expressions in the control section
   The first chip run of the new bench (tt, 56 CPU minutes) gave no figure:
   its measurements compared waveforms with {0.5*vdd}, which ngspice
   evaluates in the netlist but not in .control, so every measure that used
   it failed and DONE was never found. The levels are now half the mean
   supply over the end of the run, and the control section was checked on a
   stand-in circuit with the same node names before the next run.

Co-simulation that does not load only warns
   A relative path to the compiled logic failed to load, and ngspice carried
   on with a warning and a frozen code 16. The path is now given under
   $ROOT, and the chip bench writes no waveform unless DONE rose, so such
   a run fails instead of passing at code 16.

A stopped ring was judged on the previous window's count
   The edge counters were cleared only by the first CLK12 edge of a window,
   so a ring that stopped between windows left the last count in place and
   every later window decided on it. In the logic bench's case
   ring_stops_between_windows the MSB window counted 78, and the search then
   drove the code down to 0 where the reference model ends on 15. A ring
   that stalls at a low code would be pushed further down and stay stopped.
   The CLK4M side now clears both counters and their synchronisers
   asynchronously from the end of each window until a cycle before the next
   one opens, when every counter register already holds its reset value, so
   the release carries no timing hazard. The clear stays asserted after
   DONE, which also stops the counters. With the fix all 18 cases of the
   logic bench pass; the RTL before it failed that one case (logic bench,
   2026-12-21).

Unused state encodings
   Verilator stops on CASEINCOMPLETE because the three-bit state register
   has three unused encodings and no default. The bench passes
   -Wno-CASEINCOMPLETE and the RTL is unchanged, because an upset into an
   unused encoding would only stall the search and no case tests for upsets.

First flow timing report unreadable
   OpenROAD's report_worst_slack prints "worst slack max X" and "worst slack
   min X". The flow script first looked for "worst slack X" and stopped with
   an unreadable report, as it should, and now reads both lines.

Model of the harmonic-cancellation path
---------------------------------------

The model (python/maris/model.py) works harmonic by harmonic. Each driver
output is a pulse between VSS and VREG with its own edges, delays and duty
cycle, each string has its measured conductance, its distributed RC response
and its driver's on-resistance, the regulator's output impedance acts on the
network's current (the ripple it leaves on VREG multiplies every phase that
is high, solved by convolution), and the lowpass is a nodal solve of its
measured parts around an amplifier of finite gain and GBW. The model bench
(python/maris/model_bench.py) takes every parameter from short block decks
in benches/model at the corner (counter and drivers from hc's own sources,
rnet at DC and AC, ldo output impedance, amplifier gain, lowpass response
and .noise), then runs benches/hc.sp as it stands and compares the two.

Model HD2 4.4 dB low
   The first model gave -64.21 dBc (HD2 -69.27) against hc's -62.13 dBc
   (HD2 -64.86), while every other harmonic agreed within 0.6 dB. The
   missing term was the amplifier's own HD2, -72.8 dBc with a pure sine,
   which adds nearly in phase to the HD2 from the regulator's output
   impedance. The lowpass deck now takes each harmonic with its phase, and
   the model adds c_k = D_k c_1^k at OUT. That gave -62.40 dBc against
   -62.13 (model bench at tt with the 12 us hc, 2026-12-21), with no fitted
   factor.

Where the THD comes from
   With one term removed at a time (model, parameters of the block runs at
   each corner, 12 us hc, 2026-12-21), HD3 comes from the strings' RC delays
   (-68.3, -72.5 and -64.2 dBc at tt, ss_cold and ff_hot, against -86.6,
   -95.0 and -81.5 without them) and HD2 from the regulator's output
   impedance and the amplifier together (-65.2 dBc at tt; -73.6 without
   Z_out, -69.3 without the amplifier's distortion). The counter and driver
   timing errors move THD by about 0.2 dB. The extracted strings' delays are
   1.21 to 1.26 ns for the 26-unit strings, 0.37 to 0.38 ns for the 15-unit
   ones and 0.31 ns for the 13-unit one, a spread of 0.95 ns against the
   0.7 ns of the THD budget. At ff_hot HD2 (-63.2 dBc), HD3 (-64.2) and
   HD11 (-64.8, from the lowpass with bcs passives) together make the
   -58.6 dBc of the drawn core, against the -60 dBc aimed at.

Short AC tables and slow operating points
   The model keeps 48 harmonics in the products with the VREG ripple, so it
   refused AC tables that ended at 30 MHz, and the rnet and ldo decks now
   sweep to 100 MHz. The amp deck took 49 CPU s without KLU, about 6 s per
   operating point of the extracted network, so it is split into gain and
   parts with KLU and noise without it (KLU breaks .noise).

Control-section traps in the block decks
   ``print -i(vp1) -i(vp2)`` is read as one expression, ``wrdata`` inside a
   ``foreach`` loses the loop index (the loop is unrolled), and the spectrum
   of a second noise run is plot noise3, not noise1. The counter reader
   could take phase centres a whole period apart, which its synthetic test
   caught, and the centres are now folded against Q3's.

Noise is an estimate
   ngspice has no periodic noise analysis and its devices are silent in
   transient, so the bench estimates noise from .noise of the amplifier in
   the filter and of the network: 365 uVrms at OUT from 10 kHz to 100 MHz,
   9.1 uVrms of it from the network, which would add about -67.7 dBc in an
   8-period fit (tt, 2026-12-21). The drivers' switching current on VREG,
   the noise of the on-resistances and the amplifier's output resistance are
   not in the model. The last leaves the model's lowpass 0.6 to 0.9 dB low
   at 11 and 13 MHz, which explains most of its HD11 and HD13 error.

Weights row passes on its seeds only
   In 2000 model draws of the 95 units with the kit's rppd mismatch (0.457%
   a unit, from the statistical model; 0.459% measured over 1,200 units in a
   scratch deck at three seeds) 40 draws give a weight error above the
   0.45% of rnet's weights row, and 29 of 66 blocks of 30 draws hold one.
   The row's 30 fixed seeds give 0.412% at worst. Such a draw costs only a
   few tenths of a dB of THD (worst of 2000 draws -61.73 dBc), so the row's
   limit is tighter than the THD needs, and it stays as it is
   (doc/records/model_sweep.txt).

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, beyond the three sign-off corners. Supply
crossings used ``signoff sim ... --at vdd=``; the passives crossings used
scratch decks with the kit's corner libraries, which are not kept.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Crossing
     - Result
   * - bias, ldo (startup, reg_loop)
     - ff, 85 C, 1.08 V
     - phase margin 75.8 deg or more, abs(Z_out) 106.9 Ohm, settle 0.245 us
   * - bias, ldo (startup, reg_loop)
     - ss, -20 C, 1.32 V
     - phase margin 64.6 deg or more, abs(Z_out) 98.4 Ohm, settle 0.555 us
   * - bias, ldo (scratch)
     - ss, -20 C, 1.08 V, rppd and cap bcs
     - phase margin 72.2 deg, abs(Z_out) 108 Ohm, settle 0.245 us
   * - bias, ldo (scratch)
     - ff, 85 C, 1.32 V, rppd and cap wcs
     - phase margin 70.1 deg, abs(Z_out) 98 Ohm, settle 0.575 us
   * - amp, lpf (scratch)
     - eight crossings of process, temperature, supply and passives
     - phase margin 62.8 to 75.2 deg, GBW 35.7 MHz or more, supply rejection
       37.7 dB or more, 1 to 11 MHz step 43.25 dB or more, current 136 uA
       or less
   * - ring (ring bench, scratch configuration for the passives)
     - ss, -20 C, 1.32 V
     - code 0, 16, 31 at 0.627, 0.853, 1.054 of tt's code 16, largest step
       2.31%, duty 50.71%
   * - ring
     - ff, 85 C, 1.08 V
     - 0.713, 1.013, 1.285 of tt, step 2.57%, duty 50.91%
   * - ring
     - ss, -20 C, 1.08 V, rppd and cap bcs
     - 0.725, 0.984, 1.204 of tt, step 2.30%, duty 50.48%
   * - ring
     - ff, 85 C, 1.32 V, rppd and cap wcs
     - 0.597, 0.851, 1.086 of tt, step 2.57%, duty 51.04%
   * - bias, iref, ldo (startup, reg_loop, iref_loop)
     - the same four crossings
     - settle_fast_us 1.081 or less, phase margin 66.2 deg or more,
       abs(Z_out) 113.2 Ohm or less, iref phase margin 55.3 deg or more
   * - johnson6, drivers, rnet, lpf (hc, drawn drivers and network)
     - ss, -20 C, 1.32 V
     - THD -65.88 dBc, 391.2 mVpp
   * - johnson6, drivers, rnet, lpf (hc)
     - ff, 85 C, 1.08 V
     - THD -58.72 dBc, 404.9 mVpp (bench clock of 300 ps edges without the
       breakpoint marker)
   * - johnson6, drivers, rnet, lpf (hc, scratch)
     - ss, -20 C, 1.08 V, rppd and cap bcs
     - THD -58.23 dBc, 405.1 mVpp
   * - johnson6, drivers, rnet, lpf (hc, scratch)
     - ff, 85 C, 1.32 V, rppd and cap wcs
     - THD -65.66 dBc, 387.7 mVpp
   * - amp (amp_loop)
     - ss at 1.32 V, ff at 1.08 V
     - loop gain at 1 MHz 21.3 and 28.2 dB, phase margin 69.5 and 57.4 deg
   * - lshift (ring)
     - ss at 1.32 V, ff at 1.08 V
     - duty 50.02% and 50.25%, code 16 at 10.30 and 12.23 MHz

The ring, startup, reg_loop and iref_loop figures are from runs of
2026-12-21 after the multi-finger merges. Code 16 stays within 0.81 to 1.32
of tt and two codes are spare at each end everywhere, but at ss_cold code 29
lies only 0.6% above 12 MHz, and the DAC step exceeds the 2.5% of the plan
with ff transistors (2.57 to 2.58%, always the step from code 0 to 1).
The hc crossings ran on 2026-12-21 with the class-AB amplifier and the
extracted drivers and network, the supply crossings through ``signoff sim
... --at vdd=`` and the passives crossings as scratch copies of the
ss_cold deck with the kit's corner libraries swapped. Every one stays far
inside the thd row (-50 dBc) and the amplitude row (340 to 460 mVpp). The
amplifier and the level shifter were run again at the supply crossings
after their redesign.

Open points
-----------

Ring and regulator loads in reg_loop
   reg_loop stands rppd resistors in for the ring and driver load at its
   least and most current. No AC run with the real switching load exists.

Drivers layout
--------------

The drivers are drawn by layout/drivers.tcl (``make layout``) as one row of
five channels, 53.6 by 29.65 um. In each channel the two VDD buffers sit
between the VDD rail at the bottom and the VSS rail, and the final inverter
sits above the VSS rail with its PMOS under the VREG rail at the top. Every
device is drawn with the schematic's width and fingers. The one exception is
the 66 um PMOS of P2 and P4, whose 14 fingers are 4.715 um each (66.01 um in
all) because 4.714 um is off the 5 nm grid. The gates of each final NMOS and
PMOS meet in one poly bar between them. Both drain bars leave on one Metal2
riser that runs straight up to P at the top edge, so the wire from each final
inverter to its pin is the same 10.75 um in every channel. Q comes in from
the bottom edge in Metal2.

The buffer PMOS sit in a VDD well and the final PMOS in a VREG well, 11 um
apart, each tied along the length of its rail, and the substrate is tied
under the VSS rail. The rails are 2 um of Metal1. The script works out the
worst drop next to the rail width: 0.11 mV with all five strings conducting
and the rail fed from one end, against 0.44 mV (0.1% of the 0.44 V that
each string's current times its resistance comes to).

The estimated gate wire loads CB1 to CB5 (5 fF each) left the schematic.
Magic extracts 4.7 fF on b1 and b5, 7.3 fF on b2 and b4 and 8.1 fF on b3,
and 95 fF of wiring in all.

signoff/drivers.toml judges the drawn cell on its own: the kit's DRC, LVS
(30 devices and 13 ports match) and a C-only extraction, then the drivers
bench on the extracted netlist at tt, ss_cold and ff_hot. The bench drives Q1
to Q5 30 degrees apart at 1 MHz through 1 kOhm and loads P1 to P5 with their
strings of rppd units, which end at a 0.44 V mid-rail node. VREG comes
through 100 Ohm with 400 pF beside it, about the regulator's output impedance
and capacitor. The bench prints the largest difference between the rise and
the fall delay from Q to P over the five channels, which the delay_match row
holds to 100 ps. It also prints the on-resistance of each channel from the
steady levels before each edge, which no row reads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay mismatch (ps)
     - Largest R_on (% of its string)
     - R_on high against low (%)
     - CPU s, timepoints, rejected, iterations
   * - tt
     - 27 (P1 and P5)
     - 0.081
     - 7.4
     - 10.6, 3,582, 263, 8,679
   * - ss_cold
     - 28 (P5)
     - 0.092
     - 12.6
     - 13.3, 3,548, 243, 8,596
   * - ff_hot
     - 25 (P5)
     - 0.085
     - 17.4
     - 13.6, 3,568, 247, 8,606

The figures come from ``signoff run signoff/drivers.toml -j 1`` on
2026-12-21, which ended in SIGNOFF PASS after about 70 s of wall time (CPU
times vary by a few seconds with the load on the machine). The budgets of
the architecture are 100 ps, 0.1% and 20%. The schematic gives the same
27 ps at tt. After the wire loads left the schematic, hc at tt (schematic,
no mismatch) gave -59.57 dBc and 406.71 mVpp, as before, in 197.5 CPU s
(25,865 timepoints, 5,738 rejected, 84,581 iterations). signoff/maris.toml
now names the drivers' layout, so hc and chip simulate the extraction (see
"Drawn core in the whole circuit").

Bench edges
   The Q edges come from a scratch run of johnson6 into the drivers'
   schematic (2026-12-21). Q3 rose and fell in 84 and 110 ps from 10 to 90%
   at tt, 117 and 157 ps at ss_cold and 67 and 89 ps at ff_hot. The bench
   uses the ff_hot edges at every corner, so it is never gentler than the
   counter.

Crossing times in whole picoseconds
   ngspice's ``meas ... when`` returned every crossing of the drivers bench
   on a 1 ps grid, although the time points fall anywhere (a Q crossing that
   interpolates to 45.3 ps read 45 ps). Each mismatch figure can therefore be
   up to 2 ps off, which is small against 100 ps.

Fast PMOS at ff_hot
   The final PMOS was sized for 0.1% of its string at ss_cold, where its
   gate drive is only VREG, and the NMOS to match it within 20% over the
   corners. At ff_hot the PMOS ends up 17% stronger than the NMOS (33
   against 40 Ohm on P3), close to that 20%, and at ss_cold it is 13%
   weaker. The delay mismatch stays between 25 and 28 ps at every corner.

rnet layout
-----------

The network is drawn by ``layout/rnet.tcl`` as five rows of 21 rppd units
(w 1 um, l 15.3 um) on a 2.0 um by 17.0 um grid. The 95 string units fill
columns -9 to 9, and columns -10 and 10 hold the ten dummies, so every row
ends in a dummy at both sides. The dummies, two substrate ties and a Metal1
ring form VSS. The cell is 44.9 um by 97.0 um.

Each column belongs to one string, or to two that meet at one row gap, so
every string is a few vertical runs joined in Metal1 across the row gaps.
Four split columns are the fewest for which the sums of x and of y over
each string's units can all be zero, which puts every string on the
array's centroid. The placement in the script is the one of those orders
whose strings come closest in mean x squared.

.. list-table::
   :header-rows: 1

   * - String
     - Units
     - Full columns
     - Split columns (rows)
   * - P1
     - 26
     - -5, -3, 3, 8
     - -9 (0 to -2), 4 (2 to 0)
   * - P2
     - 15
     - -7, 1, 6
     -
   * - P3
     - 13
     - 0
     - -9 and 9 (2, 1), -4 and 4 (-1, -2)
   * - P4
     - 15
     - -6, -1, 7
     -
   * - P5
     - 26
     - -8, -2, 2, 5
     - 9 (0 to -2), -4 (2 to 0)

A run that reaches the top or bottom row ends on a Metal1 stub to a Metal2
track beyond the array. A run that ends at a split climbs to Metal3 and
runs back over its own units to the same edge, so no wire crosses the
array sideways. Every string has its own track at each edge and is linked
in series along it. The 13-unit string cannot keep its links apart on one
track and takes a second. Every string ends on the bottom edge, where a
Metal2 bus centred on the array collects X.

EXTBlock missing from Magic's GDS
   Magic's output rule for EXTBlock (111/0) gives nothing, even for a bare
   rppd body, and its input rules recognise rppd only under EXTBlock, so
   the GDS read back for LVS would hold plain poly. The script writes one
   EXTBlock rectangle over all units as a small GDS of its own, reads it
   with ``gds readonly true`` and places it in the top cell, so Magic
   copies it into rnet.gds unchanged. The pSD of the substrate ties stays
   0.57 um outside it (EXTB.c asks 0.31 um). The units use ``bar 0``
   (CntB.h1).

No mirror-symmetric placement exists
   The first plan put the 13-unit string in the centre column and made P5 a
   mirror image of P1 and P4 of P2. P2's three columns must then sum to
   zero, which needs an even sum of their distances from the centre, and
   P1's columns weighted by their unit counts must too, which needs an even
   sum of the other six distances. The nine distances 1 to 9 add up to 45,
   so both cannot hold. The placement used is mirror symmetric for P2 and
   P4 and for the split columns, and P1 and P5 differ only in using columns
   3 and -3 against 2 and -2.

Extracted netlist
   The extraction keeps all 105 units as separate instances with their
   mismatch. It also gives every rppd body a floating node of about 2.8 fF
   to VSS, which is Magic's view of the body under the metal and not a real
   net. Of the 375 fF that the extraction reports for the cell, 281 fF sit
   on these nodes. X carries 12.5 fF of wiring against the 30 fF estimate
   that the schematic had.

Extracted network slows the default solver
   Each floating body node couples to the unit's own terminals and to the
   wiring and terminals around it, so the extracted rnet ties the string
   nodes into one mesh. With the default sparse solver the fill-in of hc's
   matrix rose from 1,971 to 18,616 entries and the factor time over the
   first 4 us from 4.2 to 94.9 s (159.6 against 61.9 CPU s, with the same
   6,083 and 6,051 timepoints). A whole hc run with the extracted rnet
   did not finish within its 10 minutes. In a scratch copy, dropping every
   capacitor on a body node brought the fill-in back to 2,663, while
   dropping only those between neighbouring bodies left it at 18,936. With ``klu`` the extracted run had a fill-in of 5,730 and
   took 43.2 s over 4 us, and the whole hc run took 181.9 CPU s (26,100
   timepoints, 5,823 rejected, 85,316 iterations) for -59.41 dBc and
   406.7 mVpp against -59.55 dBc and 407.1 mVpp on the schematic (scratch
   configurations at tt, 2026-12-21). Other simulations on the machine make
   the load times of these runs differ by up to a third, so the factor
   times are the fair comparison.

String weights
   The weights row of the rnet configuration holds the largest error of a
   string's conductance against the 13-unit string, over 13:15:26, at
   0.45% or less with 30 mismatch samples at each corner. Ratio errors e on
   the four outer strings leave at most 0.22e of HD3 (0.13e, 0.095e and
   0.074e of HD5 to HD9) before the lowpass, which takes 10.3 dB off HD3 at
   ff_hot, its weakest corner. With the worst signs the sum is 0.068e, so
   the -70 dBc line of the THD budget allows 0.46%. The filter figures come
   from an AC run of the lowpass with the real amplifier at each corner
   (scratch deck, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - DRC, kit KLayout deck
     - no errors
     - ``signoff run -j 1 signoff/rnet.toml``, 2026-12-21
   * - LVS against the schematic
     - match
     - same run
   * - extracted capacitance
     - 375 fF, 281 fF of it on floating body nodes and 12.5 fF on X
     - same run
   * - weights, worst of 30 samples
     - 0.412%, 0.412% and 0.412% at tt, ss_cold and ff_hot (limit 0.45%)
     - same run
   * - hc at tt, schematic without the estimated load at X
     - THD -59.55 dBc, 407.1 mVpp (263.7 CPU s)
     - ``signoff sim signoff/maris.toml hc --corner tt --samples 0``, 2026-12-21

A sample keeps its seed at every corner and draws nearly the same unit
mismatch there, so the three corners agree to within 0.001%.

Drawn core in the whole circuit
-------------------------------

The top configuration names the layouts of drivers and rnet, so hc and chip
simulate their extracted netlists from the same run, with each rppd unit a
separate instance that draws its own mismatch.

KLU for hc and chip
   Both benches set ``.option klu`` for the reason given under "Extracted
   network slows the default solver". Without it a chip run at tt took
   about 12 CPU minutes for its first 3 us (scratch), three times its pace
   on the schematics. The option is set in those two decks only, because
   the kit's start-up file warns that KLU does not serve every simulation.

Folding the body nodes onto the units, tried and dropped
   A script that split each capacitor on a body node between the two ends
   of its unit removed the floating nodes and kept 341 of Magic's 375 fF.
   It made hc slower without KLU (296 against 237 CPU s with KLU on the
   unfolded netlist) and moved THD at tt from -62.13 to -60.90 dBc, because
   the body's capacitance to the substrate, which the rppd model already
   carries, then counts twice. Magic's netlist is used as it is.

THD on the schematics and on the extracted core
   hc with its breakpoint marker (2026-12-21): -62.35, -66.21 and -58.87
   dBc on the schematics at tt, ss_cold and ff_hot (signoff sim
   --schematic), and -62.13, -66.00 and -58.60 dBc with the drivers and
   network extracted (the CI run of that day). The layout costs 0.2 to 0.3 dB. At ff_hot the
   extracted core misses the -60 dBc aimed at: HD2 -62.7, HD3 -64.2 and
   HD11 -64.5 dBc, where harmonic 11 follows from the lowpass with bcs
   passives (budget -60 dBc). HD2 and HD3 were not split into their
   sources by a run. The amplifier alone gives -70.8 dBc there, which
   leaves the regulator's output impedance, the drivers' rise and fall
   imbalance (17% at ff_hot) and the strings' delays as the candidates.

hc mismatch stalls
------------------

Bench clock loses the end of an edge
   Samples 13 and 29 of the 30-sample hc run at tt stopped at 10.4167 us
   with "trouble with node vdd". That is the start of the 102nd rising edge
   of the bench clock, and the fault lies in the breakpoints that ngspice
   sets for this edge, not in the counter. The pulse source finds its place
   in the period as (t - TD) - PER floor((t - TD) / PER). The edge's start
   was accepted one ulp early (10.416663299999998 us instead of
   10.4166633 us), so the floor came out one period short and the source
   took itself to be at the end of the low phase. It asked for a breakpoint
   2e-22 s ahead, which was dropped as too close to the current one, and
   never asked for the end of the rise. After a breakpoint ngspice steps a
   tenth of the distance to the next one or of the last step, and with none
   within 2 ns that is a tenth of the 2 ns maximum step. The next attempt
   was therefore 200 ps long, two thirds of the 300 ps edge, and took ck
   from 0 to 0.78 V in one step.

   The breakpoint times follow from the source alone, so every sample meets
   this edge in the same way (the same accepted time was found in samples 1,
   13 and 29). The same 200 ps attempt, with iterates outside -1 to 2.5 V,
   also shows up 200 ps after the start of 9 to 12 other rising edges of
   each run (2.25, 3.25, 4.25, 6.25, 8.25 and 10.25 us in all three), and
   there a retry converges. The 8 us version of hc stopped at 1.117, 2.117
   and 3.117 us in its four stalled samples (from its logs). These are
   starts of rising edges whose phase floors one period short even when the
   start time is exactly rounded.

Newton runaway on the 200 ps step
   On that step Newton must switch the clock buffer and the flip-flop that
   toggles (X6, Q6 rising) from the solution before the edge. In sample 13
   cki reached 1.77 V at the third iterate and Q6 2.39 V at the fifth.
   At the sixth, the three gates that Q6 drives were thrown below ground
   (QB6 -2.3 V, the dummy load q6d -3.0 V and X6's slave keeper node s2
   -2.8 V). Through QB6 the error spread into X1, X2, X3 and the drivers
   (p1 -12 V), reached vdd at the 33rd iterate (13.6 V) and overflowed to NaN
   at the 37th, after -5,420 V and -1.7e7 V. Every retry (25, 3.1 and
   0.39 ps, down to 2.5e-21 s) started from the NaN iterate, for the reason
   given under "Transient stalls at a relative tolerance of 1e-3". Sample 29
   took the same path (Q6 2.19 V, QB6 -2.84 V, q6d -3.73 V). In sample 1 the
   200 ps attempt at this edge also failed, but its iterates stayed finite
   and the 25 ps retry converged. At every such edge the first nodes to
   leave -1 to 2.5 V are the gates driven by the flip-flop output that
   rises (the drivers' first inverters, q6d, s2 and QB), after that output
   has overshot to 2.1 to 2.4 V.

   The figure used below is the number of Newton attempts in a whole run
   with an iterate outside -1 to 2.5 V on any of the 73 counter, clock and
   driver-input nodes, counted by a zero-current probe compiled with
   OpenVAF. Without any change it is 11, 10 and 13 for samples 1, 13 and 29
   (hc, tt, scratch copies of the signoff decks, 2026-12-21).

Counter changes tried
   Whether such an attempt ends in NaN is a matter of odds, and a change in
   the counter only moves the stall. With 2 fF of estimated wire load on
   every internal node, Q and QB of each flip-flop, the figure was 9, 12 and
   10, and sample 13 then stopped at 11.0 us, 200 ps into the 109th rising
   edge, which had lost the end of its rise in the same way. The flip-flop
   was left as it is.

A breakpoint at the end of every clock edge
   A second pulse source whose corners fall on the ends of the clock's rise
   and fall (VMARK, pulse(0 1 2.0003u 1f 1f 41.6664n 83.3333n) into 1 kOhm,
   VCLK and the options unchanged) restores the missing breakpoints. With
   it, scratch copies of the 30 mismatch decks at tt all ran to 12 us, none
   had an attempt outside -1 to 2.5 V, and THD ranged from -60.34 to
   -58.83 dBc (sample 19). Samples 13 and 29 gave -60.14 and -59.11 dBc, and
   no other sample moved by more than 0.002 dB. The nominal decks at ss_cold
   and ff_hot gave -57.67 and -58.48 dBc, as before, and at tt -59.57 dBc
   with and without the marker. The price is about 13% more timepoints and
   8% more iterations (29,393 against 26,023 timepoints and 91,534 against
   85,019 iterations at tt), though the two tt runs side by side took about
   the same CPU time (224 and 228 s). hc now carries the
   marker, with the bench clock's edges set to CLK12's at ff_hot (130 and
   90 ps ramps through 200 Ohm). With the class-AB amplifier and the drawn
   drivers and network, all 30 samples at tt ran through and gave -62.58 to
   -61.72 dBc, with -62.13 dBc for the nominal deck (signoff sim hc
   --samples 30, 2026-12-21).
