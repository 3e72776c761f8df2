"""Command bench `model`: the model's parameters from block runs at the corner
that signoff gives, the model itself, and the hc deck for comparison.

    python -m maris.model_bench            (inside signoff, which sets SIGNOFF_*)
"""

import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from . import measure, model, results, spectrum

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DECKS = os.path.join(ROOT, "benches", "model")
HC_DECK = os.path.join(ROOT, "benches", "hc.sp")
LOWPASS = os.path.join(ROOT, "spice", "lpf.spice")

# periods at the end of the hc record over which the hc bench takes THD (its post, --periods)
HC_PERIODS = 4

# lines of hc that the counter deck shares, by element name; VMARK is made
# afresh from VCLK (clock_marker)
HC_SOURCE = ("vsup", "rsup", "cbyp", "vrefs", "rref", "vclk", "rclk", "rmark",
             "vrst", "rrst", "xbias", "xspare", "xldo", "xcount", "xdrivers", "xwires")
# marker instants are rounded to this, as hc's own numbers are
MARKER_GRID_S = 1e-13

# One counter period inside the counter deck's run, clear of every clock edge
WINDOW_S = (2.96e-6, 3.96e-6)
# steady stretch around the middle of each driver state for its on-resistance
STEADY_S = 60e-9

FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# decks and runs

def fill(name, folder, environment, levels=None):
    """Copy a block deck into the run folder with the corner's header and netlist, and the levels of earlier block runs."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        deck = handle.read()
    for token, value in (("$SIGNOFF_HEADER", environment["SIGNOFF_HEADER"]),
                         ("$SIGNOFF_NETLIST", environment["SIGNOFF_NETLIST"]),
                         ("$ROOT", ROOT)):
        deck = deck.replace(token, value)
    for token, value in (levels or {}).items():
        deck = deck.replace("$LEVEL_" + token, f"{value:.6g}")
    unfilled = sorted(set(re.findall(r"\$LEVEL_\w+", deck)))
    if unfilled:
        raise BenchError(f"{name}: no level for {', '.join(unfilled)}")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run(folder, name):
    """ngspice on one deck, which must end without an error; returns its rusage figures, or None for a deck without a transient."""
    deck = name + ".sp"
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if "warning" not in lowered and any(word in lowered for word in FAILURES):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return results.run_usage(log)


def hc_lines():
    with open(HC_DECK) as handle:
        lines = handle.read().splitlines()
    return lines


def hc_source():
    """hc's supply, reference, clock, reset, bias, ldo, counter and drivers, with the counter deck's marker."""
    chosen = [line for line in hc_lines() if line.split() and line.split()[0].lower() in HC_SOURCE]
    names = {line.split()[0].lower() for line in chosen}
    missing = sorted(set(HC_SOURCE) - names)
    if missing:
        raise BenchError(f"hc deck has no {', '.join(missing)}")
    return "\n".join(chosen + [clock_marker(clock_pulse())]) + "\n"


def clock_pulse():
    """Delay, rise, fall, width and period of hc's VCLK pulse."""
    for line in hc_lines():
        fields = line.split()
        if fields and fields[0].lower() == "vclk":
            match = re.search(r"pulse\s*\(([^)]*)\)", line, re.IGNORECASE)
            if match:
                arguments = match.group(1).split()
                if len(arguments) >= 7:
                    return tuple(spice_number(argument) for argument in arguments[2:7])
    raise BenchError("hc deck has no VCLK pulse with a period")


def clock_period():
    """Bench clock period from hc's VCLK pulse."""
    return clock_pulse()[4]


def clock_marker(pulse):
    """VMARK with breakpoints at the ends of every rise and fall of the clock.

    ngspice cuts the step after a breakpoint to a tenth of the gap to the next
    one, so breakpoints close together cost steps below a picosecond. The
    marker rises, stays and falls in thirds of the clock's high time and fall,
    so its breakpoints lie at the ends of the clock's edges and some 14 ns
    apart in between.
    """
    delay, rise, fall, width, period = (round(value / MARKER_GRID_S) for value in pulse)
    span = width + fall
    third = span // 3
    if third <= max(rise, fall):
        raise BenchError("VCLK is high for too short a time to place the marker")

    def text(units):
        value = units * MARKER_GRID_S
        scale, suffix = (1e6, "u") if value >= 1e-6 else (1e9, "n")
        return f"{value * scale:.7f}".rstrip("0").rstrip(".") + suffix

    return (f"VMARK mark 0 pulse(0 1 {text(delay + rise)} {text(third)} {text(third)} "
            f"{text(span - 2 * third)} {text(period)})")


def hc_deck(environment):
    """benches/hc.sp with the corner's header and netlist after its title line."""
    lines = hc_lines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        body.append(line)
    return "\n".join([lines[0], f".include {environment['SIGNOFF_HEADER']}",
                      f".include {environment['SIGNOFF_NETLIST']}"] + body) + "\n"


def lowpass_parts():
    """Name, terminals and model line of every part of the lowpass's passive subcircuit."""
    with open(LOWPASS) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+lpf_rc\b.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("spice/lpf.spice has no lpf_rc subcircuit")
    parts = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        for index, field in enumerate(fields):
            if field in ("rppd", "cap_cmim", "cparasitic"):
                parts[fields[0].upper()] = (field, fields[index + 1:])
                break
        else:
            raise BenchError(f"lpf_rc part of unknown kind: {line.strip()}")
    return parts


def parts_deck(parts):
    """Each part between a source with 1 V AC and an ammeter, both at 0.5 V."""
    lines = []
    for name, (kind, parameters) in parts.items():
        tag = name.lower()
        body = " 0" if kind == "rppd" else ""
        lines += [f"{name}_part {tag}_a {tag}_b{body} {kind} {' '.join(parameters)}",
                  f"V{tag}_a {tag}_a 0 dc 0.5 ac 1",
                  f"V{tag}_b {tag}_b 0 dc 0.5"]
    return "\n".join(lines) + "\n"


# readers

def read_table(path, count, complex_values=False):
    """wrdata output: the scale and `count` vectors (complex ones as re, im)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[1] < width * count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count} {'complex ' if complex_values else ''}vectors")
    scale = data[:, 0]
    if complex_values:
        return scale, [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(count)]
    return scale, [data[:, width * k + 1] for k in range(count)]


def read_prints(path):
    """`print` output of scalars, name = value."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match:
                    values[match.group(1).lower()] = float(match.group(2))
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return values


def read_raw(path):
    """Vectors of one point from an ASCII rawfile, complex."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    head, _, values = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:")[-1], re.MULTILINE)
    numbers = re.findall(r"([-+0-9.eE]+),([-+0-9.eE]+)", values)
    if not names or len(numbers) != len(names):
        raise BenchError(f"{path}: {len(names)} names against {len(numbers)} values")
    return {name.lower(): float(re) + 1j * float(im) for name, (re, im) in zip(names, numbers)}


def one_edge(time, value, level, rising, name):
    found = (spectrum.rising_crossings if rising else spectrum.falling_crossings)(time, value, level)
    found = found[(found >= WINDOW_S[0]) & (found < WINDOW_S[1])]
    if len(found) != 1:
        raise BenchError(f"counter: {len(found)} {'rising' if rising else 'falling'} edges of {name} in one period")
    return float(found[0])


def counter_parameters(folder, period):
    """Phase and duty errors of Q1..Q5, driver delays and on-resistance."""
    time, vectors = read_table(os.path.join(folder, "edges.txt"), 17)
    q, p = vectors[0:5], vectors[5:10]
    vreg, vdd, current = vectors[10], vectors[11], vectors[12:17]
    inside = (time >= WINDOW_S[0]) & (time < WINDOW_S[1])
    vdd_mean = spectrum.time_average(time, vdd, *WINDOW_S)
    vreg_mean = spectrum.time_average(time, vreg, *WINDOW_S)
    if not inside.any() or vreg_mean < 0.5 or vdd_mean < 0.9:
        raise BenchError(f"counter: VDD {vdd_mean:.3f} V and VREG {vreg_mean:.3f} V in the window")

    centre, width, delay_rise, delay_fall, ron_high, ron_low = [], [], [], [], [], []
    slots = np.array(model.SLOTS) * period / 12
    for k in range(5):
        name = f"Q{k + 1}"
        q_rise = one_edge(time, q[k], vdd_mean / 2, True, name)
        q_fall = one_edge(time, q[k], vdd_mean / 2, False, name)
        if q_fall < q_rise:
            q_fall += period
        p_rise = one_edge(time, p[k], vreg_mean / 2, True, f"P{k + 1}")
        p_fall = one_edge(time, p[k], vreg_mean / 2, False, f"P{k + 1}")
        centre.append((q_rise + q_fall) / 2 - slots[k])
        width.append(q_fall - q_rise - period / 2)
        delay_rise.append((p_rise - q_fall) % period)
        delay_fall.append((p_fall - q_rise) % period)

        # on-resistance in the middle of each state
        if p_fall < p_rise:
            p_fall += period
        ron_high.append(steady_ratio(time, vreg - p[k], current[k], period, (p_rise + p_fall) / 2))
        ron_low.append(steady_ratio(time, p[k], -current[k], period, (p_fall + p_rise + period) / 2))

    # centres against Q3's, folded into one period
    spread = (np.array(centre) - centre[2] + period / 2) % period - period / 2
    return {
        "counter": {"phase_error_s": list(spread - spread.mean()), "duty_error_s": width},
        "drivers": {"delay_rise_s": delay_rise, "delay_fall_s": delay_fall,
                    "ron_high_ohm": ron_high, "ron_low_ohm": ron_low},
        "vreg_v": vreg_mean,
    }


def steady_ratio(time, voltage, current, period, middle):
    """Mean voltage over mean current in a short stretch, moved by whole periods to the first one after the window opens."""
    middle -= period * math.floor((middle - STEADY_S - WINDOW_S[0]) / period)
    start, stop = middle - STEADY_S, middle + STEADY_S
    if stop > time[-1]:
        raise BenchError(f"counter: record ends before {stop * 1e6:.3f} us")
    mean_current = spectrum.time_average(time, current, start, stop)
    mean_voltage = spectrum.time_average(time, voltage, start, stop)
    if mean_current <= 0 or mean_voltage <= 0:
        raise BenchError(f"counter: no steady driver current near {middle * 1e6:.3f} us")
    return mean_voltage / mean_current


def network_parameters(folder):
    high = read_prints(os.path.join(folder, "high.txt"))
    low = read_prints(os.path.join(folder, "low.txt"))
    try:
        g_high = [-high[f"i(vp{k})"] / (high["v(p1)"] - high["v(x)"]) for k in range(1, 6)]
        g_low = [-low[f"i(vp{k})"] / (low["v(p1)"] - low["v(x)"]) for k in range(1, 6)]
        vx = high["v(x)"]
    except KeyError as error:
        raise BenchError(f"rnet: no operating point for {error}") from None
    frequency, response = None, []
    for k in range(1, 6):
        frequency, (transfer,) = read_table(os.path.join(folder, f"transfer{k}.txt"), 1, True)
        response.append(transfer / transfer[0])
    _, (node,) = read_table(os.path.join(folder, "node.txt"), 1, True)
    node = -node
    if min(g_high) <= 0 or min(g_low) <= 0 or node[0].real <= 0:
        raise BenchError("rnet: a string conducts nothing")
    return {"conductance_high_s": g_high, "conductance_low_s": g_low, "vx_v": vx,
            "frequency_hz": list(frequency),
            "response_re": [list(r.real) for r in response], "response_im": [list(r.imag) for r in response],
            "node_re": list(node.real), "node_im": list(node.imag)}


def regulator_parameters(folder):
    level = read_prints(os.path.join(folder, "level.txt"))
    frequency, (impedance,) = read_table(os.path.join(folder, "impedance.txt"), 1, True)
    if "v(vreg)" not in level:
        raise BenchError("ldo: no regulated level")
    return {"vreg_dc_v": level["v(vreg)"], "frequency_hz": list(frequency),
            "zout_re": list(impedance.real), "zout_im": list(impedance.imag)}


def amplifier_parameters(folder, parts):
    frequency, (gain,) = read_table(os.path.join(folder, "gain.txt"), 1, True)
    levels = read_prints(os.path.join(folder, "levels.txt"))
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 10 or len(below) == 0 or below[0] == 0:
        raise BenchError("amp: no gain, or no unity-gain crossing")
    index = below[0]
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    gbw = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))

    values = read_raw(os.path.join(folder, "parts.raw"))
    omega = 2 * math.pi * values["frequency"].real
    lowpass = {}
    for name, (kind, _) in parts.items():
        tag = name.lower()
        key = f"i(v{tag}_b)"
        if key not in values:
            raise BenchError(f"amp: no current through the copy of {name}")
        admittance = values[key]
        if kind == "rppd":
            lowpass[name] = 1 / admittance.real
        else:
            lowpass[name] = admittance.imag / omega
        if not lowpass[name] > 0:
            raise BenchError(f"amp: {name} measures {lowpass[name]}")
    response_frequency, (response,) = read_table(os.path.join(folder, "response.txt"), 1, True)
    vref, vx = lowpass_levels(levels)
    return ({"gain_dc": float(magnitude[0]), "gbw_hz": gbw, "vref_v": vref, "vx_v": vx},
            lowpass, {"frequency_hz": list(response_frequency),
                      "re": list(response.real), "im": list(response.imag)})


def lowpass_levels(levels):
    """VREF and X from the amp run's operating point, which must hold both."""
    missing = [name for name in ("v(vref)", "v(x)") if name not in levels]
    if missing:
        raise BenchError(f"amp: no operating point for {', '.join(missing)}")
    return levels["v(vref)"], levels["v(x)"]


def distortion_parameters(folder):
    """Output-referred amplifier distortion c_k / c_1^k from ngspice's Fourier table.

    The table gives each harmonic as M sin(k w t + P), so its coefficient of
    exp(j k w t) is M/2 exp(j (P - 90 deg)).
    """
    rows = {}
    try:
        with open(os.path.join(folder, "fourier.txt")) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 6 and fields[0].isdigit():
                    rows[int(fields[0])] = (float(fields[2]), float(fields[3]))
    except OSError as error:
        raise BenchError(f"lowpass: cannot read its Fourier table: {error.strerror}") from None
    except ValueError:
        raise BenchError("lowpass: Fourier table is garbled") from None
    orders = list(model.HARMONICS)
    if any(order not in rows for order in orders) or rows[1][0] < 0.05:
        raise BenchError("lowpass: Fourier table lacks harmonics or a fundamental")
    coefficient = {order: rows[order][0] / 2 * np.exp(1j * math.radians(rows[order][1] - 90))
                   for order in orders}
    distortion = [coefficient[order] / coefficient[1] ** order for order in orders[1:]]
    return {"distortion_re": [d.real for d in distortion], "distortion_im": [d.imag for d in distortion]}


def network_drive(vreg, conductances):
    """Peak fundamental of the strings' Thevenin source: each port a square wave from 0 to VREG in its slot."""
    conductances = np.asarray(conductances, dtype=float)
    if len(conductances) != len(model.SLOTS) or vreg <= 0 or np.any(conductances <= 0):
        raise BenchError("rnet: no conductance for every string, or no VREG")
    phases = np.exp(2j * math.pi * np.array(model.SLOTS) / 12)
    return float(2 / math.pi * vreg * abs(np.sum(conductances * phases)) / np.sum(conductances))


def band_noise(frequency, density, low, high):
    """RMS of a one-sided noise density over low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise BenchError(f"noise: {low:g} to {high:g} Hz lies outside the {frequency[0]:g} to {frequency[-1]:g} Hz run")
    if np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise BenchError("noise: spectrum not increasing in frequency, or not positive")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(power)))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def noise_estimates(frequency, density, fundamental_peak):
    """Density at 1 MHz, band noise and the SNR each band gives."""
    frequency = np.asarray(frequency, dtype=float)
    at_1mhz = band_density(frequency, density, 1e6)
    figures = {"noise_density_1mhz_estimate_nv_rthz": at_1mhz * 1e9}
    for name, high in (("5mhz", 5e6), ("100mhz", 100e6)):
        rms = band_noise(frequency, density, 1e4, high)
        figures[f"noise_10khz_{name}_estimate_uvrms"] = rms * 1e6
        figures[f"snr_10khz_{name}_estimate_db"] = 20 * math.log10(fundamental_peak / math.sqrt(2) / rms)
    return figures


def band_density(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"noise: {at:g} Hz lies outside the run")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def noise_parameters(folder):
    frequency, (output,) = read_table(os.path.join(folder, "noise_out.txt"), 1)
    network_frequency, (network,) = read_table(os.path.join(folder, "noise_network.txt"), 1)
    if len(frequency) != len(network_frequency) or np.any(output <= 0) or np.any(network <= 0):
        raise BenchError("noise: spectra missing or empty")
    return {"frequency_hz": list(frequency), "output_v_per_rthz": list(output),
            "network_v_per_rthz": list(network)}


# model against the transfer measured with the real amplifier

def lowpass_error_db(parameters, measured, period):
    """Largest error of the model's network-and-lowpass shape over harmonics 1 to 13, in dB."""
    frequency = np.array(measured["frequency_hz"])
    response = np.array(measured["re"]) + 1j * np.array(measured["im"])
    network = parameters["network"]
    errors = []
    for k in model.HARMONICS:
        f = k / period
        strings = sum(np.array(network["conductance_high_s"]) * (
            model.interpolate(parameters, "network", "response_re", [f])[:, 0]
            + 1j * model.interpolate(parameters, "network", "response_im", [f])[:, 0]))
        node = model.interpolate(parameters, "network", "node_re", [f])[0] \
            + 1j * model.interpolate(parameters, "network", "node_im", [f])[0]
        _, out = model.lowpass_nodes(parameters, f, node, strings, 0.0)
        where = np.log(f)
        value = np.interp(where, np.log(frequency), response.real) \
            + 1j * np.interp(where, np.log(frequency), response.imag)
        errors.append(20 * math.log10(abs(out) / abs(value)))
    errors = np.array(errors)
    return float(np.max(np.abs(errors - errors[0]))), float(errors[0])


def parameter_figures(parameters):
    """A few of the block runs' parameters, for the record."""
    phase, duty, own = model.timing_errors(parameters)
    f0 = 1 / parameters["period_s"]
    response = model.interpolate(parameters, "network", "response_im", [f0])[:, 0]
    delay = -response / (2 * math.pi * f0)
    zout = model.interpolate(parameters, "regulator", "zout_re", [2 * f0])[0] \
        + 1j * model.interpolate(parameters, "regulator", "zout_im", [2 * f0])[0]
    amplifier = parameters["amplifier"]
    return {
        "model_common_duty_error_ps": duty * 1e12,
        "model_worst_phase_error_ps": float(np.max(np.abs(phase))) * 1e12,
        "model_worst_own_duty_error_ps": float(np.max(np.abs(own))) * 1e12,
        "model_string_delay_spread_ps": float(delay.max() - delay.min()) * 1e12,
        "model_zout_2f0_ohm": abs(zout),
        "model_amplifier_gain_db": 20 * math.log10(amplifier["gain_dc"]),
        "model_amplifier_gbw_mhz": amplifier["gbw_hz"] / 1e6,
    }


def main(argv=None):
    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    except KeyError as error:
        print(f"maris.model_bench: {error.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 1
    folder = environment["SIGNOFF_DIR"]
    usage_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, costs = bench(folder, environment)
    except (BenchError, model.ParameterError, spectrum.WaveformError) as error:
        print(f"maris.model_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, cost in costs.items():
        if cost:
            print(f"{name}: " + ", ".join(f"{key} {value:g}" for key, value in cost.items()))
    print(f"cpu_s = {usage.ru_utime - usage_start.ru_utime + usage.ru_stime - usage_start.ru_stime:.1f}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"maris.model_bench: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    print("noise figures are estimates from .noise at the mean operating point, 10 kHz to 100 MHz, "
          "because ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def bench(folder, environment):
    costs = {}
    period = 12 * clock_period()
    parts = lowpass_parts()
    with open(os.path.join(folder, "hc_source.spice"), "w") as handle:
        handle.write(hc_source())
    with open(os.path.join(folder, "parts.spice"), "w") as handle:
        handle.write(parts_deck(parts))

    # Block runs in order, each taking VREG, X and the network's drive from
    # the runs before it: VREG from the ldo, X from the lowpass around the
    # amplifier, the drive from VREG and the strings' conductances.
    levels = {}
    fill("ldo", folder, environment)
    costs["ldo"] = run(folder, "ldo")
    regulator = regulator_parameters(folder)
    levels["VREG"] = regulator["vreg_dc_v"]
    fill("amp", folder, environment, levels)
    costs["amp"] = run(folder, "amp")
    amplifier, lowpass, response = amplifier_parameters(folder, parts)
    levels["VX"] = amplifier.pop("vx_v")
    fill("rnet", folder, environment, levels)
    costs["rnet"] = run(folder, "rnet")
    network = network_parameters(folder)
    levels["DRIVE"] = network_drive(levels["VREG"], network["conductance_high_s"])
    for name in ("noise", "lowpass", "counter"):
        fill(name, folder, environment, levels)
        costs[name] = run(folder, name)
    counter = counter_parameters(folder, period)
    parameters = {
        "corner": environment["SIGNOFF_CORNER"],
        "period_s": period,
        "counter": counter["counter"],
        "drivers": counter["drivers"],
        "network": network,
        "regulator": {"vreg_v": counter["vreg_v"], **regulator},
        "lowpass": lowpass,
        "amplifier": {**amplifier, **distortion_parameters(folder)},
        "noise": noise_parameters(folder),
    }
    model.check_parameters(parameters)
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)

    # model
    result = model.evaluate(parameters)
    amplitudes = result["amplitudes"]
    noise = model.noise_figures(parameters, amplitudes[0], HC_PERIODS * period)
    shape_error, _ = lowpass_error_db(parameters, response, period)

    # transistors: the hc deck as it stands, measured as hc's post does
    hc_folder = os.path.join(folder, "hc")
    os.makedirs(hc_folder, exist_ok=True)
    with open(os.path.join(hc_folder, "hc.sp"), "w") as handle:
        handle.write(hc_deck(environment))
    costs["hc"] = run(hc_folder, "hc")
    time, value = spectrum.read_waveform(os.path.join(hc_folder, "out.txt"))
    transistors = measure.analyse(time, value, 1 / period, None, HC_PERIODS)
    hc_amplitudes = spectrum.harmonic_amplitudes(
        *spectrum.last_periods(time, value, 1 / period, HC_PERIODS), 1 / period)

    model_thd = model.thd_dbc(amplitudes)
    figures = {
        "thd_error_db": abs(model_thd - transistors["thd_dbc"]),
        "sfdr_db": model.sfdr_db(amplitudes),
        "model_thd_dbc": model_thd,
        "transistor_thd_dbc": transistors["thd_dbc"],
        "model_amplitude_mvpp": 2e3 * amplitudes[0],
        "transistor_amplitude_mvpp": transistors["amplitude_mvpp"],
        "transistor_sfdr_db": model.sfdr_db(hc_amplitudes),
    }
    for order, level, measured in zip(model.HARMONICS[1:], amplitudes[1:], hc_amplitudes[1:]):
        figures[f"model_hd{order}_dbc"] = spectrum.dbc(level, amplitudes[0])
        figures[f"transistor_hd{order}_dbc"] = spectrum.dbc(measured, hc_amplitudes[0])
    figures.update(parameter_figures(parameters))

    # noise, estimated from .noise at the mean operating point
    figures.update({
        "model_noise_estimate_uvrms": noise["noise_uvrms"],
        "model_network_noise_estimate_uvrms": noise["network_noise_uvrms"],
        "model_snr_estimate_db": noise["snr_db"],
        "model_noise_thd_estimate_dbc": noise["noise_thd_dbc"],
        "model_lowpass_shape_error_db": shape_error,
        "model_vreg_ripple_mvpp": 1e3 * np.ptp(model.waveform(result["ripple"])),
    })
    figures.update(noise_estimates(parameters["noise"]["frequency_hz"],
                                   parameters["noise"]["output_v_per_rthz"], amplitudes[0]))
    figures.update({"level_vreg_v": levels["VREG"], "level_vx_v": levels["VX"],
                    "level_drive_v": levels["DRIVE"]})
    return figures, costs


if __name__ == "__main__":
    sys.exit(main())
