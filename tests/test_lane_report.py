import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from synthetic_lane import make_record, write_record

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    columns, record = make_record(spread={-3: 0.005, -1: 0.020, 1: 0.010, 3: 0.040})
    write_record(folder / "lane.txt", columns)
    (folder / "sent.json").write_text(json.dumps(record))
    keep = columns["time"] < record["launch_time"][record["window"]["first"] + 100]
    write_record(folder / "short.txt", {name: values[keep] for name, values in columns.items()})

    names = list(columns)
    header = " ".join(name if name != "ld_odd" else "ld_odd_x" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "renamed.txt", rows, fmt="%.9e", header=header, comments="")
    return folder


def report(folder, wave, vdd="1.8"):
    command = [sys.executable, "-m", "meas.lane_report", "--wave", str(folder / wave),
               "--sent", str(folder / "sent.json"), "--vdd", vdd]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": BENCHES})
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines() if FIGURE.match(line))
    return result, figures


def test_ideal_lane(run_folder):
    result, figures = report(run_folder, "lane.txt")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"bit_errors", "bits_checked", "eye_min_mv", "eye_lower_mv", "eye_middle_mv",
                            "eye_upper_mv", "energy_pj_per_bit"}
    assert float(figures["eye_upper_mv"]) == pytest.approx(110.0, abs=0.01)
    assert float(figures["eye_lower_mv"]) == pytest.approx(135.0, abs=0.01)
    assert int(figures["bit_errors"]) == 0
    assert int(figures["bits_checked"]) == 254
    assert float(figures["eye_min_mv"]) == pytest.approx(110.0, abs=0.01)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(2.65, rel=1e-3)
    assert "eye heights mV: lower 135.0, middle 130.0, upper 110.0" in result.stdout


def test_truncated_run_fails(run_folder):
    result, figures = report(run_folder, "short.txt")
    assert result.returncode != 0
    assert int(figures["bits_checked"]) < 254
    assert "window symbols" in result.stderr


@pytest.mark.parametrize("wave, message", [("renamed.txt", "missing columns ld_odd"), ("absent.txt", "no such file")])
def test_bad_wave_fails(run_folder, wave, message):
    result, figures = report(run_folder, wave)
    assert result.returncode != 0 and not figures
    assert message in result.stderr


def test_missing_sent_fails(run_folder, tmp_path):
    command = [sys.executable, "-m", "meas.lane_report", "--wave", str(run_folder / "lane.txt"),
               "--sent", str(tmp_path / "sent.json"), "--vdd", "1.8"]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": BENCHES})
    assert result.returncode != 0 and "no such file" in result.stderr


def read_instants(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    return {int(index): float(offset) for index, offset in rows}


def test_instants_follow_the_decision_delay_of_each_phase(run_folder, tmp_path):
    plain, shifted = tmp_path / "plain.txt", tmp_path / "shifted.txt"
    for path, extra in ((plain, []), (shifted, ["--decision-delay-even=10e-12", "--decision-delay-odd=-4e-12"])):
        command = [sys.executable, "-m", "meas.lane_report", "--wave", str(run_folder / "lane.txt"),
                   "--sent", str(run_folder / "sent.json"), "--vdd", "1.8", "--instants", str(path), *extra]
        result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": BENCHES})
        assert result.returncode == 0, result.stderr
    before, after = read_instants(plain), read_instants(shifted)
    assert len(before) == 127 and set(before) == set(after)
    record = json.loads((run_folder / "sent.json").read_text())
    parities = {index % 2 for index in before}
    assert parities == {0, 1}
    for index in before:
        expected = 10e-12 if (index - record["window"]["first"]) % 2 == 0 else -4e-12
        assert after[index] - before[index] == pytest.approx(expected, abs=1e-15)
    assert all(0 < offset < 5e-9 for offset in before.values())
