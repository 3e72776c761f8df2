"""Line fitting on sampled transient waveforms.

We fit the fundamental, its harmonics and any other named lines by least
squares at a known or measured frequency, over a whole number of periods.
This avoids the leakage of a plain DFT when f0 falls between bins, which
matters for the supply-spur lines at 2.5 MHz -/+ f0.
"""

import numpy as np

HARMONICS = range(2, 14)


class WaveformError(ValueError):
    pass


def read_columns(path, count):
    """Time and `count` vectors from an ngspice wrdata file.

    wrdata writes a time column before every vector; all must agree.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read waveform {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2 * count:
            raise WaveformError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields[:2 * count]])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None

    if len(rows) < 100:
        raise WaveformError(f"{path}: {len(rows)} samples, too few to analyse")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise WaveformError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def read_waveform(path):
    """Time and value columns from an ngspice wrdata file of one vector."""
    time, (value,) = read_columns(path, 1)
    return time, value


def rising_crossings(time, value, level):
    """Times where value rises through level, linearly interpolated."""
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_crossings(time, value, level):
    """Times where value falls through level, linearly interpolated."""
    return rising_crossings(time, -value, -level)


def first_rise(time, value, level):
    """Time of the first rise through level."""
    crossings = rising_crossings(time, value, level)
    if len(crossings) == 0 or value.max() <= level:
        raise WaveformError(f"no rise through {level:.3g}")
    return crossings[0]


def time_average(time, value, start, stop):
    """Mean of a sampled waveform from start to stop, on a uniform grid."""
    grid = np.linspace(start, stop, 4097)
    return float(np.mean(np.interp(grid, time, value)))


def crossing_frequency(time, value):
    """Mean frequency from the first to the last rising crossing of the mean."""
    crossings = rising_crossings(time, value, 0.5 * (value.max() + value.min()))
    if len(crossings) < 3:
        raise WaveformError(f"only {len(crossings)} rising crossings, cannot measure frequency")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def last_periods(time, value, f0, periods):
    """The last whole periods of the record."""
    start = time[-1] - periods / f0
    if start < time[0]:
        raise WaveformError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    keep = time >= start
    return time[keep], value[keep]


def fit_lines(time, value, frequencies, points=8192, residual=False):
    """Peak amplitude of each frequency, fitted together with a DC term.

    The record is resampled on a uniform grid first, because simulator time
    steps crowd around edges and would weight those instants more.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    span = time[-1] - time[0]
    if len(frequencies) > 1:
        spacing = np.min(np.diff(np.sort(frequencies)))
        if spacing * span < 0.5:
            raise WaveformError("two fitted lines lie closer than the record can separate")
    grid = np.linspace(time[0], time[-1], points)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * np.outer(grid - grid[0], frequencies)
    basis = np.hstack([np.ones((points, 1)), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    count = len(frequencies)
    amplitudes = np.hypot(solution[1:1 + count], solution[1 + count:])
    if residual:
        return amplitudes, float(np.sum((sampled - basis @ solution) ** 2))
    return amplitudes


def line_set(f0, extra=()):
    """Fundamental, harmonics 2 to 13, then the extra lines as offsets from a tone."""
    return [f0 * k for k in (1, *HARMONICS)] + [line(f0) for line in extra]


def refine_frequency(time, value, f0, extra=(), span=5e-3):
    """The f0 near a first estimate that leaves the least fit residual.

    Over a few periods a crossing estimate is off by a few 1e-4 when other
    lines move the crossings, and the fundamental's phase drift then leaks
    into the harmonics. A golden-section search within f0 (1 -/+ span) fixes it.
    """
    def cost(frequency):
        return fit_lines(time, value, line_set(frequency, extra), residual=True)[1]

    ratio = (np.sqrt(5) - 1) / 2
    low, high = f0 * (1 - span), f0 * (1 + span)
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(30):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    return 0.5 * (low + high)


def harmonic_amplitudes(time, value, f0, extra=()):
    """Fundamental, harmonics 2 to 13 and any extra lines (functions of f0), peak volts."""
    return fit_lines(time, value, line_set(f0, extra))


def thd_dbc(amplitudes):
    """THD of harmonics 2 to 13 against the fundamental (first entry)."""
    fundamental = amplitudes[0]
    harmonics = amplitudes[1:1 + len(HARMONICS)]
    return 10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2)


def dbc(amplitude, fundamental):
    return 20 * np.log10(amplitude / fundamental)
