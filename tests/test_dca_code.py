import numpy as np
import pytest

from benches.meas import MeasurementError
from benches.meas.dca_code import ctl_bits, pulse_duty, read_plan, sweep_figures


# MAPPING
def test_thermometer_words():
    assert ctl_bits(0) == [0] * 64
    assert ctl_bits(1) == [1] + [0] * 63
    assert ctl_bits(32) == [1] * 32 + [0] * 32
    assert ctl_bits(63) == [1] * 63 + [0]


def test_ones_rise_by_one_per_code():
    counts = [sum(ctl_bits(code)) for code in range(64)]
    assert counts == list(range(64))
    for code in range(1, 64):
        previous, word = ctl_bits(code - 1), ctl_bits(code)
        assert all(new >= old for old, new in zip(previous, word))


@pytest.mark.parametrize("code", [-1, 64, 2.0, "5", True, None])
def test_bad_code_raises(code):
    with pytest.raises(MeasurementError):
        ctl_bits(code)


# DUTY ARITHMETIC
def square(time, rise, width, delay, period=1e-9, edge=50e-12):
    """0 to 1.8 V clock delayed by delay, with linear edges."""
    phase = np.mod(time - rise - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)
    return 1.8 * high


def test_high_and_low_pulse_give_the_duty():
    time = np.arange(0, 6e-9, 1e-12)
    reference = square(time, 0.2e-9, 0.5e-9, 0.0)
    # output high time 0.46 ns: rising edge delayed 0.42 ns, falling edge 0.38 ns
    signal = np.maximum(square(time, 0.2e-9, 0.46e-9, 0.42e-9), 0)
    delays = {"rising": 0.42e-9, "falling": 0.38e-9}
    high = pulse_duty(time, reference, signal, 0.9, 1.0e-9, 2.5e-9, 1e-9, delays)
    low = pulse_duty(time, reference, signal, 0.9, 2.5e-9, 4.0e-9, 1e-9, delays)
    assert high == pytest.approx(46.0, abs=0.01)
    assert low == pytest.approx(46.0, abs=0.01)
    assert delays["rising"] == pytest.approx(0.42e-9, abs=1e-12)


def test_late_edge_fails():
    time = np.arange(0, 6e-9, 1e-12)
    reference = square(time, 0.2e-9, 0.5e-9, 0.0)
    signal = square(time, 0.2e-9, 0.5e-9, 0.9e-9)
    delays = {"rising": 0.9e-9, "falling": 0.9e-9}
    with pytest.raises(MeasurementError):
        pulse_duty(time, reference, signal, 0.9, 1.0e-9, 2.5e-9, 1e-9, delays)


def test_sweep_figures_signs_and_worst_steps():
    duty = 44.0 + 0.2 * np.arange(64)
    duty[10] += 0.15          # step 9 to 10 is 0.35, step 10 to 11 is 0.05
    figures = sweep_figures(duty)
    assert figures["step_max_pct"] == pytest.approx(0.35)
    assert figures["step_min_pct"] == pytest.approx(0.05)
    assert figures["range_up_pct"] == pytest.approx(44.0 + 12.6 - 50.0)
    assert figures["range_down_pct"] == pytest.approx(6.0)

    falling = duty[::-1]
    figures = sweep_figures(falling)
    assert figures["step_max_pct"] == pytest.approx(-0.05)
    assert figures["step_min_pct"] == pytest.approx(-0.35)


def test_sweep_needs_64_finite_codes():
    with pytest.raises(MeasurementError):
        sweep_figures(np.full(63, 50.0))
    duty = np.full(64, 50.0)
    duty[5] = np.nan
    with pytest.raises(MeasurementError):
        sweep_figures(duty)


def test_plan_errors(tmp_path):
    with pytest.raises(MeasurementError):
        read_plan(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 50 1e-9\n")
    with pytest.raises(MeasurementError):
        read_plan(garbled)
    bad_code = tmp_path / "code.txt"
    bad_code.write_text("64 50 1e-9 2e-9\n")
    with pytest.raises(MeasurementError):
        read_plan(bad_code)
    good = tmp_path / "good.txt"
    good.write_text("0 50 1e-9 2.5e-9\n32 45 2.5e-9 4.5e-9\n")
    assert read_plan(good) == [(0, 50.0, 1e-9, 2.5e-9), (32, 45.0, 2.5e-9, 4.5e-9)]
