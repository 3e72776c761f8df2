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

The drivers and the resistor network are drawn and extracted; every other
block is simulated from its schematic. The rows come from `bash .ci/run` in a
fresh clone of commit 5a4b3e3 with an empty HOME on 2026-12-21 (8 cores),
which ended SIGNOFF OPEN after 59 minutes of wall time against the
specification's 30-minute aim. The commits after it change documents, the
pending list's wording and a comment in hc, and move the corners of the two
drawn cells' configurations into one shared file, after which both
configurations were run again with the same figures and SIGNOFF PASS. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-20 C, rppd and MIM wcs) and ff_hot (ff, 1.32 V, 85 C, rppd and MIM bcs).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| frequency | 4% or less | 0.48 | 0.25 | 0.05 | chip |
| amplitude | 340 to 460 mVpp | 401.7 | 390.8 | 404.0 | chip |
| main_tt, main (THD 2 to 13) | -50 dBc or better | -63.17 | -67.10 | -59.45 | chip |
| supply_spur | -45 dBc or lower | -55.28 | -56.71 | -54.72 | chip |
| power | 600 uW or less at tt | 252.9 | | | chip |
| thd | -50 dBc or better, extracted | -62.13 | -66.00 | -58.60 | hc |
| thd_mismatch, worst of 30 samples | -45 dBc or better | -61.72 | | | hc, 30 seeds |
| amplifier_phase_margin | 55 deg or more | 63.2 | 70.5 | 56.5 | amp_loop |
| regulator_phase_margin, worst load | 45 deg or more | 72.1 | 73.0 | 72.2 | reg_loop |
| reference_phase_margin | 45 deg or more | 59.7 | 66.9 | 51.7 | iref_loop |
| startup (10 us ramp) | 10 us or less | 0.185 | 0.305 | 0.085 | startup |
| amp_loop_gain, own row | 20 dB or more at 1 MHz | 24.9 | 20.6 | 28.7 | amp_loop |
| startup_fast (2 us ramp), own row | 1.5 us or less | 0.84 | 1.17 | 0.62 | startup |
| reset_after_settle, own row | 0 us or more | 2.15 | 1.82 | 2.38 | chip |
| clk12_start, own row | 4 us or less | 1.72 | 2.23 | 1.58 | chip |
| counter_legal, own row | 0 illegal states | 0 | 0 | 0 | chip |
| drivers delay_match (drivers alone, extracted) | 100 ps or less | 27 | 28 | 25 | drivers |
| rnet weights (network alone, extracted, 30 samples) | 0.45% or less | 0.412 | 0.412 | 0.412 | rnet |

The chip bench also gave trim codes 16, 29 and 14 at tt, ss_cold and ff_hot,
DONE 25.50 us after reset at every corner, Q1 no higher than 4.9 mV during
the search (the counter stays held), and a drift of OUT's period means across
the window of 0.13, 0.08 and 0.12 mV and of VREG's of -0.013, -0.026 and
-0.003 mV, so OUT and VREG have settled 1.5 us after DONE.

hc on the schematics and on the extracted core, nominal decks at each corner
(`signoff sim signoff/maris.toml hc --corner C`, with and without
`--schematic`, 2026-12-21, bench of commit 5a4b3e3):

| THD, dBc | tt | ss_cold | ff_hot |
|---|---|---|---|
| drivers and network from their schematics | -62.35 | -66.21 | -58.87 |
| drivers and network extracted | -62.13 | -66.00 | -58.60 |

The layout costs 0.2 to 0.3 dB. At ff_hot the extracted core stays short of
the -60 dBc aimed at for layout margin (design notes, "Drawn core in the
whole circuit").

![OUT and its harmonics, hc at tt](doc/hc_tt.png)

OUT over the last 8 periods of the hc run at tt of 2026-12-20 (schematic,
before the class-AB output stage) and its harmonics 2 to 13. The picture is
made by `make plots` (python/maris/plots.py) from that run's waveform.

| drivers | rnet |
|---|---|
| ![drivers layout](doc/drivers_layout.png) | ![rnet layout](doc/rnet_layout.png) |

The drawn cells, made by `make plots` from `make layout`: the five drivers in
one row (53.6 by 29.65 um) and the network of 95 units and 10 dummies in a
common-centroid array (44.9 by 97.0 um).

Budgets of the architecture, from `signoff sim signoff/maris.toml BENCH
--corner C` on 2026-12-21: the ring with the level shifter of this commit
(no row reads the ring bench, so CI does not run it), amp_loop with the
class-AB amplifier, and reg_loop with the regulator, which has not changed
since the CI run of commit 6a9fa4e that these figures come from.

| figure | budget | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| regulator abs(Z_out), 1 to 3 MHz | 150 Ohm or less | 108 | 127 | 92 | reg_loop |
| regulator supply rejection, 2.5 MHz | 20 dB or more | 43.7 | 40.4 | 45.4 | reg_loop |
| filter amplifier GBW | 30 MHz or more | 64.5 | 50.1 | 77.4 | amp_loop |
| filter supply rejection, 1.5 to 3.5 MHz | 32 dB or more | 40.6 | 37.3 | 46.8 | amp_loop |
| filter amplifier current | 150 uA or less | 93 | 65 | 135 | amp_loop |
| step from 1 to 11 MHz | 43 dB or more | 48.7 | 53.3 | 43.5 | amp_loop |
| ring at code 16 | 12 MHz at tt, 0.81 to 1.32 of tt | 12.07 | 9.99 | 12.53 | ring |
| largest DAC step | 2.5% or less | 2.38 | 2.31 | 2.57 | ring |
| CLK12 duty cycle | 50 ± 5% | 50.5 | 50.0 | 50.2 | ring |

The DAC step at ff_hot misses its budget and stands on the pending list.

## Run cost

ngspice's own analysis time on one thread (CPU s), transient timepoints,
rejected timepoints and Newton iterations of each run (`rusage all`), from
the CI run above. All 8 cores were busy for most of that run, which inflates
the CPU time against an idle machine.

| bench | corner | CPU s | timepoints | rejected | iterations |
|---|---|---|---|---|---|
| chip | tt | 3341 | 235,333 | 71,410 | 759,981 |
| chip | ss_cold | 3438 | 245,643 | 77,491 | 792,984 |
| chip | ff_hot | 3165 | 218,096 | 65,268 | 707,479 |
| hc (12 us) | tt | 332 | 26,921 | 4,356 | 79,108 |
| hc (12 us) | ss_cold | 350 | 27,961 | 4,749 | 83,171 |
| hc (12 us) | ff_hot | 357 | 27,373 | 4,737 | 80,206 |
| hc (12 us) | tt, 30 mismatch samples | 9420 in all | 807,034 | 128,374 | 2,384,553 |
| startup | tt, ss_cold, ff_hot | 2, 1, 2 | 1,260, 1,281, 1,213 | 25, 27, 1 | 2,866, 2,936, 2,667 |
| amp_loop, reg_loop, iref_loop | every corner | 1 or less | AC only | | |
| drivers, rnet (own configurations) | every corner | under 1 a run | | | |

A chip run costs 53 to 57 CPU minutes a corner against the 25 that the plan
aimed at, and hc about 5.5 against 2 (design notes, "Whole-circuit run still
twice its aim"). On 8 cores CI took 59 minutes, set by the three chip runs
side by side. The CPU total of this run, about 340 minutes, would need about
170 minutes on a 2-core machine, more than the 120 that CI allows. Both stand
on the pending list.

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

A chip run takes about 55 CPU minutes on one core (see the run cost above).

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
