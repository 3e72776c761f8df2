"""Figures of the ring, drivers and startup benches, from the waveforms their decks write.

    python -m maris.blocks ring|drivers|startup     (as a bench's post, in $SIGNOFF_DIR)
"""

import argparse
import math
import os
import sys

import numpy as np

from .spectrum import WaveformError, falling_crossings, read_columns, rising_crossings, time_average

# ring bench schedule: code 0 until 5.1 us, then each code for 1.1 us (the record ends 0.9 us into code 31)
RING_CODES = (0, 1, 2, 15, 16, 29, 30, 31)
RING_SETTLE_S = 4e-6
RING_HOLD_S = 1.1e-6
RING_WINDOW_S = 0.8e-6
RING_DUTY_CODE = 16

# drivers bench: Q1..Q5 rise 30 degrees apart at 1 MHz, from the second period on
DRIVERS_SHIFT_S = 1e-6 / 12
DRIVERS_START_S = 1.4e-6
DRIVERS_MEAN_S = (1.4e-6, 2.5e-6)
DRIVERS_HIGH_S = (1.3e-6, 1.48e-6)
DRIVERS_LOW_S = (1.8e-6, 1.98e-6)

# startup: quantities watched, each over the level at which it counts as running
STARTUP_RUNNING = {"amp_bias": 0.5e-6, "ldo_bias": 0.5e-6, "ring_current": 1e-6, "regulated": 0.7}
STARTUP_TOLERANCE = 0.01
STARTUP_LONGEST_PERIOD_S = 0.5e-6


def window_frequency(rises, start, stop, most=6, fewest=4):
    """Mean frequency over the most whole cycles (at most `most`, at least `fewest`) from the first rise after start that end before stop; None if fewer fit."""
    inside = rises[(rises > start) & (rises < stop)]
    cycles = min(len(inside) - 1, most)
    if cycles < fewest:
        return None
    return cycles / (inside[cycles] - inside[0])


def largest_step(codes, frequencies):
    """Largest step between adjacent codes, relative to the lower code's frequency."""
    steps = [abs(frequencies[k + 1] - frequencies[k]) / frequencies[k]
             for k in range(len(codes) - 1) if codes[k + 1] - codes[k] == 1]
    if not steps:
        raise WaveformError("no adjacent codes to compare")
    return max(steps)


def duty_cycle(rises, falls, start, cycles=6):
    """Mean high time over period for `cycles` whole cycles from the first rise after start."""
    rises = rises[rises > start]
    if len(rises) < cycles + 1:
        raise WaveformError(f"{len(rises)} rising edges after {start * 1e6:.3f} us, {cycles + 1} needed")
    first, last = rises[0], rises[cycles]
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != cycles:
        raise WaveformError(f"{len(falls)} falling edges in {cycles} cycles")
    period = (last - first) / cycles
    return float(np.mean(falls - rises[:cycles])) / period, first, last


def ring_figures(time, clock, current):
    """Frequency of every code in its window, largest step, duty and ring current at code 16."""
    level = 0.5 * np.max(clock)
    if level <= 0.2:
        raise WaveformError(f"CLK12 peaks at {2 * level:.3f} V")
    rises = rising_crossings(time, clock, level)
    falls = falling_crossings(time, clock, level)

    figures = {}
    frequencies = []
    for index, code in enumerate(RING_CODES):
        start = RING_SETTLE_S + (index + 1) * RING_HOLD_S - RING_WINDOW_S
        frequency = window_frequency(rises, start, start + RING_WINDOW_S)
        frequencies.append(frequency)
        if frequency is not None:
            figures[f"f_code{code}_mhz"] = frequency / 1e6
    if all(frequency is not None for frequency in frequencies):
        figures["lsb_max_pct"] = 100 * largest_step(RING_CODES, frequencies)

    index = RING_CODES.index(RING_DUTY_CODE)
    start = RING_SETTLE_S + (index + 1) * RING_HOLD_S - RING_WINDOW_S
    try:
        duty, first, last = duty_cycle(rises, falls, start)
    except WaveformError as error:
        print(f"maris.blocks: code {RING_DUTY_CODE}: {error}", file=sys.stderr)
        return figures
    figures["duty_pct"] = 100 * duty
    supply = time_average(time, current, first, last)
    if supply > 0:
        figures["ireg_ua"] = supply * 1e6
    return figures


RING_NAMES = [f"f_code{code}_mhz" for code in RING_CODES] + ["lsb_max_pct", "duty_pct", "ireg_ua"]


def one_crossing(time, value, level, start, rising, name):
    found = (rising_crossings if rising else falling_crossings)(time, value, level)
    found = found[found > start]
    if len(found) == 0:
        raise WaveformError(f"no {'rise' if rising else 'fall'} of {name} after {start * 1e6:.3f} us")
    return float(found[0])


def delay_mismatch(q_rise, q_fall, p_rise, p_fall):
    """Rise delay minus fall delay of an inverting channel, Q to P."""
    return (p_rise - q_fall) - (p_fall - q_rise)


def worst_magnitude(values):
    """The value of largest magnitude, with its index."""
    index = int(np.argmax(np.abs(values)))
    return values[index], index


def drivers_figures(time, vdd, vreg, x, q, p, current):
    """Delay mismatch and on-resistance of each channel, and the worst of each."""
    vdd_mean = time_average(time, vdd, *DRIVERS_MEAN_S)
    vreg_mean = time_average(time, vreg, *DRIVERS_MEAN_S)
    if vdd_mean < 0.9 or vreg_mean < 0.5:
        raise WaveformError(f"VDD {vdd_mean:.3f} V and VREG {vreg_mean:.3f} V")

    figures = {}
    mismatches, ron, balance = [], [], []
    for k in range(5):
        name = f"p{k + 1}"
        shift = k * DRIVERS_SHIFT_S
        start = DRIVERS_START_S + shift
        q_rise = one_crossing(time, q[k], vdd_mean / 2, start, True, f"q{k + 1}")
        q_fall = one_crossing(time, q[k], vdd_mean / 2, start, False, f"q{k + 1}")
        p_rise = one_crossing(time, p[k], vreg_mean / 2, start, True, name)
        p_fall = one_crossing(time, p[k], vreg_mean / 2, start, False, name)
        mismatch = delay_mismatch(q_rise, q_fall, p_rise, p_fall)
        figures[f"delay_mismatch_ps_{name}"] = mismatch * 1e12
        mismatches.append(mismatch)

        # on-resistance from the steady levels before each edge
        high = (DRIVERS_HIGH_S[0] + shift, DRIVERS_HIGH_S[1] + shift)
        low = (DRIVERS_LOW_S[0] + shift, DRIVERS_LOW_S[1] + shift)
        drop_high = time_average(time, vreg - p[k], *high)
        across_high = time_average(time, p[k] - x, *high)
        current_high = time_average(time, current[k], *high)
        level_low = time_average(time, p[k], *low)
        current_low = time_average(time, current[k], *low)
        if drop_high < 0 or across_high <= 0 or current_high <= 0 or level_low < 0 or current_low >= 0:
            raise WaveformError(f"{name}: no steady high and low state to take its on-resistance from")
        string = across_high / current_high
        ron_high = drop_high / current_high
        ron_low = -level_low / current_low
        figures[f"ron_high_ohm_{name}"] = ron_high
        figures[f"ron_low_ohm_{name}"] = ron_low
        ron.append(100 * max(ron_high, ron_low) / string)
        balance.append(100 * abs(ron_high / ron_low - 1))

    worst, _ = worst_magnitude(mismatches)
    figures["delay_mismatch_ps"] = abs(worst) * 1e12
    figures["ron_pct"] = max(ron)
    figures["ron_balance_pct"] = max(balance)
    return figures


def settling_time(time, value, final, tolerance=STARTUP_TOLERANCE):
    """Last time the value lies outside tolerance of its final value."""
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(value) - 1:
        raise WaveformError("the record ends outside its own final value")
    return float(time[outside[-1] + 1])


def period_means(time, value, edges):
    """The raw samples up to the first edge, then the mean over each period between edges, placed at its end."""
    if len(edges) < 2:
        return time, value
    before = time < edges[0]
    ends = edges[1:]
    means = [time_average(time, value, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    return np.concatenate([time[before], ends]), np.concatenate([value[before], means])


def startup_settle(time, quantities, ramp_end, tail, edges=()):
    """Time after ramp_end by which every watched quantity is within 1% of its final value for good.

    Once the ring runs, each quantity is taken as its mean over each ring
    period (between rising edges of CLK12), because the ring's switching puts
    a ripple of several percent on the bias and reference currents. The final
    value is the last period's mean. The last `tail` seconds of the record
    give no settling, because a quantity still drifting there would look
    settled against its own end.
    """
    if time[-1] - time[0] < tail:
        raise WaveformError(f"record of {(time[-1] - time[0]) * 1e6:.3f} us")
    edges = np.asarray(edges)
    latest = ramp_end
    for name, value in quantities.items():
        steps, means = period_means(time, value, edges)
        running = STARTUP_RUNNING[name]
        final = means[-1]
        if final < running:
            raise WaveformError(f"{name} ends at {final:.4g}, below its running level {running:.4g}")
        latest = max(latest, settling_time(steps, means, final))
    if latest > time[-1] - tail:
        raise WaveformError(f"settles at {latest * 1e6:.3f} us, inside the last {tail * 1e6:.2f} us of the record")
    return latest - ramp_end


def startup_record(path):
    """Watched quantities and the rising edges of CLK12 at half its final level."""
    time, (amp, ldo, ring, vreg, clock) = read_columns(path, 5)
    return time, {"amp_bias": amp, "ldo_bias": ldo, "ring_current": ring, "regulated": vreg}, ring_edges(time, clock)


def ring_edges(time, clock, longest=STARTUP_LONGEST_PERIOD_S):
    """Rising edges of CLK12 from the last gap longer than any ring period on.

    The level shifter's output follows VDD up before the ring starts, which
    gives an edge of its own that is no ring period.
    """
    if np.max(clock) < 0.5:
        return np.array([])
    edges = rising_crossings(time, clock, 0.5 * np.max(clock))
    gaps = np.nonzero(np.diff(edges) > longest)[0]
    return edges[gaps[-1] + 1:] if len(gaps) else edges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="maris.blocks")
    parser.add_argument("bench", choices=["ring", "drivers", "startup"])
    parser.add_argument("--tail", type=float, default=0.5e-6, help="startup: end of record that gives no settling, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        if args.bench == "ring":
            time, (clock, current) = read_columns(os.path.join(folder, "clk12.txt"), 2)
            figures = ring_figures(time, clock, current)
        elif args.bench == "drivers":
            time, vectors = read_columns(os.path.join(folder, "channels.txt"), 18)
            figures = drivers_figures(time, vectors[0], vectors[1], vectors[2],
                                      vectors[3:8], vectors[8:13], vectors[13:18])
        else:
            figures = {}
            for name, file, ramp in (("settle_us", "slow.txt", 10e-6), ("settle_fast_us", "fast.txt", 2e-6)):
                time, quantities, edges = startup_record(os.path.join(folder, file))
                figures[name] = startup_settle(time, quantities, ramp, args.tail, edges) * 1e6
    except WaveformError as error:
        print(f"maris.blocks: {error}", file=sys.stderr)
        return 1

    # Print what was measured, so that only the rows of a missing figure fail.
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    for name, value in figures.items():
        if name not in bad:
            print(f"{name} = {value:.4f}")
    missing = [name for name in RING_NAMES if name not in figures] if args.bench == "ring" else []
    if bad or missing:
        print(f"maris.blocks: no value for {', '.join(bad + missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
