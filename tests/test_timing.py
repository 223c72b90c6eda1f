import numpy as np
import pytest

from meas import MeasurementError
from meas.timing import crossings, duty_cycle, edge_delays

PERIOD = 1e-9


def square(time, high, delay=0.0, ramp=40e-12):
    """0..1 clock, rising ramp centred on delay + k * PERIOD, high for `high` seconds."""
    phase = np.mod(time - delay + ramp / 2, PERIOD)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - high) / ramp, 0, 1)
    return rise - fall


TIME = np.arange(0, 10e-9, 5e-12)


def test_rising_and_falling():
    clock = square(TIME, 0.3e-9, delay=0.2e-9)
    rising = crossings(TIME, clock, 0.5, "rising")
    falling = crossings(TIME, clock, 0.5, "falling")
    assert np.allclose(rising[:3], [0.2e-9, 1.2e-9, 2.2e-9], atol=1e-14)
    assert np.allclose(falling[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-14)


def test_interpolates_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    assert np.allclose(crossings(time, np.array([0.0, 0.25, 1.0]), 0.5), [1e-9 + 1e-9 / 3])
    assert len(crossings(time, np.array([1.0, 0.25, 0.0]), 0.5, "rising")) == 0


def test_duty_cycle():
    assert duty_cycle(TIME, square(TIME, 0.3e-9), 0.5) == pytest.approx(0.3, abs=1e-6)
    assert duty_cycle(TIME, 1 - square(TIME, 0.3e-9), 0.5) == pytest.approx(0.7, abs=1e-6)


def test_delay_between_signals():
    reference = square(TIME, 0.5e-9, delay=0.1e-9)
    signal = square(TIME, 0.5e-9, delay=0.223e-9)
    assert np.allclose(edge_delays(TIME, reference, signal, 0.5), 123e-12, atol=1e-14)
    assert np.allclose(edge_delays(TIME, reference, signal, 0.5, "rising", "falling"), 623e-12, atol=1e-14)
    assert np.allclose(edge_delays(TIME, signal, reference, 0.5), 877e-12, atol=1e-14)


def test_hysteresis_ignores_ringing():
    time = np.arange(8) * 1e-12
    values = np.array([0.0, 0.6, 0.45, 0.55, 1.0, 0.4, 0.0, 0.7])
    assert len(crossings(time, values, 0.5)) == 3
    assert len(crossings(time, values, 0.5, hysteresis=0.2)) == 2


def test_bad_requests():
    with pytest.raises(MeasurementError):
        crossings(TIME, square(TIME, 0.3e-9), 0.5, "up")
    with pytest.raises(MeasurementError):
        duty_cycle(TIME, np.zeros_like(TIME), 0.5)
    with pytest.raises(MeasurementError):
        edge_delays(TIME, square(TIME, 0.3e-9), np.zeros_like(TIME), 0.5)
