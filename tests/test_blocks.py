import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import numpy as np
import pytest

from maris import blocks
from maris.spectrum import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(frequencies, duty=0.5, high=1.2, step=1e-10, stop=12.8e-6):
    """CLK12 as a trapezoid wave whose frequency changes at each code change of the ring bench."""
    time = np.arange(0, stop, step)
    changes = [blocks.RING_SETTLE_S + (k + 1) * blocks.RING_HOLD_S for k in range(len(frequencies))]
    phase = np.zeros_like(time)
    for index, frequency in enumerate(frequencies):
        begin = 0 if index == 0 else changes[index - 1]
        end = changes[index]
        inside = (time >= begin) & (time < end)
        phase[inside] = (time[inside] - begin) * frequency + (0 if index == 0 else 0.25)
    fraction = phase % 1
    value = np.where(fraction < duty, high, 0.0)
    return time, value


# ring

def test_ring_reads_back_every_code_and_the_step():
    frequencies = [10.0e6, 10.2e6, 10.4e6, 12.9e6, 13.2e6, 15.6e6, 15.9e6, 16.3e6]
    time, clock = square(frequencies, duty=0.46)
    current = np.full_like(time, 42e-6)
    figures = blocks.ring_figures(time, clock, current)
    for code, frequency in zip(blocks.RING_CODES, frequencies):
        assert figures[f"f_code{code}_mhz"] == pytest.approx(frequency / 1e6, rel=2e-3)
    # largest step 30 to 31: 0.4 over 15.9
    assert figures["lsb_max_pct"] == pytest.approx(100 * 0.4 / 15.9, rel=0.05)
    assert figures["duty_pct"] == pytest.approx(46, abs=0.1)
    assert figures["ireg_ua"] == pytest.approx(42, rel=1e-6)


def test_largest_step_in_both_orders_and_against_the_lower_code():
    codes = (0, 1, 2, 15, 16)
    assert blocks.largest_step(codes, [10, 10.5, 10.6, 13, 13.1]) == pytest.approx(0.05)
    assert blocks.largest_step(codes, [10.5, 10, 10.1, 13, 13.1]) == pytest.approx(0.5 / 10.5)
    # 2 to 15 is no step
    assert blocks.largest_step(codes, [10, 10.1, 10.2, 20, 20.1]) == pytest.approx(0.01)


def test_slow_code_counts_fewer_cycles_inside_its_window():
    rises = np.arange(0, 2e-6, 1 / 7e6) + 1e-9
    # six cycles take 0.86 us, so five fit in 0.8 us
    assert blocks.window_frequency(rises, 0, 0.8e-6) == pytest.approx(7e6, rel=1e-6)


def test_stopped_code_gives_no_frequency_and_no_step():
    frequencies = [10.0e6, 10.2e6, 3.0e6, 12.9e6, 13.2e6, 15.6e6, 15.9e6, 16.3e6]
    time, clock = square(frequencies)
    figures = blocks.ring_figures(time, clock, np.full_like(time, 1e-5))
    assert "f_code2_mhz" not in figures
    assert "lsb_max_pct" not in figures
    assert figures["f_code0_mhz"] == pytest.approx(10, rel=2e-3)


def test_duty_of_a_low_heavy_clock():
    rises = np.arange(8) * 100e-9 + 50e-9
    falls = rises[:7] + 30e-9
    duty, first, last = blocks.duty_cycle(rises, falls, 0)
    assert duty == pytest.approx(0.3)
    assert (first, last) == pytest.approx((50e-9, 650e-9))


def test_flat_clock_fails():
    time = np.linspace(0, 12.8e-6, 1000)
    with pytest.raises(WaveformError):
        blocks.ring_figures(time, np.zeros_like(time), np.zeros_like(time))


def test_garbled_record_fails(tmp_path):
    (tmp_path / "clk12.txt").write_text("0 0.1 0 1e-5\n1e-9 nonsense\n")
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert blocks.main(["ring"]) == 1
    finally:
        del os.environ["SIGNOFF_DIR"]


def test_missing_record_fails(tmp_path):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert blocks.main(["drivers"]) == 1
    finally:
        del os.environ["SIGNOFF_DIR"]


# drivers

def test_delay_mismatch_sign():
    # rise delay 60 ps, fall delay 40 ps
    assert blocks.delay_mismatch(q_rise=1.0e-6, q_fall=1.5e-6, p_rise=1.5e-6 + 60e-12,
                                 p_fall=1.0e-6 + 40e-12) == pytest.approx(20e-12)


def test_worst_magnitude_in_both_orders():
    assert blocks.worst_magnitude([10e-12, -35e-12, 20e-12]) == (-35e-12, 1)
    assert blocks.worst_magnitude([20e-12, -35e-12, 10e-12][::-1]) == (-35e-12, 1)
    assert blocks.worst_magnitude([5.0, 7.0]) == (7.0, 1)
    assert blocks.worst_magnitude([7.0, 5.0]) == (7.0, 0)


def channel_record(rise_delays, fall_delays):
    """Q as ideal steps 30 degrees apart and P inverted after its own delays, VREG 0.88 V, X 0.44 V."""
    time = np.arange(0, 2.5e-6, 2e-12)
    vdd = np.full_like(time, 1.2)
    vreg = np.full_like(time, 0.88)
    x = np.full_like(time, 0.44)
    q, p, current = [], [], []
    for k in range(5):
        delay = 0.5e-6 + k * blocks.DRIVERS_SHIFT_S
        q_high = ((time - delay) % 1e-6) < 0.5e-6
        q_high &= time >= delay
        rise_start = delay + 0.5e-6
        p_high = ((time - (rise_start + rise_delays[k])) % 1e-6) < (0.5e-6 - rise_delays[k] + fall_delays[k])
        p_high |= time < delay + fall_delays[k]
        q.append(np.where(q_high, 1.2, 0.0))
        level = np.where(p_high, 0.88 - 0.004, 0.002)
        p.append(level)
        current.append((level - 0.44) / 100e3)
    return time, vdd, vreg, x, q, p, current


def test_drivers_read_back_the_worst_channel():
    rise = [50e-12, 50e-12, 90e-12, 50e-12, 50e-12]
    fall = [40e-12, 60e-12, 40e-12, 45e-12, 50e-12]
    figures = blocks.drivers_figures(*channel_record(rise, fall))
    for k in range(5):
        assert figures[f"delay_mismatch_ps_p{k + 1}"] == pytest.approx((rise[k] - fall[k]) * 1e12, abs=4)
    assert figures["delay_mismatch_ps"] == pytest.approx(50, abs=4)
    # 4 mV high drop and 2 mV low level against a 100 kOhm string
    assert figures["ron_high_ohm_p1"] == pytest.approx(0.004 / (0.876 - 0.44) * 100e3, rel=1e-3)
    assert figures["ron_low_ohm_p1"] == pytest.approx(0.002 / (0.438 / 100e3), rel=1e-3)
    assert figures["ron_pct"] == pytest.approx(100 * 0.004 / 0.436, rel=1e-3)


def test_drivers_worst_pick_in_the_other_order():
    rise = [50e-12, 50e-12, 50e-12, 50e-12, 50e-12]
    fall = [50e-12, 50e-12, 50e-12, 130e-12, 20e-12]
    figures = blocks.drivers_figures(*channel_record(rise, fall))
    assert figures["delay_mismatch_ps"] == pytest.approx(80, abs=4)


def test_drivers_without_a_low_state_fail():
    time, vdd, vreg, x, q, p, current = channel_record([50e-12] * 5, [50e-12] * 5)
    p[2] = np.full_like(time, 0.876)
    with pytest.raises(WaveformError):
        blocks.drivers_figures(time, vdd, vreg, x, q, p, current)


# startup

def test_settle_after_the_ramp():
    time = np.linspace(0, 14e-6, 14001)
    settle = 10.3e-6
    regulated = 0.88 * np.clip(time / 10e-6, 0, 1) + np.where(time < settle, 0.05, 0.0)
    quantities = {"amp_bias": np.full_like(time, 0.6e-6), "ldo_bias": np.full_like(time, 0.6e-6),
                  "ring_current": np.full_like(time, 2e-6), "regulated": regulated}
    assert blocks.startup_settle(time, quantities, 10e-6, 1e-6) == pytest.approx(0.3e-6, abs=2e-9)
    quantities["ldo_bias"] = np.where(time < 10.5e-6, 0.3e-6, 0.6e-6)
    assert blocks.startup_settle(time, quantities, 10e-6, 1e-6) == pytest.approx(0.5e-6, abs=2e-9)


def test_settle_before_the_ramp_end_is_zero():
    time = np.linspace(0, 4e-6, 4001)
    flat = {"amp_bias": np.full_like(time, 0.6e-6), "ldo_bias": np.full_like(time, 0.6e-6),
            "ring_current": np.full_like(time, 2e-6), "regulated": np.full_like(time, 0.88)}
    assert blocks.startup_settle(time, flat, 2e-6, 1e-6) == 0


def test_bias_that_never_runs_fails():
    time = np.linspace(0, 4e-6, 4001)
    quantities = {"amp_bias": np.full_like(time, 0.1e-6), "ldo_bias": np.full_like(time, 0.6e-6),
                  "ring_current": np.full_like(time, 2e-6), "regulated": np.full_like(time, 0.88)}
    with pytest.raises(WaveformError):
        blocks.startup_settle(time, quantities, 2e-6, 1e-6)


def test_settling_inside_the_tail_fails():
    time = np.linspace(0, 4e-6, 4001)
    quantities = {"amp_bias": np.full_like(time, 0.6e-6), "ldo_bias": np.full_like(time, 0.6e-6),
                  "ring_current": np.full_like(time, 2e-6),
                  "regulated": np.where(time < 3.5e-6, 0.8, 0.88)}
    with pytest.raises(WaveformError):
        blocks.startup_settle(time, quantities, 2e-6, 1e-6)


def test_ring_ripple_is_averaged_over_each_period():
    time = np.linspace(0, 6e-6, 60001)
    period = 1 / 10e6
    running = time >= 1.5e-6
    clock = np.where(running & (((time - 1.5e-6) % period) < period / 2), 1.2, 0.0)
    # a 6% ripple locked to the ring, and a step of 3% that ends at 2.4 us
    ripple = np.where(((time - 1.5e-6) % period) < period / 4, 0.06, 0.0)
    bias = 2.4e-6 * (1 + np.where(running, ripple - 0.015, 0.0) + np.where(time < 2.4e-6, 0.03, 0.0))
    edges = blocks.ring_edges(time, clock)
    assert len(edges) == pytest.approx(45, abs=1)
    steady = {"amp_bias": bias, "ldo_bias": np.full_like(time, 2.4e-6),
              "ring_current": np.full_like(time, 6e-6), "regulated": np.full_like(time, 0.88)}
    # the period means settle at the end of the period after the step
    assert blocks.startup_settle(time, steady, 2e-6, 1e-6, edges) == pytest.approx(0.5e-6, abs=period + 1e-9)
    # judged on the raw samples, the ripple never settles
    with pytest.raises(WaveformError):
        blocks.startup_settle(time, steady, 2e-6, 1e-6)


def test_level_shifter_power_up_is_no_ring_period():
    time = np.linspace(0, 3e-6, 30001)
    clock = np.where(time > 0.4e-6, 1.2, 0.0)
    clock = np.where((time > 1.5e-6) & (((time - 1.5e-6) % 1e-7) < 5e-8), 0.0, clock)
    edges = blocks.ring_edges(time, clock)
    assert edges[0] > 1.5e-6
