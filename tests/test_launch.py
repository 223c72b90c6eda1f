import numpy as np
import pytest

from meas import MeasurementError
from meas.launch import best_instant, launch_delay
from meas.wave import Wave

PULSE_START = 4e-9
UI = 500e-12


def pulse_wave(peak_delay=3.2e-9, height=0.12, edge_phase=0.3e-9, high_fraction=0.3, sign=1.0):
    time = np.arange(0, 20e-9, 1e-12)
    distance = np.abs(time - (PULSE_START + peak_delay))
    response = sign * height * np.clip(1 - distance / UI, 0, None)
    ph0 = np.where(np.mod(time - edge_phase, 1e-9) < high_fraction * 1e-9, 1.8, 0.0)
    data = np.column_stack([time, 1.4 + response / 2, 1.4 - response / 2, ph0])
    return Wave(["time", "ctle_p", "ctle_n", "ph0"], data)


def test_delay_puts_the_rising_edge_on_the_peak():
    result = launch_delay(pulse_wave(), PULSE_START, UI, 1.8)
    assert result["sampling_instant_ns"] == pytest.approx(3.2, abs=0.003)
    assert result["launch_delay_ns"] == pytest.approx(0.1, abs=0.003)
    assert result["pulse_h0_mv"] == pytest.approx(120, rel=0.01)


def test_other_edge_phase_moves_the_delay():
    result = launch_delay(pulse_wave(edge_phase=0.8e-9), PULSE_START, UI, 1.8)
    assert result["launch_delay_ns"] == pytest.approx(0.6, abs=0.003)


def test_trailing_cursors_are_summed():
    time = np.arange(0, 20e-9, 1e-12)
    main = np.clip(1 - np.abs(time - 7.2e-9) / UI, 0, None)
    tail = 0.3 * np.clip(1 - np.abs(time - 7.9e-9) / UI, 0, None)
    instant, height, isi, _ = best_instant(time, main + tail, UI)
    # h1 = 0.18 and h2 = 0.12 at the main peak, and any other instant opens the eye less
    assert instant == pytest.approx(7.2e-9, abs=3e-12)
    assert isi == pytest.approx(0.30, abs=0.01)


def test_inverted_pulse_fails():
    with pytest.raises(MeasurementError):
        launch_delay(pulse_wave(sign=-1.0), PULSE_START, UI, 1.8)


def test_stopped_clock_fails():
    wave = pulse_wave()
    wave.data[:, 3] = 0.0
    with pytest.raises(MeasurementError):
        launch_delay(wave, PULSE_START, UI, 1.8)
