import os
import shutil
import subprocess
import sys

import pytest

from meas import MeasurementError
from meas.trip_codes import run_codes, trip_plan

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "trip_codes")


def estimate(folder, *extra):
    command = [sys.executable, "-m", "meas.trip_codes", str(folder), "--launch", "1e-9", "--length", "3e-9", *extra]
    return subprocess.run(command, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "benches")})


def test_codes_from_the_pulse_peak_and_the_sweep():
    # h0 of 300 mV on a sweep of 2.75 mV a code from -352 mV: 2h0/3 over the 1.04 gain is code 198
    result = estimate(CASE, "--codes", "0", "255")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "h0_mv = 300.00" in lines
    for line in ("e_up 198", "e_mid 128", "e_lo 58", "e_err 233", "o_up 198", "o_mid 128", "o_lo 58"):
        assert line in lines
    assert "reference 0 -3.520000e-01" in lines and "reference 255 3.492500e-01" in lines


def test_ends_come_first_and_the_rest_follows_the_measured_gain():
    result = estimate(CASE)
    assert result.returncode == 0, result.stderr
    plan = [line.split()[1:3] for line in result.stdout.splitlines() if line.startswith("measure ")]
    assert plan == [["255", "wide"], ["0", "255"]]

    result = estimate(CASE, "--gain", "1.04")
    assert result.returncode == 0, result.stderr
    plan = [line.split()[1:3] for line in result.stdout.splitlines() if line.startswith("measure ")]
    assert plan[:4] == [["128", "ends"], ["58", "ends"], ["52", "58"], ["64", "58"]]
    assert ["198", "ends"] in plan and ["227", "233"] in plan and ["239", "233"] in plan
    assert len(plan) == 10


def test_measured_gain_moves_the_estimates():
    # 2h0/3 = 200 mV over a gain of 0.955 is 209.4 mV of refp - refn, code 204 on the 2.75 mV steps
    result = estimate(CASE, "--gain", "0.955")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "e_up 204" in lines and "e_lo 52" in lines and "e_err 242" in lines and "e_mid 128" in lines
    result = estimate(CASE, "--gain", "3")
    assert result.returncode == 1 and "trip gain 3 is not near one" in result.stderr


def test_plan_keeps_codes_inside_the_dac_and_once():
    plan = trip_plan({"e_lo": 3, "e_up": 128, "e_err": 252})
    codes = [code for code, _ in plan]
    assert len(codes) == len(set(codes))
    assert all(0 <= code <= 255 for code in codes)
    assert (9, 3) in plan and (122, 128) in plan and (246, 252) in plan


def test_threshold_outside_the_dac_fails(tmp_path):
    shutil.copy(os.path.join(CASE, "dac_sweep.txt"), tmp_path)
    with open(os.path.join(CASE, "pulse.txt")) as source, open(tmp_path / "pulse.txt", "w") as target:
        header = source.readline()
        target.write(header)
        for line in source:
            time, positive, negative = (float(field) for field in line.split())
            target.write(f"{time:g} {0.9 + 2 * (positive - 0.9):g} {0.9 + 2 * (negative - 0.9):g}\n")
    result = estimate(tmp_path)
    assert result.returncode == 1
    assert "e_up threshold 400.0 mV lies outside the DAC range" in result.stderr
    with pytest.raises(MeasurementError, match="not positive"):
        run_codes([-0.35, 0.35], 0.0)


def test_missing_sweep_or_bad_code_fails(tmp_path):
    shutil.copy(os.path.join(CASE, "pulse.txt"), tmp_path)
    result = estimate(tmp_path)
    assert result.returncode == 1 and "dac_sweep.txt" in result.stderr
    result = estimate(CASE, "--codes", "256")
    assert result.returncode == 1 and "code 256 is outside 0 to 255" in result.stderr
