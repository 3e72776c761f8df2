"""Model of the harmonic-cancellation path: five weighted Johnson phases
through the resistor network, the regulated rail and the lowpass.

We work harmonic by harmonic. Each driver output is a pulse train between VSS
and VREG whose Fourier series is exact for any edge time, the network turns
the five pulse trains into a current into X, and the lowpass is solved as a
small nodal system at every harmonic. The regulator's output impedance acts
on the network's current, which follows the staircase, and the ripple it
leaves on VREG multiplies every phase that is high.
"""

import json
import math

import numpy as np

from . import spectrum

UNITS = (26, 15, 13, 15, 26)
SLOTS = (-2, -1, 0, 1, 2)
IDEAL_WEIGHTS = (0.5, math.sqrt(3) / 2, 1.0, math.sqrt(3) / 2, 0.5)
HARMONICS = np.arange(1, 14)

# Harmonics kept in the products of a phase with the ripple on VREG and with
# X. Z_out falls as 1/f above a few MHz, so the 48th carries nothing.
SIDEBANDS = 48
ITERATIONS = 4

BOLTZMANN = 1.380649e-23

SCHEMA = {
    "period_s": (),
    "counter": {"phase_error_s": 5, "duty_error_s": 5},
    "drivers": {"delay_rise_s": 5, "delay_fall_s": 5, "ron_high_ohm": 5, "ron_low_ohm": 5},
    "network": {"conductance_high_s": 5, "conductance_low_s": 5, "vx_v": (),
                "frequency_hz": "grid", "response_re": (5, "grid"), "response_im": (5, "grid"),
                "node_re": "grid", "node_im": "grid"},
    "regulator": {"vreg_v": (), "frequency_hz": "grid", "zout_re": "grid", "zout_im": "grid"},
    "lowpass": {"XC1": (), "XR2": (), "XC2": (), "XR3": (), "XR4": (), "XC3": (), "XCIN": (),
                "XCW1": (), "XCW2": (), "XCW3": ()},
    "amplifier": {"gain_dc": (), "gbw_hz": (), "vref_v": (),
                  "distortion_re": len(HARMONICS) - 1, "distortion_im": len(HARMONICS) - 1},
    "noise": {"frequency_hz": "grid", "output_v_per_rthz": "grid", "network_v_per_rthz": "grid"},
}


class ParameterError(ValueError):
    pass


# parameters

def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read model parameters {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a parameter file: {error}") from None
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    """Every parameter is present, finite and of the right length."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters are not a table")
    for group, fields in SCHEMA.items():
        if fields == ():
            _check_value(parameters, group, (), None)
            continue
        if not isinstance(parameters.get(group), dict):
            raise ParameterError(f"parameter group {group} is missing")
        grid = None
        for name, shape in fields.items():
            grid = _check_value(parameters[group], f"{group}.{name}", shape, grid)
    if parameters["period_s"] <= 0:
        raise ParameterError("period_s must be positive")
    for group in ("network", "regulator", "noise"):
        frequency = np.asarray(parameters[group]["frequency_hz"], dtype=float)
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ParameterError(f"{group}.frequency_hz must rise from above zero")
    for name in ("conductance_high_s", "conductance_low_s"):
        if min(parameters["network"][name]) <= 0:
            raise ParameterError(f"network.{name} must be positive")


def _check_value(table, label, shape, grid):
    key = label.split(".")[-1]
    if key not in table:
        raise ParameterError(f"parameter {label} is missing")
    try:
        value = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {label} is not numeric") from None
    if not np.all(np.isfinite(value)):
        raise ParameterError(f"parameter {label} holds nan or inf")
    if shape == ():
        expected = ()
    elif shape == "grid" or isinstance(shape, int):
        expected = (len(value),) if shape == "grid" else (shape,)
    else:
        expected = (shape[0], value.shape[-1] if value.ndim == 2 else -1)
    if value.shape != expected:
        raise ParameterError(f"parameter {label} has shape {value.shape}, expected {expected}")
    if shape == "grid" or (isinstance(shape, tuple) and shape[-1:] == ("grid",)):
        points = value.shape[-1]
        if points < 2:
            raise ParameterError(f"parameter {label} needs at least two points")
        if grid is not None and points != grid:
            raise ParameterError(f"parameter {label} has {points} points against {grid} in its group")
        return points
    return grid


def interpolate(parameters, group, name, frequency):
    """A tabulated curve at the given frequencies, linear in log frequency."""
    table = parameters[group]
    grid = np.log(np.asarray(table["frequency_hz"], dtype=float))
    where = np.log(np.maximum(np.asarray(frequency, dtype=float), math.exp(grid[0])))
    if np.any(where > grid[-1] + 1e-9):
        raise ParameterError(f"{group}.{name} is tabulated only up to {math.exp(grid[-1]):.3g} Hz")
    values = np.asarray(table[name], dtype=float)
    if values.ndim == 1:
        return np.interp(where, grid, values)
    return np.array([np.interp(where, grid, row) for row in values])


# phases

def phase_edges(parameters, period=None):
    """Rise and fall times of P1..P5 in seconds, and the period.

    Q_k is high for T/2 plus its duty error, centred on its 30 degree slot
    plus its phase error. P_k is the inverse of Q_k: it rises a driver delay
    after Q_k falls and falls a driver delay after Q_k rises.
    """
    period = parameters["period_s"] if period is None else period
    counter, drivers = parameters["counter"], parameters["drivers"]
    centre = np.array(SLOTS) * period / 12 + np.array(counter["phase_error_s"])
    high = period / 2 + np.array(counter["duty_error_s"])
    q_rise, q_fall = centre - high / 2, centre + high / 2
    p_rise = q_fall + np.array(drivers["delay_rise_s"])
    p_fall = q_rise + period + np.array(drivers["delay_fall_s"])
    return p_rise, p_fall, period


def timing_errors(parameters):
    """Phase error of each P against its slot, common duty error and each phase's own, in seconds."""
    p_rise, p_fall, period = phase_edges(parameters)
    centre = (p_rise + p_fall) / 2 - np.array(SLOTS) * period / 12
    width = p_fall - p_rise - period / 2
    return centre - centre.mean(), width.mean(), width - width.mean()


def pulse_coefficients(rise, fall, period, orders):
    """Complex Fourier coefficients of a unit pulse from rise to fall, for x(t) = sum c_n exp(j n w t)."""
    orders = np.asarray(orders)
    coefficients = np.empty(len(orders), dtype=complex)
    nonzero = orders != 0
    n = orders[nonzero]
    omega = 2 * np.pi * n / period
    coefficients[nonzero] = (np.exp(-1j * omega * rise) - np.exp(-1j * omega * fall)) / (2j * np.pi * n)
    coefficients[~nonzero] = (fall - rise) / period
    return coefficients


def multiply(first, second):
    """Coefficients of the product of two series held over orders -M..M, truncated to -M..M."""
    size = len(first)
    full = np.convolve(first, second)
    return full[size // 2:size // 2 + size]


# lowpass

def amplifier_gain(parameters, frequency):
    amplifier = parameters["amplifier"]
    gain, gbw = amplifier["gain_dc"], amplifier["gbw_hz"]
    return gain / (1 + 1j * frequency * gain / gbw)


def lowpass_nodes(parameters, frequency, node_admittance, current, vref):
    """V_X and V_OUT for a current into X, at one frequency.

    X sees the network's own admittance and C1, A joins R2, R3, R4 and C2, the
    amplifier holds INN through C3 and its input capacitor, and OUT follows
    A(f) (VREF - V_INN). The amplifier has no output resistance in this model,
    so the ADC load does not enter.
    """
    parts = parameters["lowpass"]
    s = 2j * np.pi * frequency
    c1 = parts["XC1"] + parts["XCW1"]
    c2 = parts["XC2"] + parts["XCW2"]
    cin = parts["XCIN"] + parts["XCW3"]
    g2, g3, g4 = 1 / parts["XR2"], 1 / parts["XR3"], 1 / parts["XR4"]
    c3 = parts["XC3"]
    gain = amplifier_gain(parameters, frequency)

    # unknowns X, A, INN, OUT
    matrix = np.array([
        [node_admittance + s * c1 + g2, -g2, 0, 0],
        [-g2, g2 + g3 + g4 + s * c2, -g4, -g3],
        [0, -g4, g4 + s * (c3 + cin), -s * c3],
        [0, 0, gain, 1],
    ], dtype=complex)
    source = np.array([current, 0, 0, gain * vref], dtype=complex)
    x, _, _, out = np.linalg.solve(matrix, source)
    return x, out


# whole path

def evaluate(parameters, period=None, conductance_high=None):
    """Output harmonics (peak volts, fundamental first) with V_X and the VREG current.

    conductance_high replaces the network's measured string conductances, for
    mismatch draws; the low state follows it by the measured ratio.
    """
    p_rise, p_fall, period = phase_edges(parameters, period)
    network, regulator, drivers = parameters["network"], parameters["regulator"], parameters["drivers"]

    measured_high = np.array(network["conductance_high_s"])
    measured_low = np.array(network["conductance_low_s"])
    strings_high = measured_high if conductance_high is None else np.asarray(conductance_high, dtype=float)
    strings_low = strings_high * measured_low / measured_high
    g_high = 1 / (1 / strings_high + np.array(drivers["ron_high_ohm"]))
    g_low = 1 / (1 / strings_low + np.array(drivers["ron_low_ohm"]))

    orders = np.arange(-SIDEBANDS, SIDEBANDS + 1)
    frequency = np.abs(orders) / period
    pulses = np.array([pulse_coefficients(r, f, period, orders) for r, f in zip(p_rise, p_fall)])

    # string responses (distributed RC) and X's admittance, conjugate for negative orders
    response = interpolate(parameters, "network", "response_re", frequency) \
        + 1j * interpolate(parameters, "network", "response_im", frequency)
    node = interpolate(parameters, "network", "node_re", frequency) \
        + 1j * interpolate(parameters, "network", "node_im", frequency)
    node = node * g_low.sum() / network["node_re"][0]
    zout = interpolate(parameters, "regulator", "zout_re", frequency) \
        + 1j * interpolate(parameters, "regulator", "zout_im", frequency)
    negative = orders < 0
    response[:, negative] = np.conj(response[:, negative])
    node[negative] = np.conj(node[negative])
    zout[negative] = np.conj(zout[negative])
    zout[orders == 0] = 0

    centre = SIDEBANDS
    vreg0 = regulator["vreg_v"]
    vref = parameters["amplifier"]["vref_v"]
    x = np.zeros(len(orders), dtype=complex)
    x[centre] = network["vx_v"]
    ripple = np.zeros(len(orders), dtype=complex)

    for _ in range(ITERATIONS):
        # VREG current: every high string carries g (VREG - V_X)
        rail_current = np.zeros(len(orders), dtype=complex)
        across = -x.copy()
        across[centre] += vreg0
        for k in range(5):
            rail_current += g_high[k] * multiply(pulses[k], across)
        ripple = -zout * rail_current

        # Norton current into X. A high string drives g_high VREG, and the
        # step in its conductance between states acts on the DC level of X.
        rail = ripple.copy()
        rail[centre] += vreg0
        norton = np.zeros(len(orders), dtype=complex)
        for k in range(5):
            drive = g_high[k] * multiply(pulses[k], rail) - (g_high[k] - g_low[k]) * x[centre].real * pulses[k]
            norton += response[k] * drive

        out = np.zeros(len(orders), dtype=complex)
        for index in range(centre, len(orders)):
            level = vref if index == centre else 0.0
            x[index], out[index] = lowpass_nodes(parameters, frequency[index], node[index],
                                                 norton[index], level)
        x[:centre] = np.conj(x[centre + 1:][::-1])
        out[:centre] = np.conj(out[centre + 1:][::-1])

    # Amplifier distortion, output-referred: harmonic k grows as the k-th
    # power of the fundamental, with the phase the block run gave it.
    amplifier = parameters["amplifier"]
    distortion = np.array(amplifier["distortion_re"]) + 1j * np.array(amplifier["distortion_im"])
    fundamental = out[centre + 1]
    for order, coefficient in zip(HARMONICS[1:], distortion):
        out[centre + order] += coefficient * fundamental ** order

    harmonics = 2 * np.abs(out[centre + HARMONICS])
    return {
        "amplitudes": harmonics,
        "out_dc_v": out[centre].real,
        "x_dc_v": x[centre].real,
        "vreg_current_a": rail_current[centre].real,
        "ripple": ripple,
    }


def waveform(coefficients, points=4096):
    """One period of a real signal from its coefficients over orders -M..M."""
    orders = np.arange(len(coefficients)) - len(coefficients) // 2
    phase = 2 * np.pi * np.outer(np.arange(points) / points, orders)
    return (np.exp(1j * phase) @ coefficients).real


def thd_dbc(amplitudes):
    return spectrum.thd_dbc(np.asarray(amplitudes))


def sfdr_db(amplitudes):
    """Fundamental over the largest of harmonics 2 to 13."""
    amplitudes = np.asarray(amplitudes)
    return -spectrum.dbc(np.max(amplitudes[1:1 + len(spectrum.HARMONICS)]), amplitudes[0])


def network_thevenin(parameters, period=None, conductance_high=None, orders=HARMONICS):
    """Harmonics (peak volts) of the network's open-circuit voltage at X, with an ideal rail.

    This is the cancellation alone, ahead of the regulator and the lowpass.
    """
    p_rise, p_fall, period = phase_edges(parameters, period)
    network = parameters["network"]
    strings = np.array(network["conductance_high_s"]) if conductance_high is None \
        else np.asarray(conductance_high, dtype=float)
    vreg0 = parameters["regulator"]["vreg_v"]
    total = np.zeros(len(orders), dtype=complex)
    for k in range(5):
        total += strings[k] * vreg0 * pulse_coefficients(p_rise[k], p_fall[k], period, orders)
    return 2 * np.abs(total) / strings.sum()


# noise

def noise_figures(parameters, fundamental_peak, record_s):
    """Noise at OUT from the .noise runs, and its expected share of a harmonic fit.

    ngspice has no periodic noise analysis, so these are estimates from .noise
    at the mean operating point, with the switches' noise folding left out.
    The network's share is its open-circuit noise at X, as a Norton current
    through the model's lowpass. A least-squares line over a record of length
    T picks up 2 S(f) / T of a one-sided noise density S as its mean square
    amplitude.
    """
    noise = parameters["noise"]
    frequency = np.array(noise["frequency_hz"])
    output = np.array(noise["output_v_per_rthz"]) ** 2
    node = interpolate(parameters, "network", "node_re", frequency) \
        + 1j * interpolate(parameters, "network", "node_im", frequency)
    through = np.array([abs(lowpass_nodes(parameters, f, y, y, 0.0)[1]) for f, y in zip(frequency, node)])
    network = (np.array(noise["network_v_per_rthz"]) * through) ** 2

    bins = np.exp(np.interp(np.log(HARMONICS[1:] / parameters["period_s"]),
                            np.log(frequency), np.log(output)))
    rms = math.sqrt(np.trapezoid(output, frequency))
    return {
        "noise_uvrms": rms * 1e6,
        "network_noise_uvrms": math.sqrt(np.trapezoid(network, frequency)) * 1e6,
        "snr_db": 20 * math.log10(fundamental_peak / math.sqrt(2) / rms),
        "noise_thd_dbc": 10 * math.log10(np.sum(2 * bins / record_s) / fundamental_peak ** 2),
    }
