import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import make_tables  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.prbs import pattern  # noqa: E402
from tables import SLICERS, read_codes, read_trace  # noqa: E402


def codes_text(**changes):
    codes = {f"thr_{slicer}_code": 128 for slicer in SLICERS}
    codes.update({f"trim_{slicer}": 127 for slicer in SLICERS})
    codes.update({"level_0": 49, "level_1": 102, "level_2": 156, "level_3": 210})
    codes.update({"dca_code": 32, "state": 5, "cause": 0, "thr_e_up_code": 182})
    codes.update(changes)
    return "# codes\n" + "".join(f"{name} {value}\n" for name, value in codes.items() if value is not None)


# GENERATOR
def test_duty_crossing_between_codes():
    duty = make_tables.duty_curve(0.3, 40.1)
    assert duty[40] == pytest.approx(49.97)
    assert duty[41] == pytest.approx(50.27)
    assert np.all(np.diff(duty) > 0)


def test_duty_at_a_rail(tmp_path):
    assert make_tables.main([str(tmp_path), "--duty-at", "63", "49.6"]) == 0
    duty = np.loadtxt(tmp_path / "duty.txt")
    assert duty.shape == (64, 2)
    assert duty[63, 1] == pytest.approx(49.6)
    assert duty[62, 1] == pytest.approx(49.3)


def test_dac_offset_binary_and_gain_signs():
    curves = make_tables.dac_curves(2.97, 0.01)
    up, error = SLICERS.index("e_up"), SLICERS.index("e_err")
    assert curves[up, 128] == 0.0
    assert curves[up, 228] == pytest.approx(1.01 * 297.0)
    assert curves[error, 228] == pytest.approx(0.99 * 297.0)
    assert curves[error, 28] == pytest.approx(-0.99 * 297.0)


def test_samples_follow_the_cursors():
    levels, values = make_tables.sampled_levels(240.0)
    assert len(levels) == len(values) == 254
    assert np.array_equal(levels[:127], pattern()) and np.array_equal(levels[127:], pattern())
    h0 = 80.0
    for k in (0, 1, 100, 253):
        expected = sum(weight * h0 * levels[(k - lag) % 254] for lag, weight in make_tables.CURSORS.items())
        assert values[k] == pytest.approx(expected)
    # postcursor from the previous symbol, precursor from the next
    assert values[5] - h0 * levels[5] == pytest.approx(
        h0 * (0.10 * levels[4] + 0.04 * levels[3] + 0.03 * levels[6]))


def test_offsets_and_batch(tmp_path):
    batch = tmp_path / "batch.txt"
    batch.write_text(f"{tmp_path / 'a'} --offset e_err=25\n# comment\n{tmp_path / 'b'} --noise-mv 0\n")
    assert make_tables.main(["--batch", str(batch)]) == 0
    offsets = dict(line.split() for line in (tmp_path / "a" / "offset.txt").read_text().splitlines())
    assert float(offsets["e_err"]) == 25.0 and float(offsets["e_up"]) == 3.0
    assert "noise_mv 0" in (tmp_path / "b" / "params.txt").read_text()
    assert len((tmp_path / "b" / "dac.txt").read_text().splitlines()) == 1792


def test_generator_rejects_bad_options(tmp_path):
    assert make_tables.main([str(tmp_path / "a"), "--offset", "e_hi=3"]) == 1
    assert make_tables.main([str(tmp_path / "b"), "--duty-step", "0"]) == 1
    assert make_tables.main(["--batch", str(tmp_path / "none.txt")]) == 1


# CODES AND TRACE READERS
def test_codes_known_answer(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text())
    codes = read_codes(path)
    assert codes["thr_e_up_code"] == 182
    assert codes["level_3"] == 210
    assert codes["state"] == 5 and codes["dca_code"] == 32


@pytest.mark.parametrize("changes", [
    {"cause": None},
    {"trim_o_lo": "12x"},
    {"dca_code": 64},
    {"thr_o_mid_code": -1},
])
def test_garbled_codes_fail(tmp_path, changes):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(**changes))
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_codes_repeated_short_or_missing_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text() + "state 6\n")
    with pytest.raises(MeasurementError):
        read_codes(path)
    path.write_text(codes_text() + "state\n")
    with pytest.raises(MeasurementError):
        read_codes(path)
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "none.txt")


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# header\n8.0 7 32 " + "128 " * 7 + "\n40.0 0 16 " + "128 " * 7 + "\n")
    trace = read_trace(path)
    assert list(trace["dca_code"]) == [32, 16]
    path.write_text("40.0 0 16 " + "128 " * 7 + "\n8.0 7 32 " + "128 " * 7 + "\n")
    with pytest.raises(MeasurementError):
        read_trace(path)
    path.write_text("8.0 7 3x " + "128 " * 7 + "\n")
    with pytest.raises(MeasurementError):
        read_trace(path)
