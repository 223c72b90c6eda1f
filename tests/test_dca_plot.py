import numpy as np
import pytest

from meas import MeasurementError
from meas.dca_plot import main, read_curve


def write_curve(path, duty):
    path.write_text("".join(f"{code} {value}\n" for code, value in enumerate(duty)))
    return path


def test_reads_a_curve_in_code_order(tmp_path):
    duty = np.linspace(42.0, 58.0, 64)
    assert np.allclose(read_curve(write_curve(tmp_path / "tt.txt", duty)), duty)


def test_short_curve_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_curve(write_curve(tmp_path / "short.txt", np.linspace(42.0, 58.0, 63)))


def test_codes_out_of_order_fail(tmp_path):
    path = tmp_path / "swapped.txt"
    lines = [f"{code} {50.0 + 0.1 * code}\n" for code in range(64)]
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        read_curve(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_curve(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 50.0\n1 fifty\n")
    with pytest.raises(MeasurementError):
        read_curve(garbled)


def test_plot_written_and_bad_argument_refused(tmp_path):
    curve = write_curve(tmp_path / "tt.txt", np.linspace(42.0, 58.0, 64))
    out = tmp_path / "duty.png"
    assert main([f"tt={curve}", "--title", "test", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    assert main([str(curve), "--title", "test", "--out", str(tmp_path / "no.png")]) == 1
