import os
import subprocess
import sys

import pytest

from meas import MeasurementError
from meas.agreement import eye_error_pct

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def test_worst_eye_in_both_orders():
    first = eye_error_pct([100.0, 80.0, 100.0], [90.0, 88.0, 101.0])
    assert first["model_eye_error_pct"] == pytest.approx(10.0)
    assert first["model_eye_worst"] == 0
    second = eye_error_pct([100.0, 80.0, 100.0], [99.0, 96.0, 101.0])
    assert second["model_eye_error_pct"] == pytest.approx(20.0)
    assert second["model_eye_worst"] == 1


def test_share_is_of_the_transistor_eye():
    assert eye_error_pct([50.0, 60.0, 70.0], [100.0, 60.0, 70.0])["model_eye_error_pct"] == pytest.approx(100.0)
    assert eye_error_pct([100.0, 60.0, 70.0], [50.0, 60.0, 70.0])["model_eye_error_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("transistor, model, message", [
    ([100.0, -5.0, 90.0], [100.0, 10.0, 90.0], "middle eye is closed"),
    ([100.0, 90.0], [100.0, 90.0], "lower, middle and upper"),
    ([100.0, float("nan"), 90.0], [100.0, 90.0, 90.0], "not a number"),
])
def test_bad_input(transistor, model, message):
    with pytest.raises(MeasurementError, match=message):
        eye_error_pct(transistor, model)


def test_command_line():
    command = [sys.executable, "-m", "meas.agreement", "--transistor", "100", "80", "100",
               "--model", "90", "88", "101"]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": BENCHES})
    assert result.returncode == 0, result.stderr
    assert "model_eye_error_pct = 10.0000" in result.stdout
    garbled = subprocess.run(command[:4] + ["x", "100", "--model", "1", "2", "3"], capture_output=True, text=True,
                             env={**os.environ, "PYTHONPATH": BENCHES})
    assert garbled.returncode != 0
