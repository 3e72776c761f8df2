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
    figures["power_uw"] = spectrum.time_average(time, power, start, stop) * 1e6

    # settling: drift of OUT's and VREG's period means across the window
    out_means = period_means(time, out, start, f0, periods)
    figures["out_drift_mv"] = (out_means[-1] - out_means[0]) * 1e3
    if rail is not None:
        rail_means = period_means(time, rail, start, f0, periods)
        figures["vreg_drift_mv"] = (rail_means[-1] - rail_means[0]) * 1e3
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
            time, (out, done, power, rail) = spectrum.read_columns(path, 4)
            figures = analyse_after_done(time, out, done, power, args.settle,
                                         args.periods, args.tone, rail)
            names = ["freq_error_pct", "amplitude_mvpp", "thd_dbc", "spur_dbc",
                     "power_uw", "out_mean_v", "out_drift_mv", "vreg_drift_mv"]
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
