import copy
import json
import math

import numpy as np
import pytest

from maris import model, model_bench, model_sweep

PERIOD = 1e-6
UNIT = 4000.0
ANGLES = np.radians(30 * np.array(model.SLOTS))


def ideal_parameters(weights=model.IDEAL_WEIGHTS):
    """Exact weights and phases, an ideal rail and a nearly ideal amplifier."""
    conductance = [w / (13 * UNIT) for w in weights]
    return {
        "period_s": PERIOD,
        "counter": {"phase_error_s": [0.0] * 5, "duty_error_s": [0.0] * 5},
        "drivers": {"delay_rise_s": [0.0] * 5, "delay_fall_s": [0.0] * 5,
                    "ron_high_ohm": [0.0] * 5, "ron_low_ohm": [0.0] * 5},
        "network": {"conductance_high_s": conductance, "conductance_low_s": conductance, "vx_v": 0.47,
                    "frequency_hz": [1e3, 1e9], "response_re": [[1.0, 1.0]] * 5,
                    "response_im": [[0.0, 0.0]] * 5,
                    "node_re": [sum(conductance)] * 2, "node_im": [0.0, 0.0]},
        "regulator": {"vreg_v": 0.88, "frequency_hz": [1e3, 1e9], "zout_re": [0.0, 0.0],
                      "zout_im": [0.0, 0.0]},
        "lowpass": {"XC1": 9.5e-12, "XR2": 40e3, "XC2": 8.65e-12, "XR3": 23.8e3, "XR4": 30e3,
                    "XC3": 1.27e-12, "XCIN": 1.0e-12, "XCW1": 20e-15, "XCW2": 20e-15, "XCW3": 10e-15},
        "amplifier": {"gain_dc": 1e7, "gbw_hz": 1e13, "vref_v": 0.55,
                      "distortion_re": [0.0] * 12, "distortion_im": [0.0] * 12},
        "noise": {"frequency_hz": [1e4, 1e8], "output_v_per_rthz": [50e-9, 50e-9],
                  "network_v_per_rthz": [15e-9, 15e-9]},
    }


def relative(amplitudes):
    return np.asarray(amplitudes[1:]) / amplitudes[0]


def array_factor(order, weights=model.IDEAL_WEIGHTS):
    return abs(sum(w * np.exp(-1j * order * angle) for w, angle in zip(weights, ANGLES)))


# cancellation

def test_ideal_weights_and_phases_cancel_harmonics_3_to_9():
    parameters = ideal_parameters()
    thevenin = model.network_thevenin(parameters)
    assert np.all(relative(thevenin)[[1, 3, 5, 7]] < 1e-12)
    output = model.evaluate(parameters)["amplitudes"]
    assert np.all(relative(output)[[1, 3, 5, 7]] < 1e-12)


def test_ideal_staircase_keeps_harmonics_11_and_13_at_one_over_k():
    thevenin = model.network_thevenin(ideal_parameters())
    assert relative(thevenin)[9] == pytest.approx(1 / 11, rel=1e-9)
    assert relative(thevenin)[11] == pytest.approx(1 / 13, rel=1e-9)


def test_fundamental_of_the_network_is_0_512_vreg():
    # 2/pi of a square wave times an array factor of 3 over a total weight of 3.73
    thevenin = model.network_thevenin(ideal_parameters())
    expected = 2 / math.pi * 3 / sum(model.IDEAL_WEIGHTS) * 0.88
    assert thevenin[0] == pytest.approx(expected, rel=1e-9)
    assert thevenin[0] / 0.88 == pytest.approx(0.512, abs=1e-3)


def test_even_harmonics_vanish_at_half_duty():
    output = model.evaluate(ideal_parameters())["amplitudes"]
    assert np.all(relative(output)[[0, 2, 4, 6, 8, 10]] < 1e-12)


# timing

def test_common_duty_error_gives_the_expected_hd2():
    error = 500e-12
    parameters = ideal_parameters()
    parameters["counter"]["duty_error_s"] = [error] * 5
    duty = 0.5 - error / PERIOD
    expected = (abs(math.sin(2 * math.pi * duty)) / 2 * array_factor(2)) \
        / (abs(math.sin(math.pi * duty)) * array_factor(1))
    hd2 = relative(model.network_thevenin(parameters))[0]
    assert hd2 == pytest.approx(expected, rel=1e-6)
    assert hd2 == pytest.approx(0.455 * math.pi * error / PERIOD, rel=0.01)


def test_hd2_follows_the_duty_error_linearly_through_the_lowpass():
    levels = []
    for error in (250e-12, 500e-12, -500e-12):
        parameters = ideal_parameters()
        parameters["counter"]["duty_error_s"] = [error] * 5
        levels.append(relative(model.evaluate(parameters)["amplitudes"])[0])
    assert levels[1] == pytest.approx(2 * levels[0], rel=1e-3)
    assert levels[2] == pytest.approx(levels[1], rel=1e-3)


def test_driver_delays_move_the_edges_of_the_inverted_phase():
    parameters = ideal_parameters()
    parameters["counter"]["duty_error_s"] = [40e-12] * 5
    parameters["drivers"]["delay_rise_s"] = [300e-12] * 5
    parameters["drivers"]["delay_fall_s"] = [200e-12] * 5
    rise, fall, period = model.phase_edges(parameters)
    # Q3 high from -T/4 - 20 ps to T/4 + 20 ps; P3 rises after Q3 falls
    assert rise[2] == pytest.approx(PERIOD / 4 + 20e-12 + 300e-12, abs=1e-18)
    assert fall[2] == pytest.approx(PERIOD * 3 / 4 - 20e-12 + 200e-12, abs=1e-18)
    phase, duty, own = model.timing_errors(parameters)
    assert duty == pytest.approx(-40e-12 - 100e-12, abs=1e-18)
    assert np.allclose(own, 0, atol=1e-20) and np.allclose(phase, 0, atol=1e-20)


def test_a_lagging_pair_raises_hd3_but_a_symmetric_spread_does_not():
    # at harmonic 3 the 60 degree pair cancels the reference as 1 - exp(-j 3 w dt)
    lag = 200e-12
    parameters = ideal_parameters()
    parameters["counter"]["phase_error_s"] = [lag, 0, 0, 0, lag]
    hd3 = relative(model.network_thevenin(parameters))[1]
    expected = 2 * math.sin(1.5 * 2 * math.pi * lag / PERIOD) / 3 / array_factor(1)
    assert hd3 == pytest.approx(expected, rel=1e-6)
    parameters["counter"]["phase_error_s"] = [-lag, 0, 0, 0, lag]
    assert relative(model.network_thevenin(parameters))[1] < 1e-2 * expected


# weights

def test_swapping_two_weights_raises_hd3():
    weights = list(model.IDEAL_WEIGHTS)
    weights[0], weights[1] = weights[1], weights[0]
    parameters = ideal_parameters(weights)
    thevenin = relative(model.network_thevenin(parameters))
    expected = array_factor(3, weights) / 3 / array_factor(1, weights)
    assert thevenin[1] == pytest.approx(expected, rel=1e-9)
    assert 20 * math.log10(thevenin[1]) > -30
    assert model.thd_dbc(model.evaluate(parameters)["amplitudes"]) > -40


def test_mismatch_draw_replaces_the_conductances():
    parameters = ideal_parameters()
    draw = np.array(parameters["network"]["conductance_high_s"]) * [1, 1, 1.01, 1, 1]
    shifted = relative(model.evaluate(parameters, conductance_high=draw)["amplitudes"])
    assert shifted[1] > 1e-4


# regulator and amplifier

def test_regulator_impedance_makes_hd2_in_proportion():
    levels = []
    for ohms in (0.0, 500.0, 1000.0):
        parameters = ideal_parameters()
        parameters["regulator"]["zout_re"] = [ohms, ohms]
        levels.append(relative(model.evaluate(parameters)["amplitudes"])[0])
    assert levels[0] < 1e-12
    assert levels[2] == pytest.approx(2 * levels[1], rel=0.01)
    # the hand estimate for 1 kOhm
    assert 20 * math.log10(levels[2]) == pytest.approx(-48, abs=1.5)


def test_amplifier_distortion_adds_its_own_hd2():
    parameters = ideal_parameters()
    fundamental = model.evaluate(parameters)["amplitudes"][0] / 2
    parameters["amplifier"]["distortion_re"][0] = 1e-3 / fundamental
    hd2 = relative(model.evaluate(parameters)["amplitudes"])[0]
    assert hd2 == pytest.approx(1e-3, rel=1e-6)


def test_sfdr_takes_the_largest_harmonic_wherever_it_is():
    first = [1.0, 1e-3, 1e-4] + [0.0] * 10
    second = [1.0, 1e-4, 1e-5, 1e-5, 1e-3] + [0.0] * 8
    assert model.sfdr_db(first) == pytest.approx(60, abs=1e-9)
    assert model.sfdr_db(second) == pytest.approx(60, abs=1e-9)


def test_noise_share_of_an_eight_period_fit():
    parameters = ideal_parameters()
    figures = model.noise_figures(parameters, 0.2, 8e-6)
    # flat 50 nV/rtHz: 12 bins of 2 S / T each
    expected = 10 * math.log10(12 * 2 * (50e-9) ** 2 / 8e-6 / 0.2 ** 2)
    assert figures["noise_thd_dbc"] == pytest.approx(expected, abs=1e-6)
    assert figures["noise_uvrms"] == pytest.approx(50e-9 * math.sqrt(1e8 - 1e4) * 1e6, rel=1e-9)


# parameter files

def write(path, parameters):
    path.write_text(json.dumps(parameters))
    return str(path)


def test_parameters_read_back(tmp_path):
    parameters = model.load_parameters(write(tmp_path / "good.json", ideal_parameters()))
    assert parameters["period_s"] == PERIOD


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.load_parameters(str(tmp_path / "absent.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"period_s": 1e-6, "counter": {"phase_')
    with pytest.raises(model.ParameterError, match="not a parameter file"):
        model.load_parameters(str(path))


@pytest.mark.parametrize("damage, message", [
    (lambda p: p["drivers"].pop("ron_low_ohm"), "missing"),
    (lambda p: p.pop("regulator"), "missing"),
    (lambda p: p["counter"].__setitem__("duty_error_s", [0.0] * 4), "shape"),
    (lambda p: p["network"].__setitem__("node_im", [0.0, 0.0, 0.0]), "points"),
    (lambda p: p["amplifier"].__setitem__("gbw_hz", float("nan")), "nan"),
    (lambda p: p["lowpass"].__setitem__("XR2", "forty"), "numeric"),
    (lambda p: p["network"].__setitem__("conductance_high_s", [1e-5, 0, 1e-5, 1e-5, 1e-5]), "positive"),
    (lambda p: p["regulator"].__setitem__("frequency_hz", [1e9, 1e3]), "rise"),
])
def test_damaged_parameters_fail(tmp_path, damage, message):
    parameters = copy.deepcopy(ideal_parameters())
    damage(parameters)
    with pytest.raises(model.ParameterError, match=message):
        model.load_parameters(write(tmp_path / "damaged.json", parameters))


def test_frequency_beyond_a_table_fails():
    parameters = ideal_parameters()
    parameters["regulator"]["frequency_hz"] = [1e3, 1e7]
    with pytest.raises(model.ParameterError, match="tabulated"):
        model.evaluate(parameters)


# block-run readers

def fourier_table(path, rows):
    lines = ["Fourier analysis for v(out):", "Harmonic Frequency Magnitude Phase Norm. Mag Norm. Phase"]
    for order in range(14):
        magnitude, phase = rows.get(order, (1e-9, 0.0))
        lines.append(f" {order} {order * 1e6:g} {magnitude:g} {phase:g} 0 0")
    (path / "fourier.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("shift", [0.0, 30.0])
def test_distortion_of_a_square_law_is_one(tmp_path, shift):
    # sin(x) squared holds 0.5 sin(2x - 90 deg); a time shift moves both phases
    fourier_table(tmp_path, {1: (1.0, shift), 2: (0.5, -90.0 + 2 * shift)})
    distortion = model_bench.distortion_parameters(str(tmp_path))
    assert distortion["distortion_re"][0] == pytest.approx(1.0, abs=1e-6)
    assert distortion["distortion_im"][0] == pytest.approx(0.0, abs=1e-6)


def test_missing_or_garbled_fourier_table_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.distortion_parameters(str(tmp_path))
    (tmp_path / "fourier.txt").write_text(" 1 1e6 0.2 10 1 0\n 2 2e6 x 3 0 0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.distortion_parameters(str(tmp_path))


def test_spice_numbers():
    assert model_bench.spice_number("83.3333n") == pytest.approx(83.3333e-9)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    assert model_bench.spice_number("2.5uF") == pytest.approx(2.5e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("fast")


def test_counter_period_comes_from_the_hc_clock():
    assert 12 * model_bench.clock_period() == pytest.approx(1e-6, rel=1e-5)


def edges_record(path, rise, fall, delay_rise, delay_fall, ron_high, ron_low, vdd=1.2, vreg=0.88):
    """Trapezoid Q and P waveforms of one known period, repeated, in wrdata's layout."""
    time = np.arange(2.9e-6, 4.1e-6, 25e-12)
    edge = 50e-12

    def square(t, up, down, high):
        phase = (t - up) % PERIOD
        width = (down - up) % PERIOD
        level = np.clip(phase / edge, 0, 1) * (phase < width) + np.clip(1 - (phase - width) / edge, 0, 1) * (phase >= width)
        return high * level

    q = [square(time, r, f, vdd) for r, f in zip(rise, fall)]
    p = [square(time, f + dr, r + df, vreg) for r, f, dr, df in zip(rise, fall, delay_rise, delay_fall)]
    string = 26 * UNIT
    current = []
    for k in range(5):
        high = p[k] / vreg
        current.append(high * (vreg - 0.47) / (string + ron_high[k]) - (1 - high) * 0.47 / (string + ron_low[k]))
        # P sits R_on I below VREG when high and R_on I above VSS when low
        p[k] = high * (vreg - ron_high[k] * current[k]) + (1 - high) * (-ron_low[k] * current[k])
    vectors = q + p + [np.full_like(time, vreg), np.full_like(time, vdd)] + current
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path / "edges.txt", np.column_stack(columns))


def test_counter_reader_gives_known_edges_delays_and_on_resistance(tmp_path):
    slots = np.array(model.SLOTS) * PERIOD / 12 + 3.25e-6
    phase = np.array([3e-12, -2e-12, 0, 1e-12, -2e-12])
    duty = np.array([20e-12, 25e-12, 30e-12, 25e-12, 20e-12])
    rise = slots + phase - (PERIOD / 2 + duty) / 2
    fall = slots + phase + (PERIOD / 2 + duty) / 2
    delay_rise = [190e-12, 200e-12, 210e-12, 200e-12, 190e-12]
    delay_fall = [170e-12, 180e-12, 200e-12, 180e-12, 160e-12]
    ron_high = [80.0, 50.0, 40.0, 50.0, 85.0]
    ron_low = [75.0, 45.0, 38.0, 45.0, 70.0]
    edges_record(tmp_path, rise, fall, delay_rise, delay_fall, ron_high, ron_low)
    found = model_bench.counter_parameters(str(tmp_path), PERIOD)
    assert np.allclose(found["counter"]["phase_error_s"], phase - phase.mean(), atol=0.3e-12)
    assert np.allclose(found["counter"]["duty_error_s"], duty, atol=0.3e-12)
    assert np.allclose(found["drivers"]["delay_rise_s"], delay_rise, atol=0.3e-12)
    assert np.allclose(found["drivers"]["delay_fall_s"], delay_fall, atol=0.3e-12)
    assert np.allclose(found["drivers"]["ron_high_ohm"], ron_high, rtol=1e-3)
    assert np.allclose(found["drivers"]["ron_low_ohm"], ron_low, rtol=1e-3)


def test_counter_reader_fails_on_a_dead_phase(tmp_path):
    slots = np.array(model.SLOTS) * PERIOD / 12 + 3.25e-6
    rise, fall = slots - PERIOD / 4, slots + PERIOD / 4
    edges_record(tmp_path, rise, fall, [2e-10] * 5, [2e-10] * 5, [50.0] * 5, [50.0] * 5)
    data = np.loadtxt(tmp_path / "edges.txt")
    data[:, 5] = 0.0
    np.savetxt(tmp_path / "edges.txt", data)
    with pytest.raises(model_bench.BenchError, match="edges of Q3"):
        model_bench.counter_parameters(str(tmp_path), PERIOD)


# long records

def test_unit_sigma_follows_the_r3_cmc_scaling():
    kit = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "rzspec": 35e-6}
    sigma, heads = model_sweep.unit_sigma(kit, 1.0, 15.3, 4000.0)
    assert heads == pytest.approx(70.0)
    sheet, width, length = 0.015 / math.sqrt(15.3), 0.01 / math.sqrt(15.3), 0.01 / 15.3
    assert sigma == pytest.approx(3930 / 4000 * math.sqrt(sheet ** 2 + width ** 2 + length ** 2), rel=1e-12)
    # four times the area halves the sheet term
    wide, _ = model_sweep.unit_sigma(kit, 2.0, 30.6, 4000.0)
    assert wide < sigma / 1.9


def test_weight_error_takes_the_worst_string_in_either_order():
    nominal = np.array([1 / 26, 1 / 15, 1 / 13, 1 / 15, 1 / 26])
    first = nominal * [1.003, 1, 1, 0.999, 1]
    second = nominal * [1.001, 1, 1, 0.997, 1]
    assert model_sweep.weight_error_pct(first) == pytest.approx(0.3, rel=1e-9)
    assert model_sweep.weight_error_pct(second) == pytest.approx(0.3, rel=1e-9)
    assert model_sweep.weight_error_pct(nominal * [1, 1, 1.002, 1, 1]) == pytest.approx(100 * (1 - 1 / 1.002))


def test_kit_mismatch_is_read_and_a_missing_file_fails(tmp_path):
    kit = model_sweep.kit_rppd_mismatch()
    assert kit["smm_rsh"] > 0 and kit["smm_w"] > 0 and kit["rzspec"] > 0
    with pytest.raises(model_sweep.SweepError):
        model_sweep.kit_rppd_mismatch(str(tmp_path / "absent.lib"))
    (tmp_path / "other.lib").write_text(".subckt rhigh 1 2 bn\n.ends rhigh\n")
    with pytest.raises(model_sweep.SweepError):
        model_sweep.kit_rppd_mismatch(str(tmp_path / "other.lib"))


def test_mismatch_sweep_repeats_with_its_seed():
    parameters = ideal_parameters()
    first, _ = model_sweep.mismatch_sweep(parameters, 3, 7, 0.005)
    second, _ = model_sweep.mismatch_sweep(parameters, 3, 7, 0.005)
    assert np.array_equal(first, second)
    assert np.all(first > model.thd_dbc(model.evaluate(parameters)["amplitudes"]))


def test_parameter_figures_read_a_known_delay_and_duty():
    parameters = ideal_parameters()
    parameters["network"]["response_re"] = [[1.0, 1.0]] * 5
    lag = 2 * math.pi * 1e6 * 1e-9
    parameters["network"]["frequency_hz"] = [1e3, 1e6, 1e9]
    parameters["network"]["response_re"] = [[1.0, 1.0, 1.0]] * 5
    parameters["network"]["response_im"] = [[0.0, -lag, -1000 * lag]] + [[0.0, 0.0, 0.0]] * 4
    parameters["network"]["node_re"] = [parameters["network"]["node_re"][0]] * 3
    parameters["network"]["node_im"] = [0.0] * 3
    parameters["counter"]["duty_error_s"] = [30e-12] * 5
    figures = model_bench.parameter_figures(parameters)
    assert figures["model_string_delay_spread_ps"] == pytest.approx(1000, rel=1e-9)
    assert figures["model_common_duty_error_ps"] == pytest.approx(-30, rel=1e-9)
