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
| VREF | input | 0.55 V | reference from the bench through 1 kOhm or less, gate loads only |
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
the hold never starts: the DAC stays at code 16 (1.103 MHz at tt, untrimmed),
the counter runs and DONE stays low. The RST_N rule matters: a search started while bias, iref and VREG
are still settling counts a slow ring and can lock a code far too fast.

## Results

The drivers and the resistor network are drawn and extracted, and every
other block is simulated from its schematic with estimated wire loads from
a floorplan (design notes, "Floorplan and wire loads"). The datasheet
(doc/datasheet.rst) has the results table at every corner, with hc on the
schematics and on the extracted core side by side, the output noise
estimate, the start-up and trim sequence, the integration rules and the
main curves. Its figures come from `bash .ci/run` in a fresh clone of
commit f69a4f1 with an empty HOME and FARM_NGSPICE=0 (stock ngspice),
pinned to two cores with `taskset -c 0,1`, which ended SIGNOFF PASS on all
three configurations (drivers, rnet and maris, with its five planted faults
caught) after 110 minutes of wall time. In short, the whole circuit gives
1.30 / 0.08 / 0.47% frequency error,
401.5 / 391.2 / 404.0 mVpp, THD
-63.33 / -67.10 / -59.50 dBc and a supply spur of
-55.56 / -57.11 / -55.12 dBc at tt / ss_cold / ff_hot, and
252.5 uW at tt. The model agrees with the transistors within
0.26 dB at tt, the trim logic passes its 18 cases and its reset
test, and the stock flow routes it with no violation and
0.116 ns of hold slack at worst.

![drivers layout](doc/drivers_layout.png) ![rnet layout](doc/rnet_layout.png)

The drawn cells, made by `make plots` from `make layout`: the five drivers in
one row (53.6 by 29.65 um) and the network of 95 units and 10 dummies in a
common-centroid array (44.9 by 97.0 um).

Budgets of the architecture from the same run:

| figure | budget | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| regulator abs(Z_out), 1 to 3 MHz, worse load state | 150 Ohm or less | 99 | 117 | 86 | reg_loop |
| filter amplifier GBW | 30 MHz or more | 64.5 | 50.1 | 77.4 | amp_loop |
| filter supply rejection, 1.5 to 3.5 MHz | 32 dB or more | 40.6 | 37.3 | 46.8 | amp_loop |
| filter amplifier current | 150 uA or less | 93 | 65 | 135 | amp_loop |
| step from 1 to 11 MHz | 43 dB or more | 48.7 | 53.3 | 43.5 | amp_loop |
| ring at code 16, MHz | 0.81 to 1.32 of tt | 13.37 | 11.02 | 13.89 | ring |

## Run cost

CI runs the stock ngspice build, and its cost is budgeted in Newton
iterations, which do not move with the build or the host's load. The table
gives each run's CPU time (ngspice's own analysis time on one thread),
transient timepoints, rejected timepoints and Newton iterations (`rusage
all`), as `bash .ci/run` prints them at its end, from the CI run above.

| bench | corner | CPU s | timepoints | rejected | iterations |
|---|---|---|---|---|---|
| chip | tt | 2,829 | 235,001 | 70,537 | 754,009 |
| chip | ss_cold | 2,966 | 248,517 | 77,018 | 794,330 |
| chip | ff_hot | 2,772 | 230,351 | 69,615 | 739,707 |
| hc | tt | 94 | 8,782 | 1,249 | 27,746 |
| hc | ss_cold | 94 | 8,780 | 1,118 | 28,605 |
| hc | ff_hot | 80 | 8,622 | 1,175 | 27,834 |
| hc | tt, 30 mismatch samples | 2,447 | 263,026 | 37,551 | 832,031 |
| ring | tt | 86 | 28,672 | 8,408 | 108,311 |
| ring | ss_cold | 82 | 27,786 | 8,686 | 104,025 |
| ring | ff_hot | 87 | 30,131 | 9,055 | 117,136 |
| startup | tt | 98 | 12,829 | 3,955 | 50,744 |
| startup | ss_cold | 87 | 11,458 | 3,823 | 44,379 |
| startup | ff_hot | 114 | 13,537 | 4,192 | 55,188 |
| model: its hc run | tt | 89 | 8,782 | 1,249 | 27,746 |
| model: counter deck | tt | 39 | 4,267 | 821 | 13,836 |
| model: lowpass deck | tt | 1 | 2,530 | 5 | 5,497 |
| drivers (drivers configuration) | tt | 4 | 1,521 | 296 | 4,766 |
| drivers (drivers configuration) | ss_cold | 4 | 1,536 | 295 | 4,866 |
| drivers (drivers configuration) | ff_hot | 4 | 1,476 | 276 | 4,594 |
| amp_loop, reg_loop, iref_loop, rnet | every corner | 8 or less | AC and operating points only | | |
| faults (model at tt twice, hc at three corners, amp_loop) | | 469 | 57,328 | 7,708 | 178,246 |
| logic, flow, logic fault | once | no ngspice | | | |

The whole run took 110 minutes of wall time and 218 CPU minutes (user and
system time of `bash .ci/run`) on two cores, against the 100 minutes that
the budget allows there and the specification's 30-minute aim. It cost
3.92 million Newton iterations against the budget of 2.5 million: chip
2.29 million (budget 1.35 million), hc with its 30 mismatch samples 0.92
million (0.75 million), and the ring, model, startup, drivers and faults
0.72 million (0.4 million). Against the CI run of 5d0d3be (4.36 million),
hc's breakpoint marker, a later start of the ring in the ring bench and
coarser step caps in the drivers bench and the model's counter deck took
0.44 million out. chip is unchanged, because every coarser simulator
setting tried on it stopped while the counter ran. Both misses stand on
the pending list (design notes, "Whole-circuit run still twice its aim").

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here),
ngspice 45 with Icarus Verilog co-simulation (`ivlng`), xschem, Icarus Verilog,
Verilator, Yosys and OpenROAD with the stock flow scripts under `$FLOW_HOME`
(platform ihp-sg13g2), Magic and KLayout (its Python module draws the layout
pictures), Python 3 with NumPy and pytest (matplotlib for `make plots` only),
and `signoff`, the project's sign-off command.
`signoff` is a tool that the project needs, not part of it: it runs the benches
at the corners of the specification and judges every row. Only a final line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is
on the pending list.

Set up and run the main job, the whole circuit at the typical corner:

    make netlists
    make sim BENCH=chip CORNER=tt

A chip run takes about 57 to 61 CPU minutes on one core with the stock ngspice build (see the run cost above).
Other targets:

| target | what it does |
|---|---|
| `make logic` | Verilator testbench of trim_search against its reference model, then the Icarus reset test |
| `make flow` | trim_search through the stock OpenROAD flow, routing violations and slack at the slow and fast corners |
| `make layout` | the drawn cells from their Magic Tcl scripts |
| `make model-sweep` | long records through the model (2000 mismatch draws, every trim code, with the ring's frequencies from a ring run at tt), written to doc/records/model_sweep.txt |
| `make early-reset` | the chip bench with RST_N released before VREG settles (tests/cases), whose reset margin must come out negative, written to doc/records/early_reset.txt |
| `make crossings BENCH=amp_loop` | one bench at the four crossings of process, supply, temperature and passives beyond the sign-off corners (benches/crossings.toml), written to doc/records |
| `make plots` | the datasheet's pictures from the run of `make test` and the layouts |

Run the tests (this is what CI runs, after installing what it uses):

    make test

`make test` draws the layouts (`make layout`), runs the unit tests of the
measurement and the model, then `signoff run` on the drivers and the network
alone (signoff/drivers.toml, signoff/rnet.toml: DRC, LVS, extraction and one
row each) and on signoff/maris.toml, every row at every corner, the model,
the logic bench, the flow and the planted faults. Each run ends in its own
verdict line. `bash .ci/run` does the same from a clean build and prints the
results table, the run cost and the pending list at the end.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells as xschem schematics (bias, ldo, iref, ring_dac, ring, lshift, dff, drivers, rnet, amp) |
| spice/ | SPICE levels above them: johnson6, lpf, maris |
| rtl/ | trim_search in SystemVerilog (benches/trim_search_cosim.sv wraps it for co-simulation) |
| layout/ | Magic Tcl scripts of the drawn cells (drivers, rnet) |
| benches/ | ngspice testbenches, one a row group |
| flow/ | trim_search through the kit's stock OpenROAD flow: design configuration, constraints and the run script |
| python/maris/ | the THD, spur and power measurement, the results table with each run's cost, the datasheet plots and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its pictures, design review, design notes, and the model's long records (doc/records) |
| tests/ | unit tests of the measurement, the logic testbench and reset test (tests/logic), the planted faults that signoff applies to a copy (tests/faults), and a netlist comparison for schematic edits (tests/compare_netlists.py) |

Open items, with their best figures and reasons, are in `signoff/pending`.
