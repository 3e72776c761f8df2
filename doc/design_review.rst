Design review
=============

The architecture was reviewed before design work against the specification
alone, by working concrete failing cases through it by hand. A second reading
of the architecture added rows 9 and 10, and a review of the changes made to
cut the whole-circuit run time added rows 11 to 13. Each row gives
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
     - reg_loop prints ``zout_ohm`` for light and heavy load at every corner.
       hc and chip THD. The model parameter for Z_out is not covered yet
       (model not built).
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
     - chip ``freq_error_pct`` at every corner. The logic bench cases at both
       ends of the range and at exact midpoints are not covered yet (logic
       bench not built).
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
     - Not covered yet (no fault is planted yet). CI wall time and the CPU
       time of every bench are recorded in the README.
   * - 9
     - RST_N released as soon as VDD and VREF settle lets the first window
       count a ring that is still starting. A fast part that needs code 2
       keeps the MSB and ends near 1.33 MHz.
     - Blocks frequency
     - The port table requires RST_N low for at least 3 us after VDD and
       VREF settle. chip releases it at exactly that limit, and startup holds
       the settling after a 2 us ramp at 1.5 us or less.
     - chip ``freq_error_pct``, ``trim_code`` and the reset_after_settle row
       at every corner, and startup ``settle_fast_us`` (the settle_fast row).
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
     - The settle_fast row at every corner, and chip's reset_after_settle
       row.
