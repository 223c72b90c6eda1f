import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasurementError
from meas.prbs import pattern, prbs7
from meas.stimulus import Sent, build, load_sent

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def test_window_carries_the_prbs():
    record = build(preamble=5, symbols=127, flush=3, launch_delay=1e-9)
    sent = Sent(record)
    assert np.array_equal(sent.window_symbols(), pattern())
    assert np.array_equal(sent.bits, prbs7(254))
    assert np.array_equal(sent.symbols[:5], pattern()[-5:])
    assert np.array_equal(sent.symbols[-3:], pattern()[:3])
    assert sent.launch[5] == pytest.approx(1e-9 + 5 * 500e-12)


def run(tmp_path, *options):
    command = [sys.executable, "-m", "meas.stimulus", "--out", str(tmp_path)] + list(options)
    return subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": BENCHES})


def pwl(text, name):
    body = re.search(rf"^{name} (\S+) 0 PWL\((.*?)\)", text, re.S | re.M)
    lines = [line.lstrip("+") for line in body.group(2).splitlines()]
    numbers = [float(value) for value in " ".join(lines).split()]
    return body.group(1), np.array(numbers).reshape(-1, 2)


def test_sources(tmp_path):
    result = run(tmp_path, "--preamble", "2", "--symbols", "127", "--flush", "1", "--launch-delay", "1e-9")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "tx.inc").read_text()
    node_p, points_p = pwl(text, "vtxp")
    node_n, points_n = pwl(text, "vtxn")
    assert (node_p, node_n) == ("txp_open", "txn_open")
    assert np.all(np.diff(points_p[:, 0]) > 0)

    sent = load_sent(str(tmp_path / "sent.json"))
    middle = sent.launch + 250e-12
    leg_p = np.interp(middle, points_p[:, 0], points_p[:, 1])
    leg_n = np.interp(middle, points_n[:, 0], points_n[:, 1])
    assert np.allclose(leg_p - 1.2, 0.1 * sent.symbols, atol=1e-6)
    assert np.allclose(leg_p - leg_n, 0.2 * sent.symbols, atol=1e-6)
    assert np.allclose(leg_p + leg_n, 2.4, atol=1e-6)

    first = points_p[1:3]
    assert first[0, 0] == pytest.approx(1e-9)
    assert first[1, 0] - first[0, 0] == pytest.approx(35e-12)


def test_bad_arguments(tmp_path):
    assert run(tmp_path, "--preamble", "-1", "--flush", "1", "--launch-delay", "0").returncode != 0
    assert run(tmp_path, "--preamble", "1", "--flush", "1", "--launch-delay", "0", "--edge", "1e-9").returncode != 0


@pytest.mark.parametrize("name, message", [
    ("sent_wrong_bits.json", "bits do not match"),
    ("sent_truncated.json", "not JSON"),
    ("no_such.json", "no such file"),
])
def test_bad_records(name, message):
    with pytest.raises(MeasurementError, match=message):
        load_sent(os.path.join(CASES, name))


def test_good_record():
    assert load_sent(os.path.join(CASES, "sent_one_symbol.json")).count == 1


def test_missing_field():
    record = build(1, 127, 1, 0.0)
    del record["launch_time"]
    with pytest.raises(MeasurementError, match="launch_time"):
        Sent(json.loads(json.dumps(record)))
