import numpy as np
import pytest

from meas import MeasurementError
from meas.clock_x import clock_x
from meas.wave import Wave


def square(time, first_edge, period, high):
    phase = np.mod(time - first_edge, period)
    return np.where((time >= first_edge) & (phase < high), 1.8, 0.0)


def clock_wave(clock_delay=1.27e-9, ck250_delay=0.13e-9):
    time = np.arange(0, 40e-9, 2e-12)
    columns = [
        time,
        square(time, 1e-9, 1e-9, 0.5e-9),
        square(time, 1e-9 + clock_delay, 1e-9, 0.5e-9),
        square(time, 1e-9, 4e-9, 2e-9),
        square(time, 1e-9 + ck250_delay, 4e-9, 2e-9),
    ]
    return Wave(["time", "ck1g", "retimer_clock", "ck250", "ck250_buf"], np.column_stack(columns))


def test_delay_longer_than_a_period_stays_unwrapped():
    result = clock_x(clock_wave(), 1.8)
    assert result["retimer_clock_delay_ns"] == pytest.approx(1.27, abs=0.005)
    assert result["ck250_delay_ns"] == pytest.approx(0.13, abs=0.005)
    assert result["x_unwrapped_ns"] == pytest.approx(1.14, abs=0.005)
    assert result["x_ns"] == pytest.approx(0.14, abs=0.005)
    assert result["x_clearance_ns"] == pytest.approx(0.14, abs=0.005)


def test_clearance_takes_the_nearer_edge():
    result = clock_x(clock_wave(clock_delay=0.95e-9, ck250_delay=0.12e-9), 1.8)
    assert result["x_ns"] == pytest.approx(0.83, abs=0.005)
    assert result["x_clearance_ns"] == pytest.approx(0.17, abs=0.005)


def test_clock_high_at_start_fails():
    wave = clock_wave()
    wave.data[:, 2] = 1.8 - wave.data[:, 2]
    with pytest.raises(MeasurementError):
        clock_x(wave, 1.8)
