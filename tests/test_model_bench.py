import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import numpy as np
import pytest

from maris import model_bench
from maris.model_bench import BenchError


def test_drive_of_the_designed_strings():
    # 26, 15, 13, 15 and 26 units: fundamental 0.5118 of VREG
    units = np.array([26, 15, 13, 15, 26])
    drive = model_bench.network_drive(0.88, 1 / (4e3 * units))
    assert drive == pytest.approx(0.450, abs=0.001)
    assert model_bench.network_drive(0.44, 1 / (4e3 * units)) == pytest.approx(drive / 2)


def test_drive_needs_every_string():
    with pytest.raises(BenchError):
        model_bench.network_drive(0.88, [1e-5, 1e-5, 1e-5, 1e-5])
    with pytest.raises(BenchError):
        model_bench.network_drive(0.88, [1e-5, 1e-5, 0, 1e-5, 1e-5])


def test_white_noise_integrates_over_its_band():
    frequency = np.logspace(4, 8, 41)
    density = np.full_like(frequency, 20e-9)
    rms = model_bench.band_noise(frequency, density, 1e4, 5e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(5e6 - 1e4), rel=1e-9)


def test_pink_noise_integrates_per_decade():
    frequency = np.logspace(4, 8, 41)
    density = 1e-6 / np.sqrt(frequency)
    rms = model_bench.band_noise(frequency, density, 1e4, 1e8)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_estimates_name_both_bands():
    frequency = np.logspace(4, 8, 41)
    density = np.where(frequency < 3e6, 40e-9, 4e-9)
    figures = model_bench.noise_estimates(frequency, density, 0.2)
    assert figures["noise_density_1mhz_estimate_nv_rthz"] == pytest.approx(40, rel=1e-6)
    low = figures["noise_10khz_5mhz_estimate_uvrms"]
    high = figures["noise_10khz_100mhz_estimate_uvrms"]
    assert low == pytest.approx(40e-3 * math.sqrt(3e6), rel=0.1)
    assert low < high
    assert figures["snr_10khz_5mhz_estimate_db"] == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / (low * 1e-6)))
    assert figures["snr_10khz_5mhz_estimate_db"] > figures["snr_10khz_100mhz_estimate_db"]


def test_band_outside_the_run_fails():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(BenchError):
        model_bench.band_noise(frequency, np.full_like(frequency, 1e-8), 1e4, 1e8)
    with pytest.raises(BenchError):
        model_bench.band_noise(frequency, np.zeros_like(frequency), 1e4, 1e6)


def test_unfilled_level_fails(tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    with pytest.raises(BenchError):
        model_bench.fill("rnet", str(tmp_path), environment, {"VREG": 0.88})
    path = model_bench.fill("rnet", str(tmp_path), environment, {"VREG": 0.88, "VX": 0.47})
    text = open(path).read()
    assert ".param vreg = 0.88" in text and ".param vx = 0.47" in text


def test_lowpass_levels_need_vref_and_x(tmp_path):
    (tmp_path / "levels.txt").write_text("v(x) = 4.7e-01\nv(out) = 5.5e-01\n")
    levels = model_bench.read_prints(str(tmp_path / "levels.txt"))
    with pytest.raises(BenchError):
        model_bench.lowpass_levels(levels)
    levels["v(vref)"] = 0.5499
    assert model_bench.lowpass_levels(levels) == (0.5499, 0.47)


def marker_instants(line):
    """Rise start, fall end and period of a VMARK pulse line."""
    arguments = line.split("(")[1].rstrip(")").split()
    delay, rise, fall, width, period = (model_bench.spice_number(a) for a in arguments[2:7])
    return delay, delay + rise + width + fall, period, min(rise, fall, width)


def test_marker_of_the_hc_clock():
    line = model_bench.clock_marker((2e-6, 130e-12, 90e-12, 41.5567e-9, 83.3333e-9))
    assert line == "VMARK mark 0 pulse(0 1 2.00013u 13.8822n 13.8822n 13.8823n 83.3333n)"


def test_marker_lands_on_the_ends_of_the_clock_edges():
    delay, rise, fall, width, period = 1e-6, 100e-12, 70e-12, 40e-9, 80e-9
    start, end, marker_period, shortest = marker_instants(model_bench.clock_marker((delay, rise, fall, width, period)))
    assert start == pytest.approx(delay + rise, abs=1e-16)
    assert end == pytest.approx(delay + rise + width + fall, abs=1e-16)
    assert marker_period == pytest.approx(period, abs=1e-16)
    assert shortest > 10e-9


def test_marker_needs_a_clock_high_for_longer_than_its_edges():
    with pytest.raises(BenchError):
        model_bench.clock_marker((1e-6, 1e-9, 1e-9, 0.5e-9, 4e-9))


def test_counter_deck_takes_no_marker_from_hc():
    lines = model_bench.hc_source().splitlines()
    markers = [line for line in lines if line.split()[0].lower() == "vmark"]
    assert markers == [model_bench.clock_marker(model_bench.clock_pulse())]
