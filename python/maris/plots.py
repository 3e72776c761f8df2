"""Datasheet plots from a signoff run folder (build/signoff/maris after `make test`).

    python -m maris.plots RUN_FOLDER DOC_FOLDER
"""

import csv
import os
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, results, spectrum

CORNERS = ["tt", "ss_cold", "ff_hot"]


def printed_figures(log):
    """Every figure of one run, from its deck's run log and its post script's log."""
    return {name: float(value) for name, value in results.run_figures(log).items()}


def row_values(spec_dir):
    """Row values by row and corner from signoff's values.csv."""
    values = defaultdict(dict)
    with open(os.path.join(spec_dir, "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
    return values


def output_plot(spec_dir, target):
    """OUT over the chip bench's window after DONE at tt, and its harmonics."""
    folder = os.path.join(spec_dir, "chip", "tt")
    time, (out, done, power, rail) = spectrum.read_columns(os.path.join(folder, "out.txt"), 4)
    figures = measure.analyse_after_done(time, out, done, power, 1.5e-6, 4, 2.5e6, rail)
    start = figures["done_s"] + 1.5e-6
    window = (time >= start) & (time <= start + 4 / figures["f0_hz"])
    amplitudes = spectrum.harmonic_amplitudes(time[window], out[window], figures["f0_hz"],
                                              measure.supply_lines(2.5e6))
    levels = 20 * np.log10(amplitudes[1:13] / amplitudes[0])

    figure, (wave, bars) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    wave.plot((time[window] - start) * 1e6, out[window], lw=1)
    wave.set_xlabel("time from DONE + 1.5 us (us)")
    wave.set_ylabel("OUT (V)")
    wave.set_title(f"{figures['amplitude_mvpp']:.0f} mVpp at {figures['f0_hz'] / 1e6:.4f} MHz")
    wave.grid(alpha=0.3)
    bars.bar(range(2, 14), levels + 120, bottom=-120, width=0.6)
    bars.axhline(-50, color="r", lw=0.8)
    bars.set_ylim(-120, -30)
    bars.set_xticks(range(2, 14))
    bars.set_xlabel("harmonic")
    bars.set_ylabel("dBc")
    bars.set_title(f"THD {figures['thd_dbc']:.1f} dBc")
    bars.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def corner_plot(spec_dir, target):
    """THD of chip and hc and the frequency error of chip at each corner."""
    values = row_values(spec_dir)
    positions = np.arange(len(CORNERS))
    figure, (thd, frequency) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    thd.bar(positions - 0.2, [values["main"][c] for c in CORNERS], 0.4, label="chip (whole circuit)")
    thd.bar(positions + 0.2, [values["thd"][c] for c in CORNERS], 0.4, label="hc (12 MHz bench clock)")
    thd.axhline(-50, color="r", lw=0.8)
    thd.set_ylim(-75, -40)
    thd.invert_yaxis()
    thd.set_xticks(positions, CORNERS)
    thd.set_ylabel("THD, harmonics 2 to 13 (dBc)")
    thd.legend(fontsize=7, loc="lower right")
    thd.grid(alpha=0.3, axis="y")
    frequency.bar(positions, [values["frequency"][c] for c in CORNERS], 0.5)
    frequency.axhline(4, color="r", lw=0.8)
    frequency.set_ylim(0, 5)
    frequency.set_xticks(positions, CORNERS)
    frequency.set_ylabel("frequency error after trim (%)")
    frequency.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def dac_plot(spec_dir, target):
    """Ring frequency against DAC code at each corner, with the code each chip run chose."""
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for corner in CORNERS:
        ring = printed_figures(os.path.join(spec_dir, "ring", corner, "run.log"))
        codes = sorted(int(name[6:-4]) for name in ring if re.fullmatch(r"f_code\d+_mhz", name))
        if not codes:
            raise ValueError(f"no ring frequencies at {corner}")
        line, = axis.plot(codes, [ring[f"f_code{code}_mhz"] for code in codes], "o-", ms=3, label=corner)
        chip = printed_figures(os.path.join(spec_dir, "chip", corner, "run.log"))
        if "trim_code" in chip:
            axis.axvline(chip["trim_code"], color=line.get_color(), lw=0.8, ls="--")
    axis.axhline(12, color="k", lw=0.8)
    axis.axvspan(-0.5, 1.5, color="0.9")
    axis.axvspan(29.5, 31.5, color="0.9")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xlabel("DAC code (dashed: code chosen by the search in chip)")
    axis.set_ylabel("CLK12 (MHz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m maris.plots RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    spec_dir = os.path.join(argv[1], "spec")
    output_plot(spec_dir, os.path.join(argv[2], "out_tt.png"))
    corner_plot(spec_dir, os.path.join(argv[2], "corners.png"))
    dac_plot(spec_dir, os.path.join(argv[2], "dac.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
