import numpy as np
import pytest

from meas import MeasurementError
from meas.eye_plot import fold


def test_fold_keeps_whole_windows_and_centres_them():
    time = np.arange(0, 10e-9, 1e-12)
    values = np.sin(2 * np.pi * time / 1e-9)
    instants = np.array([0.2e-9, 2.25e-9, 5.25e-9, 9.8e-9])
    offsets, traces = fold(time, values, instants, 0.5e-9, points=101)
    assert traces.shape == (2, 101)
    assert traces[0, 50] == pytest.approx(np.sin(2 * np.pi * 0.25), abs=1e-3)
    assert offsets[0] == pytest.approx(-0.5e-9)


def test_no_whole_window_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        fold(time, np.zeros_like(time), np.array([0.1e-9]), 0.5e-9)
