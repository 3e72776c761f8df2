"""Long records through the model: unit-resistor mismatch and the trim range.

    python -m maris.model_sweep RUN_FOLDER RING_FOLDER RECORD --commit C [--draws 2000] [--seed 1]

RUN_FOLDER is a model bench run (it holds model_parameters.json), RING_FOLDER
a ring bench run at the same corner; RECORD is the text file written, failures
included.
"""

import argparse
import datetime
import json
import math
import os
import re
import sys

import numpy as np

from . import model, results

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
KIT_MISMATCH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                            "models", "resistors_mod_mismatch.lib")
NETWORK_SCHEMATIC = os.path.join(ROOT, "xschem", "rnet.sch")

THD_LIMIT_DBC = -50.0
MISMATCH_LIMIT_DBC = -45.0
WEIGHT_LIMIT_PCT = 0.45
CI_SAMPLES = 30
RING_CODES = (0, 1, 2, 15, 16, 29, 30, 31)


class SweepError(RuntimeError):
    pass


# unit mismatch from the kit

def kit_rppd_mismatch(path=KIT_MISMATCH):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) and the head resistance coefficient of rppd."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SweepError(f"cannot read the kit's mismatch models {path}: {error.strerror}") from None
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SweepError(f"{path}: no rppd subcircuit")
    body = match.group(1)
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l", "rzspec"):
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", body)
        if not found:
            raise SweepError(f"{path}: rppd has no {name}")
        values[name] = float(found.group(1))
    return values


def unit_geometry(path=NETWORK_SCHEMATIC):
    """Width and length of the network's unit, in um, from its schematic."""
    with open(path) as handle:
        text = handle.read()
    sizes = set(re.findall(r"\{[^}]*model=rppd[^}]*\}", text))
    found = {(re.search(r"\bw=([-+0-9.eE]+)", s).group(1), re.search(r"\bl=([-+0-9.eE]+)", s).group(1))
             for s in sizes}
    if len(found) != 1:
        raise SweepError(f"{path}: units of more than one size: {sorted(found)}")
    width, length = found.pop()
    return float(width) * 1e6, float(length) * 1e6


def unit_sigma(kit, width_um, length_um, unit_ohm):
    """Relative standard deviation of one unit's resistance.

    R3-CMC draws rsh with smm_rsh / sqrt(w l) percent, w with smm_w / sqrt(l)
    and l with smm_l / sqrt(w). Only the body varies; the two heads
    (rzspec / w each) do not.
    """
    sheet = kit["smm_rsh"] / 100 / math.sqrt(width_um * length_um)
    width = kit["smm_w"] / math.sqrt(length_um) / width_um
    length = kit["smm_l"] / math.sqrt(width_um) / length_um
    heads = 2 * kit["rzspec"] / (width_um * 1e-6)
    body = 1 - heads / unit_ohm
    return body * math.sqrt(sheet ** 2 + width ** 2 + length ** 2), heads


def weight_error_pct(conductance):
    """Largest error of a string's conductance against the 13-unit string, over 13:15:26."""
    conductance = np.asarray(conductance)
    ratio = conductance / conductance[..., 2:3] * np.array(model.UNITS) / 13
    return 100 * np.max(np.abs(ratio - 1)[..., [0, 1, 3, 4]], axis=-1)


def mismatch_sweep(parameters, draws, seed, sigma):
    """THD and weight error of each draw of the 95 units."""
    measured = np.array(parameters["network"]["conductance_high_s"])
    generator = np.random.default_rng(seed)
    thd, weights = [], []
    for _ in range(draws):
        conductance = []
        for units, nominal in zip(model.UNITS, measured):
            spread = 1 + sigma * generator.standard_normal(units)
            conductance.append(nominal * units / spread.sum())
        thd.append(model.thd_dbc(model.evaluate(parameters, conductance_high=conductance)["amplitudes"]))
        weights.append(weight_error_pct(conductance))
    return np.array(thd), np.array(weights)


# ring frequencies from a ring run

def ring_frequencies(run):
    """Ring frequency in Hz at each code that the ring bench measures, from its run's logs."""
    log = os.path.join(run, "run.log")
    try:
        figures = results.run_figures(log)
    except OSError as error:
        raise SweepError(f"cannot read the ring run {log}: {error.strerror}") from None
    measured = {}
    for code in RING_CODES:
        name = f"f_code{code}_mhz"
        if name not in figures:
            raise SweepError(f"{log}: no {name}")
        value = float(figures[name])
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{log}: {name} = {figures[name]} is not a frequency")
        measured[code] = value * 1e6
    return measured


def code_frequencies(measured):
    """Ring frequency at codes 0 to 31, linear in the code between the measured codes."""
    codes = sorted(measured)
    if codes[0] > 0 or codes[-1] < 31:
        raise SweepError(f"ring codes {codes[0]} to {codes[-1]} do not span the trim range")
    return [float(np.interp(code, codes, [measured[known] for known in codes])) for code in range(32)]


def trim_sweep(parameters, ring_hz):
    """Harmonics in dBc and amplitude at f0 = f_ring / 12 for codes 0 to 31."""
    rows = []
    for code, frequency in enumerate(code_frequencies(ring_hz)):
        f0 = frequency / 12
        amplitudes = model.evaluate(parameters, period=1 / f0)["amplitudes"]
        levels = 20 * np.log10(amplitudes[1:] / amplitudes[0])
        rows.append((code, f0, model.thd_dbc(amplitudes), levels, 2e3 * amplitudes[0]))
    return rows


# record

def percentile_row(values):
    return "  ".join(f"{np.percentile(values, q):8.2f}" for q in (0, 50, 90, 99, 100))


def write_record(path, source, ring_source, parameters, kit, geometry, sigma, heads, unit_ohm, draws, seed,
                 thd, weights, trim, command, commit):
    nominal = model.thd_dbc(model.evaluate(parameters)["amplitudes"])
    blocks = thd[:len(thd) // CI_SAMPLES * CI_SAMPLES].reshape(-1, CI_SAMPLES).max(axis=1)
    failing_draws = np.nonzero(thd > MISMATCH_LIMIT_DBC)[0]
    over_weight = np.nonzero(weights > WEIGHT_LIMIT_PCT)[0]
    failing_codes = [row for row in trim if row[2] > THD_LIMIT_DBC]
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"Made by `{command}` at commit {commit} on {today}, from the model parameters of {source} "
        f"(corner {parameters.get('corner', '?')}) and the ring run {ring_source}.",
        "",
        "Model figures only: the parameters come from one set of block runs, and every line below is the model.",
        "",
        f"Nominal model THD: {nominal:.2f} dBc",
        "",
        "Unit mismatch",
        "-------------",
        "",
        f"Unit {geometry[0]:g} um x {geometry[1]:g} um, {unit_ohm:.1f} Ohm from the 13-unit string's conductance, "
        f"{heads:.0f} Ohm of it in the heads.",
        f"Kit mismatch (read from {os.path.basename(KIT_MISMATCH)}, rppd): smm_rsh {kit['smm_rsh']} % um, "
        f"smm_w {kit['smm_w']} um^1.5, smm_l {kit['smm_l']} um^1.5, so sigma(R)/R = {100 * sigma:.3f}% a unit.",
        f"{draws} draws of all 95 units, numpy default_rng seed {seed}.",
        "",
        "figure                        min    median       p90       p99       max",
        f"THD, dBc               {percentile_row(thd)}",
        f"weight error, %        {percentile_row(weights)}",
        f"worst THD of {CI_SAMPLES}, dBc    {percentile_row(blocks)}   ({len(blocks)} blocks of {CI_SAMPLES} draws)",
        "",
        f"Draws worse than {MISMATCH_LIMIT_DBC:g} dBc (thd_mismatch): {len(failing_draws)} of {draws}",
    ]
    lines += [f"  draw {index}: {thd[index]:.2f} dBc, weight error {weights[index]:.3f}%" for index in failing_draws]
    lines += [
        f"Draws worse than {THD_LIMIT_DBC:g} dBc: {int(np.sum(thd > THD_LIMIT_DBC))} of {draws}",
        f"Draws with a weight error over {WEIGHT_LIMIT_PCT}% (rnet weights row): {len(over_weight)} of {draws}",
        "",
        "Trim range",
        "----------",
        "",
        f"f0 is the ring's frequency / 12, the block runs' edges kept in seconds. The ring run measures codes "
        f"{', '.join(str(code) for code in RING_CODES)} (marked *), and the other codes lie on straight lines between them.",
        "",
        "code    f0 MHz  THD dBc   HD2    HD3    HD5    HD7    HD9   HD11   HD13   mVpp",
    ]
    for code, f0, value, levels, amplitude in trim:
        picked = "".join(f"{levels[order - 2]:7.1f}" for order in (2, 3, 5, 7, 9, 11, 13))
        mark = "*" if code in RING_CODES else " "
        lines.append(f"{code:4d}{mark}  {f0 / 1e6:7.4f}  {value:7.2f}{picked}  {amplitude:5.1f}")
    lines += ["", f"Codes worse than {THD_LIMIT_DBC:g} dBc: {len(failing_codes)} of 32"]
    lines += [f"  code {row[0]}: {row[2]:.2f} dBc at {row[1] / 1e6:.4f} MHz" for row in failing_codes]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="maris.model_sweep")
    parser.add_argument("run", help="model bench run folder holding model_parameters.json")
    parser.add_argument("ring", help="ring bench run folder at the same corner")
    parser.add_argument("record")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--command", default="make model-sweep")
    args = parser.parse_args(argv)
    try:
        parameters = model.load_parameters(os.path.join(args.run, "model_parameters.json"))
        kit = kit_rppd_mismatch()
        geometry = unit_geometry()
        unit_ohm = 1 / (13 * parameters["network"]["conductance_high_s"][2])
        sigma, heads = unit_sigma(kit, *geometry, unit_ohm)
        ring_hz = ring_frequencies(args.ring)
        thd, weights = mismatch_sweep(parameters, args.draws, args.seed, sigma)
        trim = trim_sweep(parameters, ring_hz)
    except (model.ParameterError, SweepError, OSError) as error:
        print(f"maris.model_sweep: {error}", file=sys.stderr)
        return 1
    source = os.path.relpath(os.path.abspath(args.run), ROOT)
    ring_source = os.path.relpath(os.path.abspath(args.ring), ROOT)
    write_record(args.record, source, ring_source, parameters, kit, geometry, sigma, heads, unit_ohm,
                 args.draws, args.seed, thd, weights, trim, args.command, args.commit)
    print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
