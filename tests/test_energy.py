import numpy as np
import pytest

from meas import MeasurementError
from meas.energy import energy_per_bit, mean_power

TIME = np.arange(0, 20e-9, 10e-12)
EDGES = np.arange(0.5e-9, 19e-9, 4e-9)


def test_constant_current():
    current = np.full_like(TIME, 10.6e-3 / 1.8)
    assert energy_per_bit(TIME, current, 1.8, EDGES) == pytest.approx(2.65, rel=1e-9)


def test_ripple_over_whole_periods():
    current = 5e-3 * (1 + 0.8 * np.sin(2 * np.pi * 1e9 * TIME))
    assert energy_per_bit(TIME, current, 1.8, EDGES) == pytest.approx(2.25, rel=1e-3)
    assert mean_power(TIME, current, 1.8, EDGES[0], EDGES[-1]) == pytest.approx(9e-3, rel=1e-3)


def test_scales_with_supply_and_bit_rate():
    current = np.full_like(TIME, 1e-3)
    assert energy_per_bit(TIME, current, 1.8, EDGES) == pytest.approx(0.45, rel=1e-9)
    assert energy_per_bit(TIME, current, 1.8, EDGES, bit_rate=2e9) == pytest.approx(0.9, rel=1e-9)


def test_bad_input():
    with pytest.raises(MeasurementError, match="positive"):
        energy_per_bit(TIME, np.full_like(TIME, -1e-3), 1.8, EDGES)
    with pytest.raises(MeasurementError, match="edges"):
        energy_per_bit(TIME, np.full_like(TIME, 1e-3), 1.8, EDGES[:1])
    with pytest.raises(MeasurementError, match="inside"):
        mean_power(TIME, np.full_like(TIME, 1e-3), 1.8, 1e-9, 30e-9)
