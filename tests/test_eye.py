import numpy as np
import pytest

from meas import MeasurementError
from meas.eye import eye_heights, measure, offset_sweep
from meas.stimulus import Sent
from synthetic_lane import VDD, make_record, to_wave

LEVELS = np.array([-3, -1, 1, 3, -3, -1, 1, 3])


def test_heights_in_both_orders():
    values = np.array([-0.25, -0.07, 0.09, 0.22, -0.24, -0.08, 0.10, 0.24])
    assert np.allclose(eye_heights(values, LEVELS), [0.160, 0.160, 0.120])
    values = np.array([-0.22, -0.09, 0.07, 0.25, -0.24, -0.10, 0.08, 0.26])
    assert np.allclose(eye_heights(values, LEVELS), [0.120, 0.160, 0.170])


def test_closed_eye_is_negative():
    values = np.array([-0.24, 0.02, -0.01, 0.24, -0.24, -0.08, 0.08, 0.24])
    assert eye_heights(values, LEVELS)[1] == pytest.approx(-0.03)


def test_missing_level():
    with pytest.raises(MeasurementError, match="level 3"):
        eye_heights(np.array([-0.2, -0.1, 0.1]), np.array([-3, -1, 1]))


@pytest.mark.parametrize("spread, heights", [
    ({-3: 0.040, -1: 0.010, 1: 0.020, 3: 0.005}, [0.110, 0.130, 0.135]),
    ({-3: 0.005, -1: 0.020, 1: 0.010, 3: 0.040}, [0.135, 0.130, 0.110]),
    ({-3: 0.005, -1: 0.030, 1: 0.030, 3: 0.005}, [0.125, 0.100, 0.125]),
])
def test_lane_record(spread, heights):
    columns, record = make_record(spread=spread)
    sent = Sent(record)
    eye = measure(to_wave(columns), sent, VDD)
    assert np.allclose(eye.heights, heights, atol=1e-9)
    assert eye.minimum == pytest.approx(min(heights))
    assert eye.complete and len(eye.alignment.indices) == 127


def test_sampling_on_the_wrong_phase_closes_the_eye():
    columns, record = make_record()
    columns["ph0"], columns["ph180"] = columns["ph180"], columns["ph0"]
    eye = measure(to_wave(columns), Sent(record), VDD)
    assert eye.minimum < 0


def test_offset_sweep_peaks_at_the_edges():
    columns, record = make_record()
    sent = Sent(record)
    wave = to_wave(columns)
    eye = measure(wave, sent, VDD)
    sweep = dict(offset_sweep(wave, sent, eye, [-100e-12, 0.0, 100e-12]))
    assert sweep[0.0] == pytest.approx(0.160)
    assert sweep[-100e-12] < 0.160 and sweep[100e-12] < 0.160


def test_clocks_that_do_not_alternate():
    columns, record = make_record()
    columns["ph180"] = columns["ph0"].copy()
    with pytest.raises(MeasurementError, match="alternate"):
        measure(to_wave(columns), Sent(record), VDD)


def test_decision_delay_moves_every_instant():
    columns, record = make_record()
    sent = Sent(record)
    wave = to_wave(columns)
    eye = measure(wave, sent, VDD)
    sweep = dict(offset_sweep(wave, sent, eye, [-100e-12, 60e-12]))
    early = measure(wave, sent, VDD, decision_delays=(-100e-12, -100e-12))
    assert early.minimum == pytest.approx(sweep[-100e-12])
    late = measure(wave, sent, VDD, decision_delays=(60e-12, 60e-12))
    assert late.minimum == pytest.approx(sweep[60e-12])
    assert late.minimum != pytest.approx(early.minimum)


def test_decision_delay_of_one_phase_only():
    columns, record = make_record()
    sent = Sent(record)
    wave = to_wave(columns)
    centred = measure(wave, sent, VDD)
    both = measure(wave, sent, VDD, decision_delays=(-100e-12, -100e-12))
    for delays in [(-100e-12, 0.0), (0.0, -100e-12)]:
        one = measure(wave, sent, VDD, decision_delays=delays)
        assert one.minimum == pytest.approx(both.minimum)
        assert one.minimum < centred.minimum - 0.1
