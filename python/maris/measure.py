"""Figures from a bench's OUT waveform, printed as `name = value` for signoff.

    python -m maris.measure hc   --f0 1e6 --periods 4
    python -m maris.measure chip --settle 1.5e-6 --periods 4 --tone 2.5e6
"""

import argparse
import os
import sys

import numpy as np

from . import spectrum

PERIODS = 8
TARGET_HZ = 1e6

# trim search: 8 CLK4M cycles of 250 ns from the release of RST_N to its first count window
CLK4M_PERIOD = 250e-9
WAIT_CYCLES = 8

# counter samples after DONE
COUNTER_SAMPLES = 24
COUNTER_DELAY = 0.3e-6
COUNTER_SPACING = 0.237e-6


def analyse(time, value, f0=None, tone=None, periods=PERIODS):
    """THD, amplitude, frequency and the supply-spur lines of the last periods."""
    if f0 is None:
        f0 = spectrum.crossing_frequency(time, value)
    window_time, window_value = spectrum.last_periods(time, value, f0, periods)
    return line_figures(window_time, window_value, f0, tone)


def supply_lines(tone):
    """The tone and its mixing products with the fundamental."""
    if tone is None:
        return ()
    return (lambda f0: tone - f0, lambda f0: tone, lambda f0: tone + f0)


def line_figures(time, value, f0, tone=None):
    extra = supply_lines(tone)
    amplitudes = spectrum.harmonic_amplitudes(time, value, f0, extra)
    fundamental = amplitudes[0]
    figures = {
        "f0_hz": f0,
        "freq_error_pct": abs(f0 - TARGET_HZ) / TARGET_HZ * 100,
        "amplitude_mvpp": 2 * fundamental * 1e3,
        "thd_dbc": spectrum.thd_dbc(amplitudes),
        "out_mean_v": float(value.mean()),
    }
    if tone is not None:
        spurs = amplitudes[-3:]
        figures["spur_dbc"] = spectrum.dbc(max(spurs), fundamental)
        figures["spur_lines_mvpp"] = [2e3 * amplitude for amplitude in spurs]
    return figures


def period_means(time, value, start, f0, periods):
    """Mean of each whole period from start on."""
    return [spectrum.time_average(time, value, start + k / f0, start + (k + 1) / f0)
            for k in range(periods)]


def analyse_after_done(time, out, done, power, settle, periods, tone=None, rail=None):
    """Figures over the periods that start `settle` seconds after DONE rises.

    The frequency comes from OUT's crossings after the window's start, refined
    by least squares, and the window holds exactly `periods` periods of it.
    """
    done_at = spectrum.first_rise(time, done, 0.5 * done.max())
    start = done_at + settle
    after = time >= start
    f0 = spectrum.crossing_frequency(time[after], out[after])
    stop = start + periods / f0
    if stop <= time[-1]:
        window = (time >= start) & (time <= stop)
        f0 = spectrum.refine_frequency(time[window], out[window], f0, supply_lines(tone))
        stop = start + periods / f0
    if stop > time[-1]:
        raise spectrum.WaveformError(
            f"record ends {(stop - time[-1]) * 1e9:.0f} ns before {periods} periods after DONE + {settle:.3g} s")
    window = (time >= start) & (time <= stop)
    figures = line_figures(time[window], out[window], f0, tone)
    figures["done_s"] = done_at
    figures["window_s"] = (start, stop)
    figures["power_uw"] = spectrum.time_average(time, power, start, stop) * 1e6

    # settling: drift of OUT's and VREG's period means across the window
    out_means = period_means(time, out, start, f0, periods)
    figures["out_drift_mv"] = (out_means[-1] - out_means[0]) * 1e3
    if rail is not None:
        rail_means = period_means(time, rail, start, f0, periods)
        figures["vreg_drift_mv"] = (rail_means[-1] - rail_means[0]) * 1e3
    return figures


def reset_margin(time, rail, reset, reference, tolerance=0.01,
                 wait=WAIT_CYCLES * CLK4M_PERIOD):
    """Seconds from the rail's last excursion outside the band to the release of RST_N.

    The band is `tolerance` of `reference` around it, and the search runs from
    the start of the record to the search's first count window, `wait` after
    RST_N rises. A rail still outside at that point makes the margin negative.
    """
    if not np.isfinite(reference) or reference <= 0:
        raise spectrum.WaveformError(f"rail reference {reference!r} is not a positive voltage")
    release = spectrum.first_rise(time, reset, 0.5 * reset.max())
    first_window = release + wait
    if first_window > time[-1]:
        raise spectrum.WaveformError("record ends before the first count window")

    # last sample outside the band before the first window, then its crossing back in
    outside = np.abs(rail - reference) > tolerance * reference
    searched = np.flatnonzero(outside & (time <= first_window))
    if len(searched) == 0:
        return release - time[0]
    last = searched[-1]
    if last + 1 >= len(time) or time[last + 1] > first_window:
        return release - first_window
    band = reference * (1 + tolerance if rail[last] > reference else 1 - tolerance)
    fraction = (band - rail[last]) / (rail[last + 1] - rail[last])
    latest = time[last] + fraction * (time[last + 1] - time[last])
    return release - latest


def counter_illegal_states(time, bits, done_at, level, samples=COUNTER_SAMPLES,
                           delay=COUNTER_DELAY, spacing=COUNTER_SPACING):
    """Samples after DONE whose Q1..Q6 pattern has more than one boundary.

    A Johnson counter's legal states are a run of ones then zeros or the
    reverse, so at most one neighbouring pair of stages differs.
    """
    if len(bits) != 6:
        raise spectrum.WaveformError(f"expected six counter stages, got {len(bits)}")
    instants = done_at + delay + spacing * np.arange(samples)
    if instants[-1] > time[-1]:
        raise spectrum.WaveformError("record ends before the last counter sample")
    states = np.array([np.interp(instants, time, stage) > level for stage in bits])
    boundaries = np.sum(states[1:] != states[:-1], axis=0)
    return int(np.sum(boundaries > 1))


def chip_figures(time, columns, settle, periods, tone):
    """Figures of the chip bench from OUT, DONE, power, VREG, RST_N, supply and Q1..Q6."""
    out, done, power, rail, reset, supply = columns[:6]
    figures = analyse_after_done(time, out, done, power, settle, periods, tone, rail)
    start, stop = figures["window_s"]
    settled = spectrum.time_average(time, rail, start, stop)
    figures["reset_margin_us"] = reset_margin(time, rail, reset, settled) * 1e6
    level = 0.5 * spectrum.time_average(time, supply, start, stop)
    figures["counter_illegal_states"] = counter_illegal_states(
        time, columns[6:12], figures["done_s"], level)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="maris.measure")
    parser.add_argument("bench", choices=["hc", "chip"])
    parser.add_argument("--file", default="out.txt")
    parser.add_argument("--f0", type=float, help="exact frequency (hc)")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--settle", type=float, default=1.5e-6,
                        help="chip: start of the window after DONE, s")
    parser.add_argument("--tone", type=float, default=2.5e6)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        if args.bench == "hc":
            time, value = spectrum.read_waveform(path)
            figures = analyse(time, value, args.f0, None, args.periods)
            names = ["thd_dbc", "amplitude_mvpp", "out_mean_v"]
        else:
            time, columns = spectrum.read_columns(path, 12)
            figures = chip_figures(time, columns, args.settle, args.periods, args.tone)
            names = ["freq_error_pct", "amplitude_mvpp", "thd_dbc", "spur_dbc",
                     "power_uw", "out_mean_v", "out_drift_mv", "vreg_drift_mv",
                     "reset_margin_us"]
    except spectrum.WaveformError as error:
        print(f"maris.measure: {error}", file=sys.stderr)
        return 1

    print(f"f0_mhz = {figures['f0_hz'] / 1e6:.5f}")
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    if "spur_lines_mvpp" in figures:
        low, middle, high = figures["spur_lines_mvpp"]
        print(f"spur_low_mvpp = {low:.4f}")
        print(f"spur_tone_mvpp = {middle:.4f}")
        print(f"spur_high_mvpp = {high:.4f}")
    if "counter_illegal_states" in figures:
        print(f"counter_illegal_states = {figures['counter_illegal_states']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
