from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.dac_mc import analyse, main, run_rule_errors, worst

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Seven DACs of three parts: slopes of 3 mV a code with +-1 % and +-2 % outliers, and offsets
# that the RUN rule must cancel.
def test_known_spread_and_threshold_error():
    figures = analyse(case("dac_mc_good.txt"), gain=1.0, expected_samples=3)
    assert figures["samples"] == 3
    assert figures["lsb_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["sigma_lsb_pct"] == pytest.approx(100 * np.sqrt(0.0006) / 3, abs=1e-4)
    assert figures["worst_threshold_error_mv"] == pytest.approx(3.2, abs=1e-4)
    assert figures["sigma_threshold_error_mv"] == pytest.approx(np.sqrt(1.28), abs=1e-4)


def test_gain_scales_the_lsb_but_not_the_ratios():
    figures = analyse(case("dac_mc_good.txt"), gain=2.0, expected_samples=3)
    assert figures["lsb_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["sigma_lsb_pct"] == pytest.approx(100 * np.sqrt(0.0006) / 3, abs=1e-4)
    assert figures["worst_threshold_error_mv"] == pytest.approx(3.2, abs=1e-4)


def test_run_rule_sign_follows_the_slope_ratio():
    codes = np.arange(32, 225, 32, dtype=float)
    nominal = 3.0 * (codes - 128)
    thresholds = [nominal + 5.0 for _ in range(7)]
    thresholds[0] = 1.02 * nominal - 4.0     # e_up steeper than e_err lands high
    thresholds[2] = 1.02 * nominal + 7.0     # e_lo steeper lands low
    thresholds[4] = 0.98 * nominal           # o_up shallower lands low
    errors = run_rule_errors(codes, thresholds)
    assert errors["e_up"] == pytest.approx(3.2, abs=1e-9)
    assert errors["e_lo"] == pytest.approx(-3.2, abs=1e-9)
    assert errors["o_up"] == pytest.approx(-3.2, abs=1e-9)
    assert errors["o_lo"] == pytest.approx(0.0, abs=1e-9)


def test_worst_in_both_orders():
    assert worst([1.6, -3.2]) == 3.2
    assert worst([-3.2, 1.6]) == 3.2
    assert worst([2.0, 1.0]) == worst([1.0, 2.0]) == 2.0
    with pytest.raises(MeasurementError):
        worst([])


@pytest.mark.parametrize("name, message", [
    ("dac_mc_garbled.txt", "not a number"),
    ("dac_mc_short_row.txt", "not a DAC point"),
    ("dac_mc_no_repeat.txt", "no repeated sample"),
    ("dac_mc_repeat_differs.txt", "different values when repeated"),
    ("dac_mc_seeds_equal.txt", "identical values"),
    ("dac_mc_not_monotonic.txt", "not monotonic"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        analyse(case(name), gain=1.0, expected_samples=3)


def test_wrong_sample_count_fails():
    with pytest.raises(MeasurementError, match="4 expected"):
        analyse(case("dac_mc_good.txt"), gain=1.0, expected_samples=4)


def test_empty_log_and_bad_gain_fail():
    with pytest.raises(MeasurementError):
        analyse("ngspice-45 done\n", gain=1.0, expected_samples=3)
    with pytest.raises(MeasurementError):
        analyse(case("dac_mc_good.txt"), gain=0.0, expected_samples=3)


def test_command_line(capsys, tmp_path):
    assert main(["--log", str(CASES / "dac_mc_good.txt"), "--gain", "1", "--samples", "3"]) == 0
    assert "worst_threshold_error_mv = 3.2000" in capsys.readouterr().out
    assert main(["--log", str(tmp_path / "missing.log"), "--gain", "1", "--samples", "3"]) == 1
