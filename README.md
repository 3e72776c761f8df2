# MARIS

MARIS is a 1 MHz, 400 mVpp sine source for the power-up self-test of a sensor
chip's readout channel, built on IHP SG13G2 with sg13_lv devices only. It drives
the channel's ADC input (2 pF in parallel with 50 kOhm). The sine comes from
harmonic cancellation: a trimmed 12 MHz ring oscillator clocks a six-stage
Johnson counter, five drivers on a regulated rail weight the counter's phases
through rppd strings of 13, 15 and 26 units, and an inverting third-order
lowpass around a two-stage amplifier with a class-AB output removes what the
cancellation leaves (harmonics 11 and 13 and above). The drivers and the
resistor network are drawn, and every simulation of the whole uses their
extracted netlists.

```
 VREF ──┬──────────────┬───────────────────────────────────────────────┐
        │              │                                               │
 VDD ─[bias]─ ib ─[ldo]── VREG ──┬──────────────────┐                  │
        │              │         │                  │                  │
        │           [iref]─[ring_dac]─[ring]─[lshift]─ CLK12 ─[johnson6]─ Q1..Q5 ─[drivers]─[rnet]─ X ─[lpf: C1, MFB, amp]─ OUT ─ ADC (2 pF ∥ 50 kΩ)
        │                   ▲                       │
 CLK4M, RST_N ──────[trim_search (SystemVerilog)]── DONE
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | shared with noisy digital logic |
| VSS | ground | 0 V | |
| VREF | input | 0.55 V | reference from the bench, gate loads only |
| CLK4M | input | VDD logic | 4 MHz clock for the trim search |
| RST_N | input | VDD logic | asynchronous reset, active low; hold it low for at least 3 us after VDD and VREF have settled |
| OUT | output | 0.60 V ± 0.2 V | sine into the ADC input |
| DONE | output | VDD logic | trim search finished |

Between the analog macro and the trim logic run TRIM[4:0] (logic to DAC),
COUNT_RN (logic to the Johnson counter's reset) and CLK12 (ring to logic).
After RST_N rises the search waits 2 us, tests the five DAC bits from the MSB
in 3 us windows of CLK4M, then compares the final code with its upper neighbour
and keeps the one nearer 12 MHz. DONE rises 25.5 us after reset and the code
then holds. From the first CLK4M edge after reset until DONE the logic holds
the counter in reset, so only the ring, the DAC and the logic switch while the
ring is counted, and the sine starts at the trimmed frequency. Without CLK4M
the hold never starts: the DAC stays at code 16, the counter runs and DONE
stays low. The RST_N rule matters: a search started while bias, iref and VREG
are still settling counts a slow ring and can lock a code far too fast.

## Results

All figures below are from the schematics (no block is drawn yet). The rows
come from `bash .ci/run` in a fresh clone of commit 6a9fa4e with an empty HOME
on 2026-12-21 (8 cores), which ended SIGNOFF OPEN after 69 minutes of wall
time against the specification's 30-minute aim. The commits after it change
only documents, comments, the pending list and a resource print in hc.
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, rppd and MIM wcs) and
ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| frequency | 4% or less | 0.47 | 0.24 | 0.06 | chip |
| amplitude | 340 to 460 mVpp | 405.8 | 396.2 | 406.6 | chip |
| main_tt, main (THD 2 to 13) | -50 dBc or better | -59.34 | -57.82 | -58.27 | chip |
| supply_spur | -45 dBc or lower | -54.39 | -56.48 | -53.90 | chip |
| power | 600 uW or less at tt | 248.7 | | | chip |
| thd | -50 dBc or better, extracted | -59.57 | -57.67 | -58.48 | hc, schematic |
| thd_mismatch, worst sample | -45 dBc or better | -58.83 (28 of 30 samples ran) | | | hc, 30 seeds |
| amplifier_phase_margin | 55 deg or more | 68.7 | 75.2 | 63.0 | amp_loop |
| regulator_phase_margin, worst load | 45 deg or more | 72.1 | 73.0 | 72.2 | reg_loop |
| reference_phase_margin | 45 deg or more | 59.7 | 66.9 | 51.7 | iref_loop |
| startup (10 us ramp) | 10 us or less | 0.185 | 0.305 | 0.085 | startup |
| startup_fast (2 us ramp), own row | 1.5 us or less | 0.84 | 1.17 | 0.62 | startup |
| reset_after_settle, own row | 0 us or more | 2.15 | 1.82 | 2.38 | chip |
| clk12_start, own row | 4 us or less | 1.92 | 2.23 | 1.58 | chip |
| counter_legal, own row | 0 illegal states | 0 | 0 | 0 | chip |

The chip bench also gave trim codes 16, 29 and 14 at tt, ss_cold and ff_hot,
DONE 25.50 us after reset at every corner, Q1 no higher than 5.3 mV during
the search (the counter stays held), and a drift of OUT's period means across
the window of 0.13, 0.09 and 0.13 mV and of VREG's of -0.013, -0.026 and
-0.003 mV, so OUT and VREG have settled 1.5 us after DONE. Two samples of
thd_mismatch stopped with "timestep too small" (design notes), so that row
stays on the pending list.

![OUT and its harmonics, hc at tt](doc/hc_tt.png)

OUT over the last 8 periods of the hc run at tt of 2026-12-20 (schematic)
and its harmonics 2 to 13. HD2 from the filter amplifier and the regulated
rail dominates; 11 and 13 are what the filter leaves of the staircase. The
picture is made by `make plots` (python/maris/plots.py) from that run's
waveform.

Budgets of the architecture. The ring figures come from `signoff sim
signoff/maris.toml ring --corner C` on 2026-12-21 with the clock-generation
circuit of this commit (no row reads the ring bench, so CI does not run it),
the others from the CI run above.

| figure | budget | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output amplitude | 400 mVpp ± 15% | 406.7 | 397.4 | 407.5 | hc |
| regulator abs(Z_out), 1 to 3 MHz | 150 Ohm or less | 108 | 127 | 92 | reg_loop |
| regulator supply rejection, 2.5 MHz | 20 dB or more | 43.7 | 40.4 | 45.4 | reg_loop |
| filter amplifier GBW | 30 MHz or more | 48.4 | 35.7 | 60.9 | amp_loop |
| filter supply rejection, 1.5 to 3.5 MHz | 32 dB or more | 39.3 | 38.0 | 40.1 | amp_loop |
| filter amplifier current | 150 uA or less | 94 | 66 | 136 | amp_loop |
| step from 1 to 11 MHz | 43 dB or more | 48.9 | 53.7 | 43.65 | amp_loop |
| ring at code 16 | 12 MHz at tt, 0.81 to 1.32 of tt | 12.07 | 9.99 | 12.52 | ring |
| largest DAC step | 2.5% or less | 2.39 | 2.32 | 2.58 | ring |
| CLK12 duty cycle | 50 ± 5% | 51.2 | 50.6 | 50.9 | ring |

The DAC step at ff_hot misses its budget and stands on the pending list.

## Run cost

ngspice's own analysis time on one thread (CPU s), transient timepoints,
rejected timepoints and Newton iterations of each run (`rusage all`). The
machine ran up to eleven simulations on 8 cores during these runs, which
inflates the CPU time against an idle machine (chip at tt took 3,197 s with
fewer other runs beside it earlier the same day).

| bench | corner | CPU s | timepoints | rejected | iterations | run |
|---|---|---|---|---|---|---|
| chip | tt | 3904 | 235,219 | 70,835 | 755,656 | CI run above |
| chip | ss_cold | 4102 | 247,840 | 78,315 | 799,705 | CI run above |
| chip | ff_hot | 3577 | 216,067 | 63,553 | 699,486 | CI run above |
| hc (12 us) | tt | 272 | 26,023 | 5,806 | 85,016 | signoff sim, 2026-12-21 |
| hc (12 us) | ss_cold | 276 | 26,023 | 5,593 | 85,003 | signoff sim, 2026-12-21 |
| hc (12 us) | ff_hot | 264 | 25,776 | 5,846 | 84,295 | signoff sim, 2026-12-21 |
| ring | tt, ss_cold, ff_hot | 103, 97, 92 | 25,810, 25,095, 25,541 | 8,079, 8,390, 7,620 | 111,980, 105,449, 115,239 | signoff sim, 2026-12-21 |
| startup | tt, ss_cold, ff_hot | 2, 1, 2 | 1,260, 1,281, 1,213 | 25, 27, 1 | 2,866, 2,936, 2,667 | CI run above |
| amp_loop, reg_loop, iref_loop | every corner | 1 or less | AC only | | | CI run above |

A chip run costs 60 to 68 CPU minutes a corner on this loaded machine against
the 25 that the plan aimed at, and hc about 4.5 against 2 (design notes,
"Whole-circuit run still twice its aim" and "hc not shortened yet"). On 8 cores CI took 69 minutes,
set by the three chip runs side by side. On a 2-core machine signoff starts
the chip corners first (their rows come first) and the CPU total of this run,
280 minutes, would need about 140 minutes of wall time, more than the 120
that CI allows. Both stand on the pending list.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here),
ngspice 45 with Icarus Verilog co-simulation (`ivlng`), xschem, Icarus Verilog,
Magic and KLayout (its Python module draws the layout pictures), Python 3 with
NumPy and pytest (matplotlib for `make plots` only), and `signoff`, the
project's sign-off command.
`signoff` is a tool that the project needs, not part of it: it runs the benches
at the corners of the specification and judges every row. Only a final line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is
on the pending list.

Set up and run the main job, the whole circuit at the typical corner:

    make netlists
    make sim BENCH=chip CORNER=tt

A chip run takes about 50 CPU minutes on one core (see the run cost below).

Run the tests (this is what CI runs, after installing what it uses):

    make test

`make test` draws the layouts (`make layout`), runs the measurement's unit
tests, then `signoff run` on the drivers and the network alone
(signoff/drivers.toml, signoff/rnet.toml: DRC, LVS, extraction and one row
each) and on signoff/maris.toml, every row at every corner. Each run ends in
its own verdict line. `bash .ci/run` does the same from
a clean build and prints the pending list at the end.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells as xschem schematics (bias, ldo, iref, ring_dac, ring, lshift, dff, drivers, rnet, amp) |
| spice/ | SPICE levels above them: johnson6, lpf, maris |
| rtl/ | trim_search in SystemVerilog (benches/trim_search_cosim.sv wraps it for co-simulation) |
| layout/ | Magic Tcl scripts of the drawn cells (drivers, rnet) |
| benches/ | ngspice testbenches, one a row group |
| python/maris/ | the THD, spur and power measurement, the results table with each run's cost, the datasheet plot and the layout pictures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | unit tests of the measurement, and the planted faults that signoff applies to a copy (tests/faults) |

Open items, with their best figures and reasons, are in `signoff/pending`.
