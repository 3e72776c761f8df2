Design review
=============

The architecture was reviewed before design work against the specification
alone, by working concrete failing cases through it by hand. A second reading
of the architecture added rows 9 and 10, a review of the changes made to
cut the whole-circuit run time added rows 11 to 13, a review of the DAC
offset, the counter clear in the trim logic and the shorter hc bench added
rows 14 and 15, and a review of the power-down mode, the margin aims and the
CI budget for two cores added rows 16 to 20. Each row gives
the case, how badly it hurts, what the design does about it and the bench,
test or run that covers it today. A row whose cover does not exist yet says
so, together with the part that will provide it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Five starved inverters plus an enable NAND make six inversions, so with
       enable high the ring latches and CLK12 never starts.
     - Blocks every row
     - Four starved inverters and one starved NAND, five inversions.
     - The clk12_start row holds the fourth CLK12 edge of the chip bench
       within 4 us of the start of the 2 us ramp at every corner. The ring
       bench prints its frequency at three codes.
   * - 2
     - The strings draw a staircase of 0 to 25 uA from VREG. With 1 kOhm of
       regulator output impedance the ripple makes HD2 of -48 dBc.
     - Blocks main, thd and model agreement
     - The ldo keeps abs(Z_out) at or below 150 Ohm from 1 to 3 MHz.
     - reg_loop prints ``zout_ohm`` for every load state at every corner. hc
       and chip THD. The model takes Z_out from its ldo deck at the corner,
       and the model_agreement row compares its THD with hc at tt.
   * - 3
     - A 40 us chip run with a slow ramp and early reset lets the MSB window
       see a half-powered ring and locks a code 14% to 30% fast.
     - Blocks frequency
     - chip ramps the supply in 2 us and releases RST_N 3 us after the ramp.
       The search waits 2 us more before its first window.
     - chip prints ``freq_error_pct``, ``done_us`` and ``trim_code`` at every
       corner.
   * - 4
     - Clearing a bit on a count above 72 rounds down by up to a whole LSB,
       and a single synchroniser makes the two-edge count always even.
     - Blocks frequency at fast corners
     - A sixth window measures the other code of the pair {c, c+1} and keeps
       the nearer one. Each edge counter has its own synchroniser.
     - chip ``freq_error_pct`` at every corner, and the logic bench
       (logic_bench row): cases at both ends of the range, at exact
       midpoints and at counts of 71, 72 and 73, each against the reference
       model.
   * - 5
     - A constant-gm current and a ring on VDD spread the frequency at code 16
       over 0.67 to 1.52 of typical, wider than 32 codes can trim.
     - Blocks frequency at the crossings
     - Ring current from VREF/R (iref), ring on VREG with a level shifter, DAC
       law f_tt (0.72 + 0.018 code).
     - ring bench at the three corners and the crossing runs listed in the
       design notes, chip at every corner, iref_loop phase margin.
   * - 6
     - A ring on VDD turns the 30 mVpp supply tone into 1.4% FM and a line
       near -51 dBc.
     - Degrades the spur margin
     - Ring on VREG with its current from VREF/R. Each spur line has its own
       budget of 1.0 mVpp.
     - chip carries the tone on its supply and prints ``spur_dbc`` and each
       of the three lines at every corner.
   * - 7
     - A plain DFT at fixed 1.5 and 3.5 MHz over 8 periods picks up 19 mVpp
       of the fundamental when f0 is 0.975 MHz.
     - Can pass or fail the spur row falsely
     - Least-squares fit of the fundamental, harmonics 2 to 13 and the three
       supply lines at the f0 measured from zero crossings.
     - The measurement's tests: known lines at an off-bin f0, the worst line
       in either order, lines too close to separate, missing and garbled
       records.
   * - 8
     - A circuit fault caught on chip reruns chip at three corners and takes
       CI past its aim.
     - Misses the CI time aim
     - Circuit faults aim at amp_loop, reg_loop, iref_loop, startup or hc.
     - The circuit faults aim at amp_loop (amp_cc_half) and at the model row
       at tt (dff_pullup_narrow, ldo_feedforward_small), the layout faults at
       rnet and hc, the logic fault at the logic bench. CI prints every run's Newton iterations, and
       the README records them with the wall time.
   * - 9
     - RST_N released as soon as VDD and VREF settle lets the first window
       count a ring that is still starting. A fast part that needs code 2
       keeps the MSB and ends near 1.33 MHz.
     - Blocks frequency
     - The port table requires RST_N low for at least 3 us after VDD and
       VREF settle. chip releases it at exactly that limit, and startup holds
       the settling after a 2 us ramp at 1.5 us or less.
     - chip ``freq_error_pct``, ``trim_code`` and the reset_after_settle row
       at every corner, and startup ``settle_fast_us`` (the startup_fast
       row). reset_after_settle takes the settled rail after DONE as its
       reference and searches up to the first count window, so a variant of
       chip with RST_N released early (``make early-reset``) gives a negative
       margin.
   * - 10
     - The THD row with extracted drivers and network is produced by hc,
       which simulates schematics, so missing layout wiring would not show.
       12 fF of wiring per unit would raise HD3 to about -50 dBc unseen.
     - Can pass the thd row falsely
     - hc must take the extracted drivers and rnet netlists of the same run,
       with unit mismatch kept, and fail when either is missing.
     - drivers and rnet are drawn (layout/drivers.tcl, layout/rnet.tcl) and
       every bench of the top configuration simulates their extracted
       netlists from the same run. A missing layout fails their DRC, LVS
       and extraction checks. The README compares hc on the schematics and
       on the extracted core at every corner.
   * - 11
     - With the tone moved into chip and a shorter run, the counter, drivers
       and filter still switch from RST_N to the end, about 31 us at the full
       rate: 37 to 44 CPU minutes a corner, not 30.
     - Misses the CI time
     - trim_search holds the counter in reset (COUNT_RN) from the first CLK4M
       edge after reset until DONE, so only the ring, the DAC and the logic
       switch during the search. The figures are taken from 1.5 us after
       DONE. Without CLK4M the hold never starts and the sine runs at code 16.
     - chip CPU time per corner in the README. chip prints ``search_q1_v``
       (Q1 stays low through the search) and ``out_drift_mv`` and
       ``vreg_drift_mv`` (settling across the window). The run without CLK4M
       is in the design notes.
   * - 12
     - The CPU estimate left out the model, the small benches, the drawn
       blocks, the flow and every fault, and a fault on thd_mismatch alone
       would rerun 30 samples.
     - Misses the CI time
     - Every CI item is listed with its CPU time. The circuit fault on hc
       aims at the thd row, never at thd_mismatch. The 30-minute aim is
       compared with the measured wall time.
     - CI wall time and the CPU time of each bench in the README.
   * - 13
     - The 3 us RST_N rule rests on settling within 1.5 us, but startup
       measured after a 10 us ramp, where VDD passes 0.7 V 3.5 us before the
       ramp's end. After the 2 us ramp of chip it is only 0.7 us.
     - Can pass the guard falsely
     - startup also runs the 2 us ramp and prints ``settle_fast_us``, held at
       1.5 us or less by a row of the project's own.
     - The startup_fast row at every corner, and chip's reset_after_settle
       row.
   * - 14
     - The edge counters as the change described them are cleared only
       between windows and after DONE. A reset in the middle of a window at
       ss_cold would leave about 11 edges, the restarted MSB window would
       read 62 + 11 = 73, clear the MSB, and the search would end at code 16
       with OUT at 0.863 MHz (-13.7%).
     - Blocks frequency, as written
     - None needed in the RTL, which the description left out: the counters'
       reset is RST_N and the clear together (counter_rst_n = rst_n and not
       clear), so they are cleared while RST_N is low, and they count only
       while a window's synchronised enable is high, so they hold zero
       through the initial wait.
     - The logic bench's reset_mid_window case (RST_N in the third window,
       final code checked against the reference model) and the Icarus reset
       test (reset_unknowns).
   * - 15
     - The description did not say on which CLK4M edge the clear starts. If
       it starts on the edge that closes the window, the synchronisers' last
       edges are lost and an exact 12 MHz ring reads 68 (the search lands
       4.4 to 6% fast), and if the decision comes after the clear, every
       count reads 0 and the code ends at 31 (+27%).
     - Blocks frequency, as written
     - The RTL decides and sets the clear on one edge, the second drain
       cycle, two CLK4M cycles (500 ns) after the enable falls, when the last
       synchronised edge (two CLK12 periods, 193 ns at the slowest code
       visited) is in.
     - The logic bench's exact-count cases: msb_exact_72 reads 72 edges from
       an exact 12 MHz ring in the MSB window, and the cases at 71 and 73
       check the count that each window reached, not only the reference
       model's agreement.

   * - 16
     - The CPU budget allotted 35 minutes a chip corner from figures that no
       setting had reached. A chip run cannot be split, so on two cores one
       core runs two of them back to back.
     - Misses the CI time
     - The budget is set in Newton iterations from a CI run pinned to two
       cores on the signed-off design, and each change is measured the same
       way at its end.
     - CI prints the Newton iterations of every run and their sum bench by
       bench. The two-core run is recorded in the README. Not met yet: the
       ci_two_cores and chip_runtime rows of the pending list.
   * - 17
     - With EN low and CLK4M running, the trim logic's 29 flip-flops still
       switch, about 2.5 uA at tt against a 1 uA power-down limit, and a
       transient of the co-simulated logic never shows it.
     - The limit fails on silicon while its row passes
     - CLK4M is gated off inside the logic while EN is low. The power-down
       current is the macro's transient figure plus the logic's from the
       routed design's power report, and says so.
     - Not built yet: EN, the powerdown bench and the flow's power report
       with EN low.
   * - 18
     - An output noise aim of 100 uVrms from 10 kHz to 5 MHz sits below the
       filter's own resistor noise (R4 alone gives 94 uVrms, because it sees
       a noise gain of 1.4 to 4.2).
     - The aim cannot be met
     - The aim is 150 uVrms (SNR 59.5 dB), with the resistor floor stated.
       Lower needs the network and filter impedance scaled down, and Z_out
       with it.
     - The model bench prints the noise estimates from .noise (density at
       1 MHz, 10 kHz to 5 MHz and 10 kHz to 100 MHz, and the SNR of each).
       The stretch row on the 5 MHz integral is not built yet.
   * - 19
     - The amplifier aims (60 deg, 22 dB, 50 mV of headroom, a coupling
       corner at f0/4) cannot all hold within 150 uA while the constant-gm
       bias spreads its current from 65 uA at ss_cold to 135 uA at ff_hot.
     - Misses the budget
     - 60 deg with 2 pF and 55 deg with 2.4 pF plus the route. The stack at
       1.08 V is worked out by hand before the headroom aim is fixed, and a
       VREF/R bias is the lever that narrows the spread.
     - amp_loop rows at every corner, and ``make crossings BENCH=amp_loop``
       at the four crossings (doc/records). The 60 deg, 22 dB and headroom
       rows are not built yet.
   * - 20
     - With RST_N already high, EN rising releases the logic's reset at once
       and opens the first window 1.9 to 2.2 us after EN, from a start with
       VREG at 0 V that no ramp exercises.
     - Costs the search's margin
     - The first window opens at least 3 us after whichever of EN and RST_N
       releases the reset last, with DONE still within 30 us.
     - Not built yet: EN, the startup case that steps EN at full supply,
       and the logic bench cases with EN.
   * - 21
     - VREF through 100 kOhm lets the supply tone through its gate loads
       into OUT, missing the supply-spur row.
     - Misses supply spur
     - Datasheet and README require 1 kOhm or less.
     - Every bench uses 1 kOhm; none runs higher.

The same review checked and found sound: the frequency budget with the new
codes (worst chosen-code error 2.83% with 0.5% for settling and supply, the
steps at the landing codes 1.2 to 1.9%), two spare codes at each end at every
corner and crossing (the top end binds at ss_cold, where code 29 runs 2.8%
above 12 MHz), the 25 MHz constraint on CLK12 (16.26 MHz at most, ff_hot at
code 31), the clear's release while the counters hold their reset value, and
the coherence and settling of hc's 5 to 9 us window. It noted that the ring
frequency's mismatch had no run: at ss_cold a downward shift of 2.7% would
use up the upper spare codes and one of 8.7% would fail the frequency row.
The ring bench's mismatch run at tt (design notes, "Ring frequency under
mismatch") answers it.

