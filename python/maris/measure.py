"""Figures from a bench's OUT waveform, printed as `name = value` for signoff.

    python -m maris.measure hc   --f0 1e6 [--file out.txt]
    python -m maris.measure chip --trim-from 42e-6
    python -m maris.measure spur --trim-from 42e-6 --tone 2.5e6
"""

import argparse
import os
import sys

from . import spectrum

PERIODS = 8
TARGET_HZ = 1e6


def analyse(time, value, f0=None, tone=None, periods=PERIODS):
    """THD, amplitude, frequency and the supply-spur lines of one record."""
    if f0 is None:
        f0 = spectrum.crossing_frequency(time, value)
    window_time, window_value = spectrum.last_periods(time, value, f0, periods)
    extra = () if tone is None else (tone - f0, tone, tone + f0)
    amplitudes = spectrum.harmonic_amplitudes(window_time, window_value, f0, extra)
    fundamental = amplitudes[0]
    figures = {
        "f0_hz": f0,
        "freq_error_pct": abs(f0 - TARGET_HZ) / TARGET_HZ * 100,
        "amplitude_mvpp": 2 * fundamental * 1e3,
        "thd_dbc": spectrum.thd_dbc(amplitudes),
        "out_mean_v": float(window_value.mean()),
    }
    if tone is not None:
        spurs = amplitudes[-3:]
        figures["spur_dbc"] = spectrum.dbc(max(spurs), fundamental)
        figures["spur_lines_mvpp"] = [2e3 * amplitude for amplitude in spurs]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="maris.measure")
    parser.add_argument("bench", choices=["hc", "chip", "spur"])
    parser.add_argument("--file", default="out.txt")
    parser.add_argument("--f0", type=float, help="exact frequency (hc)")
    parser.add_argument("--trim-from", type=float, default=0.0,
                        help="analyse only the record after this time, s")
    parser.add_argument("--tone", type=float, default=2.5e6)
    parser.add_argument("--periods", type=int, default=PERIODS)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        time, value = spectrum.read_waveform(path)
        keep = time >= args.trim_from
        time, value = time[keep], value[keep]
        if len(time) < 100:
            raise spectrum.WaveformError(f"{path}: too few samples after {args.trim_from} s")
        tone = args.tone if args.bench == "spur" else None
        figures = analyse(time, value, args.f0, tone, args.periods)
    except spectrum.WaveformError as error:
        print(f"maris.measure: {error}", file=sys.stderr)
        return 1

    names = {"hc": ["thd_dbc", "amplitude_mvpp", "out_mean_v"],
             "chip": ["freq_error_pct", "amplitude_mvpp", "thd_dbc", "out_mean_v"],
             "spur": ["spur_dbc", "freq_error_pct", "thd_dbc"]}[args.bench]
    print(f"f0_mhz = {figures['f0_hz'] / 1e6:.5f}")
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    if tone is not None:
        low, middle, high = figures["spur_lines_mvpp"]
        print(f"spur_low_mvpp = {low:.4f}")
        print(f"spur_tone_mvpp = {middle:.4f}")
        print(f"spur_high_mvpp = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
