import pytest

from maris import model_sweep

RING_LOG = """Transient iterations = 134486
f_code0_mhz = 9.9300
f_code1_mhz = 10.1500
f_code2_mhz = 10.3700
f_code15_mhz = 13.0200
f_code16_mhz = 13.2400
f_code29_mhz = 16.1000
f_code30_mhz = 16.3200
f_code31_mhz = 16.5400
duty_pct = 50.1
"""


def ring_run(tmp_path, text=RING_LOG):
    (tmp_path / "run.log").write_text(text)
    return str(tmp_path)


def test_ring_frequencies_read_back(tmp_path):
    measured = model_sweep.ring_frequencies(ring_run(tmp_path))
    assert sorted(measured) == [0, 1, 2, 15, 16, 29, 30, 31]
    assert measured[16] == pytest.approx(13.24e6)
    assert measured[0] == pytest.approx(9.93e6)


def test_ring_frequencies_from_the_post_script(tmp_path):
    # the ring bench's figures come from its post script, beside the deck's log
    (tmp_path / "run.log").write_text("Transient iterations = 134486\n")
    (tmp_path / "post.log").write_text(RING_LOG.replace("Transient iterations = 134486\n", ""))
    measured = model_sweep.ring_frequencies(str(tmp_path))
    assert measured[29] == pytest.approx(16.1e6)


def test_codes_between_measured_ones_lie_on_a_line(tmp_path):
    frequencies = model_sweep.code_frequencies(model_sweep.ring_frequencies(ring_run(tmp_path)))
    assert len(frequencies) == 32
    assert frequencies[16] == pytest.approx(13.24e6)
    # from 10.37 MHz at code 2 to 13.02 at code 15
    assert frequencies[3] == pytest.approx(10.37e6 + (13.02e6 - 10.37e6) / 13)
    assert frequencies[22] == pytest.approx(13.24e6 + 6 * (16.10e6 - 13.24e6) / 13)


@pytest.mark.parametrize("text", [
    RING_LOG.replace("f_code29_mhz = 16.1000\n", ""),
    RING_LOG.replace("f_code29_mhz = 16.1000", "f_code29_mhz = nan"),
    RING_LOG.replace("f_code0_mhz = 9.9300", "f_code0_mhz = -9.9300"),
    RING_LOG.replace("f_code16_mhz = 13.2400", "f_code16_mhz = 0"),
    "",
])
def test_missing_or_garbled_ring_run_fails(tmp_path, text):
    with pytest.raises(model_sweep.SweepError):
        model_sweep.ring_frequencies(ring_run(tmp_path, text))


def test_missing_ring_log_fails(tmp_path):
    with pytest.raises(model_sweep.SweepError):
        model_sweep.ring_frequencies(str(tmp_path))


def test_codes_must_span_the_trim_range():
    with pytest.raises(model_sweep.SweepError):
        model_sweep.code_frequencies({2: 10.37e6, 16: 13.24e6, 31: 16.54e6})
