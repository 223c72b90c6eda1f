import os

import numpy as np
import pytest

from meas import MeasurementError
from meas.wave import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_columns():
    wave = read_wrdata(case("wrdata_good.txt"), required=["a", "b"])
    assert wave.names == ["time", "a", "b"]
    assert np.allclose(wave.time, [0, 1e-12, 2e-12])
    assert np.allclose(wave["a"], [1.0, 1.5, 2.0])
    assert np.allclose(wave["b"], [0, -2.5e-3, -5e-3])


def test_written_by_ngspice_style(tmp_path):
    path = tmp_path / "wave.txt"
    data = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    np.savetxt(path, data, fmt="%.8e", header=" time x", comments="")
    assert read_wrdata(str(path), required=["x"])["x"][-1] == 10.0


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_time_backwards.txt", "does not increase"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_header_only.txt", "no data"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_files(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(case(name))


def test_missing_column():
    with pytest.raises(MeasurementError, match="missing columns c"):
        read_wrdata(case("wrdata_good.txt"), required=["a", "c"])
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(case("wrdata_good.txt"))["c"]


def test_too_few_rows():
    with pytest.raises(MeasurementError, match="rows"):
        read_wrdata(case("wrdata_good.txt"), min_rows=4)
