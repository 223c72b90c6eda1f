import numpy as np
import pytest

from meas import MeasurementError
from meas import dcc

PERIOD = 1e-9
EDGE = 40e-12


def clock(time, first, high, period=PERIOD):
    """0 to 1.8 V clock with linear edges, rising at first + k period, high for high (mid to mid)."""
    phase = np.mod(time - first + 0.5 * EDGE, period)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - high) / EDGE, 0, 1)
    return np.where(time >= first - 0.5 * EDGE, 1.8 * (rising - falling), 0.0)


def write_wave(path, time, spacing_of):
    """ph0 rises 0.8 ns after CK1G and ph180 spacing_of(t) later; spacing_of gives a fraction of the period."""
    ck1g = clock(time, 1e-9, 0.45e-9)
    ph0 = clock(time, 1.8e-9, 0.5e-9)
    ph180 = np.zeros_like(time)
    for rise in np.arange(1.8e-9, time[-1], PERIOD):
        ph180 = np.maximum(ph180, clock(time, rise + spacing_of(rise) * PERIOD, 0.5e-9, period=1.0)
                           * (time < rise + spacing_of(rise) * PERIOD + 0.5e-9))
    with open(path, "w") as handle:
        handle.write("time v(ck1g) v(ph0) v(ph180)\n")
        for row in zip(time, ck1g, ph0, ph180):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return path


def write_plan(path, windows):
    with open(path, "w") as handle:
        for code, start, stop in windows:
            handle.write(f"{code} {start:.4e} {stop:.4e}\n")
    return path


TIME = np.arange(0, 16e-9, 1e-12)


# KNOWN ANSWERS
def test_final_spacing_and_error(tmp_path):
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.473)
    result = dcc.final(str(wave), 1.8, 5e-9)
    assert result["spacing_pct"] == pytest.approx(47.3, abs=0.02)
    assert result["duty_error_pct"] == pytest.approx(2.7, abs=0.02)
    assert result["period_ns"] == pytest.approx(1.0, abs=1e-3)


def test_final_above_half_gives_the_same_error(tmp_path):
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.527)
    result = dcc.final(str(wave), 1.8, 5e-9)
    assert result["spacing_pct"] == pytest.approx(52.7, abs=0.02)
    assert result["duty_error_pct"] == pytest.approx(2.7, abs=0.02)


def test_swapped_phases_read_the_other_spacing(tmp_path):
    path = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.473)
    text = path.read_text().splitlines()
    swapped = ["time v(ck1g) v(ph180) v(ph0)"] + text[1:]
    path.write_text("\n".join(swapped) + "\n")
    assert dcc.final(str(path), 1.8, 5e-9)["spacing_pct"] == pytest.approx(52.7, abs=0.02)


def test_curve_reads_each_window_and_interpolates(tmp_path):
    # code 0 at 44 % until 8 ns, code 63 at 56 % after
    wave = write_wave(tmp_path / "curve.txt", TIME, lambda rise: 0.44 if rise < 8e-9 else 0.56)
    plan = write_plan(tmp_path / "plan.txt", [(0, 0.0, 8e-9), (63, 8e-9, 16e-9)])
    codes, duty, drift = dcc.curve(str(wave), str(plan), 1.8)
    assert codes == [0, 63]
    assert duty == pytest.approx([44.0, 56.0], abs=0.02)
    assert drift < 0.01
    table = dcc.interpolate(codes, duty)
    assert len(table) == 64
    assert table[0] == pytest.approx(44.0, abs=0.02)
    assert table[63] == pytest.approx(56.0, abs=0.02)
    assert table[21] == pytest.approx(44.0 + 12.0 * 21 / 63, abs=0.02)


def test_table_file_has_every_code(tmp_path):
    path = tmp_path / "duty.txt"
    dcc.write_table(path, dcc.interpolate([0, 32, 63], [45.0, 50.0, 55.0]), [0, 32, 63])
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(64))
    assert float(rows[32][1]) == pytest.approx(50.0)


# WORST OF THE WINDOWS, BOTH ORDERS
@pytest.mark.parametrize("late_code", [0, 63])
def test_drift_is_the_larger_of_the_windows(tmp_path, late_code):
    # the window of late_code still moves by 0.03 % a period, the other is flat
    def spacing(rise):
        drifting = (rise < 8e-9) == (late_code == 0)
        return 0.5 + (3e-4 * (rise / PERIOD) if drifting else 0.0)
    wave = write_wave(tmp_path / "curve.txt", TIME, spacing)
    plan = write_plan(tmp_path / "plan.txt", [(0, 0.0, 8e-9), (63, 8e-9, 16e-9)])
    codes, duty, drift = dcc.curve(str(wave), str(plan), 1.8)
    assert drift == pytest.approx(0.03, abs=0.005)


def test_unsettled_code_fails(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", TIME, lambda rise: 0.45 + 1e-3 * (rise / PERIOD))
    plan = write_plan(tmp_path / "plan.txt", [(0, 0.0, 8e-9), (63, 8e-9, 16e-9)])
    with pytest.raises(MeasurementError, match="not settled"):
        dcc.curve(str(wave), str(plan), 1.8)


def test_final_unsettled_fails(tmp_path):
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.45 + 1e-3 * (rise / PERIOD))
    with pytest.raises(MeasurementError, match="not settled"):
        dcc.final(str(wave), 1.8, 5e-9)


# BAD INPUT
def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dcc.final(str(tmp_path / "none.txt"), 1.8, 10e-9)


def test_short_row_fails():
    with pytest.raises(MeasurementError):
        dcc.final("tests/cases/dcc_wave_short_row.txt", 1.8, 0.0)


def test_missing_ph180_fails(tmp_path):
    path = tmp_path / "flat.txt"
    time = TIME[::10]
    with open(path, "w") as handle:
        handle.write("time v(ck1g) v(ph0) v(ph180)\n")
        for row in zip(time, clock(time, 1e-9, 0.45e-9), clock(time, 1.8e-9, 0.5e-9), np.zeros_like(time)):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    with pytest.raises(MeasurementError):
        dcc.final(str(path), 1.8, 5e-9)


def test_run_ending_early_fails(tmp_path):
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.5)
    with pytest.raises(MeasurementError):
        dcc.final(str(wave), 1.8, 20e-9)
    with pytest.raises(MeasurementError, match="need 8"):
        dcc.final(str(wave), 1.8, 10e-9)


def test_final_averages_a_ck250_period(tmp_path):
    # the spacing steps through 49.8, 50.0, 50.2, 50.0 % with the CK250 phase
    pattern = (0.498, 0.500, 0.502, 0.500)
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: pattern[int(round(rise / PERIOD)) % 4])
    result = dcc.final(str(wave), 1.8, 5e-9)
    assert result["spacing_pct"] == pytest.approx(50.0, abs=0.02)
    assert result["spacing_spread_pct"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("plan", ["tests/cases/dcc_plan_garbled.txt", "tests/cases/dcc_plan_no_top.txt"])
def test_bad_plan_fails(plan):
    with pytest.raises(MeasurementError):
        dcc.read_plan(plan)


def test_command_exits_nonzero_on_garbled_input(tmp_path, capsys):
    status = dcc.main(["curve", "tests/cases/dcc_wave_short_row.txt", "tests/cases/dcc_plan_no_top.txt",
                       "--vdd", "1.8", "--table", str(tmp_path / "duty.txt")])
    assert status == 1
    assert not (tmp_path / "duty.txt").exists()


def test_lost_pulse_fails(tmp_path):
    path = tmp_path / "final.txt"
    time = TIME
    ph0 = clock(time, 1.8e-9, 0.5e-9)
    ph0[(time > 13.5e-9) & (time < 14.6e-9)] = 0.0
    ph180 = clock(time, 1.8e-9 + 0.5e-9, 0.5e-9)
    with open(path, "w") as handle:
        handle.write("time v(ck1g) v(ph0) v(ph180)\n")
        for row in zip(time, clock(time, 1e-9, 0.45e-9), ph0, ph180):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    with pytest.raises(MeasurementError, match="period"):
        dcc.final(str(path), 1.8, 5e-9)
