# MARIS

MARIS is a 1 MHz, 400 mVpp sine source for the power-up self-test of a sensor
chip's readout channel, built on IHP SG13G2 with sg13_lv devices only. It drives
the channel's ADC input (2 pF in parallel with 50 kOhm). The sine comes from
harmonic cancellation: a trimmed 12 MHz ring oscillator clocks a six-stage
Johnson counter, five drivers on a regulated rail weight the counter's phases
through rppd strings of 13, 15 and 26 units, and an inverting third-order
lowpass around a two-stage Miller amplifier removes what the cancellation
leaves (harmonics 11 and 13 and above).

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

All figures below are from the schematics (no block is drawn yet), simulated
by `signoff sim signoff/maris.toml BENCH --corner C` on 2026-12-20 with the
circuit and bench sources of this commit. `bash .ci/run` in a fresh clone with an empty HOME
(the same day, 8 cores) gave the same row figures, ended SIGNOFF OPEN and took
67 minutes of wall time, 4010 s of it in the spec check. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C,
rppd and MIM wcs) and ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| thd (harmonics 2 to 13) | -50 dBc or better, extracted | -59.53 | -57.51 | -58.50 | hc, schematic |
| thd_mismatch, worst sample | -45 dBc or better | -58.44 (26 of 30 samples ran) | | | hc, 30 seeds |
| amplifier_phase_margin | 55 deg or more | 68.7 | 75.2 | 63.0 | amp_loop |
| regulator_phase_margin, worst load | 45 deg or more | 70.6 | 71.3 | 70.7 | reg_loop |
| reference_phase_margin | 45 deg or more | 59.7 | 66.9 | 51.7 | iref_loop |
| startup | 10 us or less | 0.385 | 0.585 | 0.235 | startup |
| frequency, amplitude, main_tt, main, power, supply_spur | see the specification | not measured | not measured | not measured | chip, spur |

The whole-circuit benches (chip and spur) need more than 74 CPU minutes a run,
so CI stops them at 40 minutes and their rows stand on the pending list. A run of the chip deck at tt without the cap, started outside CI on the same day, was still running after more than 79 CPU minutes when this was written, so no chip figure exists yet.

![OUT and its harmonics, hc at tt](doc/hc_tt.png)

OUT over the last 8 periods of the hc run at tt (schematic) and its harmonics
2 to 13. HD2 from the filter amplifier and the regulated rail dominates; 11
and 13 are what the filter leaves of the staircase. The picture is made by
`make plots` (python/maris/plots.py) from that run's waveform.

Budgets of the architecture, from the same runs:

| figure | budget | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output amplitude | 400 mVpp ± 15% | 406.7 | 397.3 | 407.5 | hc |
| regulator abs(Z_out), 1 to 3 MHz | 150 Ohm or less | 104 | 124 | 88 | reg_loop |
| regulator supply rejection, 2.5 MHz | 20 dB or more | 43.1 | 39.9 | 45.3 | reg_loop |
| filter amplifier GBW | 30 MHz or more | 48.4 | 35.7 | 60.9 | amp_loop |
| filter supply rejection, 1.5 to 3.5 MHz | 32 dB or more | 39.4 | 38.0 | 40.1 | amp_loop |
| filter amplifier current | 150 uA or less | 94 | 66 | 136 | amp_loop |
| step from 1 to 11 MHz | 43 dB or more | 48.9 | 53.7 | 43.65 | amp_loop |
| ring at code 16 | 12 MHz at tt, 0.81 to 1.32 of tt | 12.07 | 9.99 | 12.52 | ring |
| largest DAC step | 2.5% or less | 2.38 | 2.64 | 2.57 | ring |
| CLK12 duty cycle | 50 ± 5% | 51.2 | 50.6 | 50.9 | ring |

CPU time of one run, one ngspice thread: amp_loop, reg_loop, iref_loop and
startup a few seconds each; ring about 100 to 250 s; hc about 200 s at tt and
3.4 CPU minutes a mismatch sample (101 CPU minutes for the 30 samples); chip
and spur more than 74 minutes each (stopped unfinished at 90 minutes of wall
time at tt). The architecture estimated about 10 minutes for chip.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here),
ngspice 45 with Icarus Verilog co-simulation (`ivlng`), xschem, Icarus Verilog,
Python 3 with NumPy and pytest (matplotlib for `make plots` only), and `signoff`, the project's sign-off command.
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

`make test` runs the measurement's unit tests and then `signoff run
signoff/maris.toml` on every row and corner. `bash .ci/run` does the same from
a clean build and prints the pending list at the end.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells as xschem schematics (bias, ldo, iref, ring_dac, ring, lshift, dff, drivers, rnet, amp) |
| spice/ | SPICE levels above them: johnson6, lpf, maris |
| rtl/ | trim_search in SystemVerilog (benches/trim_search_cosim.sv wraps it for co-simulation) |
| benches/ | ngspice testbenches, one a row group |
| python/maris/ | the THD, spur and power measurement, the results table with each run's cost, and the datasheet plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | unit tests of the measurement |

Open items, with their best figures and reasons, are in `signoff/pending`.
