import numpy as np
import pytest

from maris import measure, spectrum


def record(f0=1e6, harmonics=None, lines=None, periods=10, step=1e-9, jitter=0.0, seed=3):
    """Sine of 0.2 V peak at 0.6 V, with harmonics {k: dBc} and other lines {Hz: volts peak}."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, periods / f0, step)
    time = np.sort(time + jitter * step * rng.random(len(time)))
    value = 0.6 + 0.2 * np.sin(2 * np.pi * f0 * time)
    for k, level in (harmonics or {}).items():
        value += 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * k * f0 * time + 0.3 * k)
    for frequency, amplitude in (lines or {}).items():
        value += amplitude * np.cos(2 * np.pi * frequency * time + 1.1)
    return time, value


def expected_thd(harmonics):
    return 10 * np.log10(sum(10 ** (level / 10) for level in harmonics.values()))


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


# known answers

def test_harmonics_read_back_on_bin():
    harmonics = {2: -62.0, 3: -58.0, 11: -66.0, 13: -70.0}
    time, value = record(harmonics=harmonics)
    figures = measure.analyse(time, value, f0=1e6)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(harmonics), abs=0.1)
    assert figures["amplitude_mvpp"] == pytest.approx(400, rel=1e-3)


def test_harmonics_read_back_off_bin_with_uneven_steps():
    harmonics = {2: -55.0, 5: -60.0, 9: -64.0}
    time, value = record(f0=0.9731e6, harmonics=harmonics, jitter=0.8)
    figures = measure.analyse(time, value)
    assert figures["f0_hz"] == pytest.approx(0.9731e6, rel=1e-4)
    assert figures["freq_error_pct"] == pytest.approx(2.69, abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(harmonics), abs=0.1)


def test_supply_lines_read_back_at_off_bin_f0():
    f0 = 0.975e6
    lines = {2.5e6: 1.0e-3, 2.5e6 - f0: 0.4e-3, 2.5e6 + f0: 0.6e-3}
    time, value = record(f0=f0, harmonics={3: -60.0}, lines=lines)
    figures = measure.analyse(time, value, tone=2.5e6)
    low, tone, high = figures["spur_lines_mvpp"]
    assert low == pytest.approx(0.8, abs=0.01)
    assert tone == pytest.approx(2.0, abs=0.01)
    assert high == pytest.approx(1.2, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(1.0e-3 / 0.2), abs=0.1)


# errors the measurement must not hide

def test_factor_two_in_amplitude_is_seen():
    time, value = record()
    half = measure.analyse(time, 0.6 + (value - 0.6) / 2, f0=1e6)
    assert half["amplitude_mvpp"] == pytest.approx(200, rel=1e-3)


def test_thd_sign_is_negative_for_small_harmonics():
    time, value = record(harmonics={3: -40.0})
    assert measure.analyse(time, value, f0=1e6)["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_inverted_output_keeps_its_frequency_and_thd():
    harmonics = {2: -50.0}
    time, value = record(f0=1.02e6, harmonics=harmonics)
    inverted = measure.analyse(time, 1.2 - value)
    assert inverted["f0_hz"] == pytest.approx(1.02e6, rel=1e-4)
    assert inverted["thd_dbc"] == pytest.approx(-50.0, abs=0.1)


def test_rising_crossings_only():
    time = np.linspace(0, 1e-5, 20001)
    square = (np.sin(2 * np.pi * 1e6 * time) > 0.5).astype(float)
    crossings = spectrum.rising_crossings(time, square, 0.5)
    assert len(crossings) == 10
    assert np.all(np.mod(crossings * 1e6, 1) == pytest.approx(1 / 12, abs=1e-3))


def test_worst_spur_line_in_either_order():
    f0 = 1e6
    for big, small in ((2.5e6 - f0, 2.5e6 + f0), (2.5e6 + f0, 2.5e6 - f0)):
        time, value = record(lines={big: 2e-3, small: 0.5e-3})
        figures = measure.analyse(time, value, f0=f0, tone=2.5e6)
        assert figures["spur_dbc"] == pytest.approx(20 * np.log10(2e-3 / 0.2), abs=0.1)


def test_lines_too_close_to_separate_fail():
    time, value = record(f0=1.25e6)
    with pytest.raises(spectrum.WaveformError):
        measure.analyse(time, value, f0=1.25e6, tone=2.5e6)


# inputs that must fail

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6"]) == 1
    assert "cannot read waveform" in capsys.readouterr().err


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "out.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6"]) == 1
    assert "too few" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    time, value = record()
    write(tmp_path / "out.txt", time, value)
    text = (tmp_path / "out.txt").read_text().splitlines()
    text[500] = "1.0e-7 garbage"
    (tmp_path / "out.txt").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    time, value = record(periods=4)
    write(tmp_path / "out.txt", time, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6"]) == 1
    assert "shorter than 8 periods" in capsys.readouterr().err


def test_hc_takes_the_periods_it_is_given(tmp_path, monkeypatch, capsys):
    time, value = record(periods=5)
    write(tmp_path / "out.txt", time, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6", "--periods", "4"]) == 0
    assert measure.main(["hc", "--f0", "1e6", "--periods", "6"]) == 1


def test_printed_figures(tmp_path, monkeypatch, capsys):
    time, value = record(harmonics={2: -60.0})
    write(tmp_path / "out.txt", time, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["hc", "--f0", "1e6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-60.0, abs=0.1)
    assert float(printed["amplitude_mvpp"]) == pytest.approx(400.0, abs=0.5)


# chip: the window after DONE

def chip_record(f0=0.96e6, done_at=30.45e-6, end=36.6e-6, harmonics=None, lines=None,
                before_uw=900.0, after_uw=250.0, step=2e-9):
    """OUT from t = 0, DONE rising at done_at, supply power stepping down at DONE."""
    time = np.arange(0, end, step)
    value = 0.6 + 0.2 * np.sin(2 * np.pi * f0 * time)
    for k, level in (harmonics or {}).items():
        value += 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * k * f0 * time + 0.3 * k)
    for frequency, amplitude in (lines or {}).items():
        value += amplitude * np.cos(2 * np.pi * frequency * time + 1.1)
    # a burst before the window that a wrong window would pick up
    value = np.where(time < done_at + 1e-6, value + 0.05 * np.sin(2 * np.pi * 3 * f0 * time), value)
    done = np.where(time > done_at, 1.2, 0.0)
    power = np.where(time > done_at + 1e-6, after_uw, before_uw) * 1e-6
    # VREG ramps up over 3 us, then a tail after DONE
    rail = 0.88 * np.minimum(time / 3e-6, 1.0) + 2e-3 * np.exp(-(time - done_at) / 1e-6) * (time > done_at)
    return time, value, done, power, rail


JOHNSON = ["000000", "100000", "110000", "111000", "111100", "111110",
           "111111", "011111", "001111", "000111", "000011", "000001"]


def chip_extras(time, done_at=30.45e-6, release=5e-6, patterns=None, high=1.2):
    """RST_N, the supply and Q1..Q6, holding one pattern of Q1..Q6 around each counter sample."""
    reset = np.where(time > release, high, 0.0)
    supply = np.full_like(time, high) + 0.015 * np.sin(2 * np.pi * 2.5e6 * time)
    patterns = patterns or [JOHNSON[k % 12] for k in range(24)]
    stages = np.zeros((6, len(time)))
    for k, pattern in enumerate(patterns):
        instant = done_at + 0.3e-6 + k * 0.237e-6
        near = np.abs(time - instant) < 0.1e-6
        for stage, bit in enumerate(pattern):
            stages[stage, near] = high if bit == "1" else 0.0
    return [reset, supply, *stages]


def write_chip(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_chip_window_at_the_lowest_frequency_allowed(tmp_path, monkeypatch, capsys):
    f0 = 0.96e6
    lines = {2.5e6 - f0: 0.5e-3, 2.5e6: 1.0e-3, 2.5e6 + f0: 0.3e-3}
    time, out, done, power, rail = chip_record(f0=f0, harmonics={2: -60.0}, lines=lines)
    write_chip(tmp_path / "out.txt", time, out, done, power, rail, *chip_extras(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["chip", "--settle", "1.5e-6", "--periods", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_mhz"]) == pytest.approx(0.96, abs=2e-5)
    assert float(printed["freq_error_pct"]) == pytest.approx(4.0, abs=0.005)
    assert float(printed["thd_dbc"]) == pytest.approx(-60.0, abs=0.1)
    assert float(printed["amplitude_mvpp"]) == pytest.approx(400.0, abs=0.5)
    assert float(printed["spur_dbc"]) == pytest.approx(20 * np.log10(1.0e-3 / 0.2), abs=0.2)
    assert float(printed["spur_tone_mvpp"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["power_uw"]) == pytest.approx(250.0, abs=0.5)
    # only the supply lines, which are not periodic in f0, move the period means
    assert abs(float(printed["out_drift_mv"])) < 0.2
    # the rail's tail 2 mV e^-(t/1 us) after DONE, averaged over the first and
    # the fourth period of the window (period 1.0417 us, from 1.5 us)
    period = 1 / 0.96
    first = 2 * (np.exp(-1.5) - np.exp(-1.5 - period)) / period
    fourth = 2 * (np.exp(-1.5 - 3 * period) - np.exp(-1.5 - 4 * period)) / period
    assert float(printed["vreg_drift_mv"]) == pytest.approx(fourth - first, abs=0.01)
    # the ramp enters the 1% band at 2.97 us, 2.03 us before RST_N
    assert float(printed["reset_margin_us"]) == pytest.approx(2.03, abs=0.005)
    assert printed["counter_illegal_states"] == "0"


def test_chip_window_starts_after_done_not_at_the_end():
    time, out, done, power, rail = chip_record(f0=1e6, done_at=20e-6)
    figures = measure.analyse_after_done(time, out, done, power, 1.5e-6, 4)
    assert figures["done_s"] == pytest.approx(20e-6, abs=3e-9)
    assert figures["power_uw"] == pytest.approx(250.0, abs=0.5)
    # the burst ends 1 us after DONE, so a window from DONE itself sees it
    early = measure.analyse_after_done(time, out, done, power, 0.0, 4)
    assert early["thd_dbc"] > -40
    assert figures["thd_dbc"] < -80


def test_chip_record_too_short_for_the_window_fails(tmp_path, monkeypatch, capsys):
    time, out, done, power, rail = chip_record(f0=0.96e6, end=35.0e-6)
    write_chip(tmp_path / "out.txt", time, out, done, power, rail, *chip_extras(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["chip", "--periods", "4"]) == 1
    assert "before 4 periods after DONE" in capsys.readouterr().err


def test_chip_without_done_fails(tmp_path, monkeypatch, capsys):
    time, out, done, power, rail = chip_record()
    write_chip(tmp_path / "out.txt", time, out, 0 * done, power, rail, *chip_extras(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["chip", "--periods", "4"]) == 1
    assert "no rise" in capsys.readouterr().err


def test_chip_with_a_missing_column_fails(tmp_path, monkeypatch, capsys):
    time, out, done, power, rail = chip_record()
    write_chip(tmp_path / "out.txt", time, out, done, power, rail, *chip_extras(time)[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["chip", "--periods", "4"]) == 1
    assert "expected 24 columns" in capsys.readouterr().err


# chip: reset margin against the settled rail

def ramp(time, settle=3e-6, level=0.88):
    return level * np.minimum(time / settle, 1.0)


def test_reset_margin_after_a_settled_rail():
    time = np.arange(0, 10e-6, 1e-9)
    reset = np.where(time > 5e-6, 1.2, 0.0)
    margin = measure.reset_margin(time, ramp(time), reset, 0.88)
    assert margin == pytest.approx(5e-6 - 2.97e-6, abs=2e-9)


def test_reset_before_the_rail_settles_is_negative():
    time = np.arange(0, 10e-6, 1e-9)
    reset = np.where(time > 2.5e-6, 1.2, 0.0)
    margin = measure.reset_margin(time, ramp(time), reset, 0.88)
    assert margin == pytest.approx(2.5e-6 - 2.97e-6, abs=2e-9)


def test_reset_margin_from_an_overshoot_above_the_band():
    # 5% over the reference decaying with 0.5 us from 2 us: back within 1% at 2.8047 us
    time = np.arange(0, 10e-6, 1e-9)
    rail = np.where(time < 2e-6, ramp(time, 2e-6), 0.88 * (1 + 0.05 * np.exp(-(time - 2e-6) / 0.5e-6)))
    reset = np.where(time > 5e-6, 1.2, 0.0)
    margin = measure.reset_margin(time, rail, reset, 0.88)
    assert margin == pytest.approx(5e-6 - 2e-6 - 0.5e-6 * np.log(5), abs=2e-9)


def test_rail_moving_after_reset_counts_up_to_the_first_window():
    # a 2% dip from 6.0 to 6.4 us lies before the first window (7 us); one at 7.5 us does not
    time = np.arange(0, 12e-6, 1e-9)
    reset = np.where(time > 5e-6, 1.2, 0.0)
    dip = np.where((time > 6.0e-6) & (time < 6.4e-6), 0.98, 1.0)
    margin = measure.reset_margin(time, ramp(time) * dip, reset, 0.88)
    assert margin == pytest.approx(5e-6 - 6.4e-6, abs=2e-9)
    late = np.where((time > 7.5e-6) & (time < 7.9e-6), 0.98, 1.0)
    margin = measure.reset_margin(time, ramp(time) * late, reset, 0.88)
    assert margin == pytest.approx(5e-6 - 2.97e-6, abs=2e-9)


def test_rail_outside_at_the_first_window_gives_its_full_wait():
    time = np.arange(0, 10e-6, 1e-9)
    reset = np.where(time > 5e-6, 1.2, 0.0)
    margin = measure.reset_margin(time, ramp(time, settle=9e-6), reset, 0.88)
    assert margin == pytest.approx(-2e-6, abs=2e-9)


@pytest.mark.parametrize("reference", [0.0, -0.88, float("nan")])
def test_reset_margin_needs_a_positive_reference(reference):
    time = np.arange(0, 10e-6, 1e-9)
    reset = np.where(time > 5e-6, 1.2, 0.0)
    with pytest.raises(spectrum.WaveformError):
        measure.reset_margin(time, ramp(time), reset, reference)


def test_reset_margin_without_a_release_fails():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(spectrum.WaveformError):
        measure.reset_margin(time, ramp(time), 0 * time, 0.88)


def test_reset_margin_record_ending_before_the_first_window_fails():
    time = np.arange(0, 6.5e-6, 1e-9)
    reset = np.where(time > 5e-6, 1.2, 0.0)
    with pytest.raises(spectrum.WaveformError):
        measure.reset_margin(time, ramp(time), reset, 0.88)


# chip: counter states after DONE

def counter_columns(patterns, done_at=30.45e-6):
    time = np.arange(29e-6, 37e-6, 2e-9)
    return time, chip_extras(time, done_at, patterns=patterns)[2:]


def test_legal_counter_states_count_none():
    time, stages = counter_columns(None)
    assert measure.counter_illegal_states(time, stages, 30.45e-6, 0.6) == 0


def test_illegal_counter_states_are_counted():
    patterns = [JOHNSON[k % 12] for k in range(24)]
    patterns[3] = "101000"
    patterns[10] = "010101"
    patterns[23] = "110100"
    time, stages = counter_columns(patterns)
    assert measure.counter_illegal_states(time, stages, 30.45e-6, 0.6) == 3


def test_counter_samples_follow_done():
    # with DONE 1 us later, every sample lands between the held patterns and reads 000000
    patterns = ["101010"] * 24
    time, stages = counter_columns(patterns)
    assert measure.counter_illegal_states(time, stages, 30.45e-6, 0.6) == 24
    assert measure.counter_illegal_states(time, stages, 30.45e-6 + 0.118e-6, 0.6) == 0


def test_counter_level_is_applied():
    patterns = ["101000"] * 24
    time, stages = counter_columns(patterns)
    assert measure.counter_illegal_states(time, stages, 30.45e-6, 0.6) == 24
    assert measure.counter_illegal_states(time, stages, 30.45e-6, 1.3) == 0


def test_counter_with_a_missing_stage_fails():
    time, stages = counter_columns(None)
    with pytest.raises(spectrum.WaveformError):
        measure.counter_illegal_states(time, stages[:5], 30.45e-6, 0.6)


def test_counter_record_ending_before_the_last_sample_fails():
    time, stages = counter_columns(None)
    with pytest.raises(spectrum.WaveformError):
        measure.counter_illegal_states(time, stages, 31.5e-6, 0.6)


def test_chip_with_an_early_reset_prints_a_negative_margin(tmp_path, monkeypatch, capsys):
    time, out, done, power, rail = chip_record()
    patterns = [JOHNSON[k % 12] for k in range(24)]
    patterns[5] = "100001"
    extras = chip_extras(time, release=2.5e-6, patterns=patterns)
    write_chip(tmp_path / "out.txt", time, out, done, power, rail, *extras)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["chip", "--settle", "1.5e-6", "--periods", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reset_margin_us"]) == pytest.approx(-0.47, abs=0.005)
    assert printed["counter_illegal_states"] == "1"
