import os
import subprocess

import numpy as np
import pytest

from meas import MeasurementError
from meas import dcc
from meas.wave import read_wrdata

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
    # code 0 at 44 %, code 32 at 50 % and code 63 at 56 %
    wave = write_wave(tmp_path / "curve.txt", TIME,
                      lambda rise: 0.44 if rise < 6e-9 else (0.50 if rise < 11e-9 else 0.56))
    plan = write_plan(tmp_path / "plan.txt", [(0, 0.0, 6e-9), (32, 6e-9, 11e-9), (63, 11e-9, 16e-9)])
    codes, duty, drift, lost, settled_codes = dcc.curve(str(wave), str(plan), 1.8)
    assert codes == [0, 32, 63]
    assert lost == []
    assert duty == pytest.approx([44.0, 50.0, 56.0], abs=0.02)
    assert drift < 0.01
    table = dcc.table(codes, duty)
    assert len(table) == 64
    assert table[0] == pytest.approx(44.0, abs=0.02)
    assert table[63] == pytest.approx(56.0, abs=0.02)
    assert table[16] == pytest.approx(47.0, abs=0.02)


def test_table_follows_the_end_segments():
    table = dcc.table([10, 20, 30], [40.0, 45.0, 52.0])
    assert table[0] == pytest.approx(35.0)
    assert table[63] == pytest.approx(52.0 + 33 * 0.7)
    assert np.all(np.diff(table) > 0)
    assert dcc.table([10, 20, 30], [10.0, 40.0, 90.0])[63] == pytest.approx(99.0)


def test_curve_transient_after_a_change_is_not_read(tmp_path):
    # the first two periods of code 32 dip to 30 %, then it holds 50 %
    def spacing(rise):
        if rise < 6e-9:
            return 0.44
        return 0.30 if rise < 8e-9 else 0.50
    wave = write_wave(tmp_path / "curve.txt", TIME, spacing)
    plan = write_plan(tmp_path / "plan.txt", [(0, 0.0, 6e-9), (32, 6e-9, 11e-9), (63, 11e-9, 16e-9)])
    codes, duty, drift, lost, settled_codes = dcc.curve(str(wave), str(plan), 1.8)
    assert duty[1] == pytest.approx(50.0, abs=0.02)


def test_table_file_has_every_code(tmp_path):
    path = tmp_path / "duty.txt"
    dcc.write_table(path, dcc.table([0, 32, 63], [45.0, 50.0, 55.0]), [0, 32, 63])
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(64))
    assert float(rows[32][1]) == pytest.approx(50.0)


# WORST OF THE WINDOWS, BOTH ORDERS
THREE = [(0, 0.0, 6e-9), (32, 6e-9, 11e-9), (63, 11e-9, 16e-9)]


def rising_base(rise):
    return 0.45 if rise < 6e-9 else (0.50 if rise < 11e-9 else 0.55)


@pytest.mark.parametrize("late_code", [0, 63])
def test_drift_is_the_larger_of_the_windows(tmp_path, late_code):
    # the window of late_code still moves by 0.03 % a period, the others are flat
    def spacing(rise):
        drifting = rise < 6e-9 if late_code == 0 else rise >= 11e-9
        return rising_base(rise) + (3e-4 * (rise / PERIOD) if drifting else 0.0)
    wave = write_wave(tmp_path / "curve.txt", TIME, spacing)
    plan = write_plan(tmp_path / "plan.txt", THREE)
    codes, duty, drift, lost, settled_codes = dcc.curve(str(wave), str(plan), 1.8)
    assert drift == pytest.approx(0.03, abs=0.005)


def test_unsettled_code_fails(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", TIME, lambda rise: rising_base(rise) + 1e-3 * (rise / PERIOD))
    plan = write_plan(tmp_path / "plan.txt", THREE)
    with pytest.raises(MeasurementError, match="not settled"):
        dcc.curve(str(wave), str(plan), 1.8)


# CODES THAT LOSE PULSES
FIVE = [(0, 0.0, 4.5e-9), (16, 4.5e-9, 9e-9), (32, 9e-9, 13.5e-9), (48, 13.5e-9, 18e-9), (63, 18e-9, 22.5e-9)]
LONG = np.arange(0, 23e-9, 1e-12)


def five_base(rise):
    return 0.40 + 0.05 * sum(rise >= window[1] for window in FIVE[1:])


def silence(path, start, stop):
    """Holds ph0 and ph180 low between start and stop, as when the adjuster's output stops."""
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if start <= float(fields[0]) <= stop:
            fields[2] = fields[3] = "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("end", ["low", "high"])
def test_end_code_without_pulses_is_left_out(tmp_path, end):
    wave = write_wave(tmp_path / "curve.txt", LONG, five_base)
    if end == "low":
        silence(wave, 0.0, 4.5e-9)
    else:
        silence(wave, 18e-9, 23e-9)
    plan = write_plan(tmp_path / "plan.txt", FIVE)
    codes, duty, drift, lost, settled_codes = dcc.curve(str(wave), str(plan), 1.8)
    assert lost == ([0] if end == "low" else [63])
    assert codes == ([16, 32, 48, 63] if end == "low" else [0, 16, 32, 48])
    table = dcc.table(codes, duty)
    assert table[32] == pytest.approx(50.0, abs=0.02)
    assert np.all(np.diff(table) > 0)


def test_lost_pulses_early_in_a_window_are_not_read(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", LONG, five_base)
    silence(wave, 4.5e-9, 5.5e-9)
    codes, duty, drift, lost, settled_codes = dcc.curve(str(wave), str(write_plan(tmp_path / "plan.txt", FIVE)), 1.8)
    assert lost == []
    assert duty[1] == pytest.approx(45.0, abs=0.02)


def test_code_without_pulses_between_good_ones_fails(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", LONG, five_base)
    silence(wave, 9e-9, 13.5e-9)
    with pytest.raises(MeasurementError, match="between"):
        dcc.curve(str(wave), str(write_plan(tmp_path / "plan.txt", FIVE)), 1.8)


def test_too_few_codes_with_pulses_fail(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", LONG, five_base)
    silence(wave, 9e-9, 23e-9)
    with pytest.raises(MeasurementError, match="only 2"):
        dcc.curve(str(wave), str(write_plan(tmp_path / "plan.txt", FIVE)), 1.8)


def test_falling_curve_fails(tmp_path):
    wave = write_wave(tmp_path / "curve.txt", LONG, lambda rise: 1.0 - five_base(rise))
    with pytest.raises(MeasurementError, match="does not rise"):
        dcc.curve(str(wave), str(write_plan(tmp_path / "plan.txt", FIVE)), 1.8)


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


# COARSE RUN AND SETTLED RUNS AROUND THE CROSSING
COARSE = [(0, 0.0, 6e-9), (32, 6e-9, 11e-9), (63, 11e-9, 16e-9)]


def moving_coarse(rise):
    """Code 0 settled at 44 %, code 32 still rising through 49 %, code 63 at 56 %."""
    if rise < 6e-9:
        return 0.44
    return 0.48 + 2e-3 * (rise - 6e-9) / PERIOD if rise < 11e-9 else 0.56


def test_coarse_codes_are_read_unsettled_and_refined_ones_replace_them(tmp_path):
    coarse = (str(write_wave(tmp_path / "coarse.txt", TIME, moving_coarse)),
              str(write_plan(tmp_path / "coarse_plan.txt", COARSE)))
    with pytest.raises(MeasurementError, match="not settled"):
        dcc.curve(*coarse, 1.8)
    codes, duty, drift, lost, settled_codes = dcc.curve(*coarse, 1.8, coarse=True)
    assert codes == [0, 32, 63]
    assert settled_codes == [0]
    assert duty[1] == pytest.approx(48.8, abs=0.05)
    refined = (str(write_wave(tmp_path / "fine.txt", TIME, lambda rise: 0.49 if rise < 9e-9 else 0.515)),
               str(write_plan(tmp_path / "fine_plan.txt", [(32, 0.0, 9e-9), (40, 9e-9, 16e-9)])))
    codes, duty, drift, lost, settled_codes = dcc.curve(*coarse, 1.8, [refined])
    assert codes == [0, 32, 40, 63]
    assert settled_codes == [0, 32, 40]
    assert duty == pytest.approx([44.0, 49.0, 51.5, 56.0], abs=0.02)


def test_refined_code_without_pulses_fails(tmp_path):
    coarse = (str(write_wave(tmp_path / "coarse.txt", TIME, moving_coarse)),
              str(write_plan(tmp_path / "coarse_plan.txt", COARSE)))
    wave = write_wave(tmp_path / "fine.txt", TIME, lambda rise: 0.49 if rise < 9e-9 else 0.515)
    silence(wave, 9e-9, 16e-9)
    refined = (str(wave), str(write_plan(tmp_path / "fine_plan.txt", [(32, 0.0, 9e-9), (40, 9e-9, 16e-9)])))
    with pytest.raises(MeasurementError, match="code 40 loses pulses"):
        dcc.curve(*coarse, 1.8, [refined])


@pytest.mark.parametrize("duty, where", [([44.0, 50.0, 56.0], 32.0), ([51.0, 55.0, 60.0], 0.0),
                                         ([30.0, 40.0, 49.0], 63.0)])
def test_crossing_of_half(duty, where):
    assert dcc.crossing([0, 32, 63], duty) == pytest.approx(where)


@pytest.mark.parametrize("duty, reach, settled_codes, expected", [
    ([40.0, 46.0, 53.0, 58.0], 4.0, [0], [32, 40, 48]),       # crossing near code 37.7
    ([40.0, 46.0, 53.0, 58.0], 1.0, [0, 24, 32, 40], []),
    ([40.0, 49.8, 53.0, 58.0], 1.0, [0, 32, 40], [24]),       # crossing just above code 24
    ([51.0, 53.0, 55.0, 58.0], 4.0, [0], [8]),                # never crosses: code 0 and its segment
    ([30.0, 35.0, 40.0, 45.0], 4.0, [0], [56, 63]),
])
def test_next_codes_cover_the_crossing(duty, reach, settled_codes, expected):
    assert dcc.next_codes([0, 24, 48, 63], duty, settled_codes, reach) == expected


def test_partial_plan_reads_only_when_allowed():
    with pytest.raises(MeasurementError, match="from 0 to 63"):
        dcc.read_plan("tests/cases/dcc_plan_partial.txt")
    assert [window[0] for window in dcc.read_plan("tests/cases/dcc_plan_partial.txt", whole=False)] == [40, 48, 56]


def test_next_command_prints_the_codes(tmp_path, capsys):
    wave = write_wave(tmp_path / "coarse.txt", TIME, moving_coarse)
    plan = write_plan(tmp_path / "coarse_plan.txt", COARSE)
    assert dcc.main(["next", str(wave), str(plan), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.strip() == "next_codes = 32 40 48"
    assert dcc.main(["next", str(wave), "--vdd", "1.8"]) == 1


# BENCH SCRIPT
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DUTY_IN")


@pytest.mark.parametrize("arguments", [["extra"], []])
def test_bench_prints_its_usage_and_fails(arguments):
    environment = {name: value for name, value in os.environ.items() if name not in SETTINGS}
    result = subprocess.run(["tclsh", "benches/dcc.tcl", *arguments], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "usage: tclsh benches/dcc.tcl" in result.stderr


# MONITOR LATCH AND THE REPLAYED PERIOD
LATCH_NAMES = "time v(ck1g) v(ph0) v(ph180) v(xclock.dcm_high) v(xclock.dcm_low)"


def write_latch_wave(path, time, spacing, window, ph180_level=None):
    """Tree ends with a fixed spacing, and the monitor latch set 60 ps after ph0 rises and reset
    window later (fractions of the period); ph180_level replaces ph180 where given."""
    ck1g = clock(time, 1e-9, 0.45e-9)
    ph0 = clock(time, 1.8e-9, 0.5e-9)
    ph180 = clock(time, 1.8e-9 + spacing * PERIOD, 0.5e-9) if ph180_level is None else ph180_level
    high = clock(time, 1.86e-9, window * PERIOD)
    low = 1.8 - high
    with open(path, "w") as handle:
        handle.write(LATCH_NAMES + "\n")
        for row in zip(time, ck1g, ph0, ph180, high, low):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return path


def test_latch_windows_read_the_set_time():
    time = TIME
    high = clock(time, 1.86e-9, 0.472e-9)
    windows = dcc.latch_windows(time, high, 1.8 - high, PERIOD, 5e-9, 15e-9)
    assert windows == pytest.approx([47.2] * len(windows), abs=0.02)
    assert len(windows) == 9


def test_latch_windows_swapped_read_the_other_side():
    time = TIME
    high = clock(time, 1.86e-9, 0.472e-9)
    windows = dcc.latch_windows(time, 1.8 - high, high, PERIOD, 5e-9, 15e-9)
    assert windows == pytest.approx([52.8] * len(windows), abs=0.02)


def test_latch_that_never_moves_fails():
    with pytest.raises(MeasurementError, match="never differ"):
        dcc.latch_windows(TIME, np.full_like(TIME, 0.9), np.full_like(TIME, 0.9), PERIOD, 0.0, 15e-9)


def test_final_reads_the_latch_window_beside_the_spacing(tmp_path):
    wave = write_latch_wave(tmp_path / "final.txt", TIME, 0.503, 0.505)
    result = dcc.final(str(wave), 1.8, 5e-9)
    assert result["spacing_pct"] == pytest.approx(50.3, abs=0.02)
    assert result["latch_window_pct"] == pytest.approx(50.5, abs=0.02)


def replayed(path, after):
    return dcc.replay(read_wrdata(str(path), required=dcc.COLUMNS + dcc.LATCH_COLUMNS), 1.8, after, PERIOD)


def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines[1:])
    body = text[:text.index(")")].split()
    values = [float(value) for value in body]
    return np.array(values[0::2]), np.array(values[1::2])


def test_replay_repeats_one_period_on_flat_levels(tmp_path):
    wave = write_latch_wave(tmp_path / "final.txt", TIME, 0.503, 0.505)
    lines, figures = replayed(wave, 5e-9)
    # the last ph0 rise with a whole period after it is at 14.8 ns
    assert figures["replay_start_ns"] == pytest.approx(14.55, abs=0.01)
    assert figures["replay_latch_window_pct"] == pytest.approx(50.5, abs=0.02)
    assert lines[0] == "vph0 ph0 0 PWL("
    assert lines[-1] == "+ ) r=0"
    start = len(lines) // 2
    assert lines[start] == "vph180 ph180 0 PWL("
    times, levels = pwl_points(lines[:start])
    assert times[0] == 0.0 and times[-1] == pytest.approx(1e-9)
    assert levels[0] == levels[-1] == pytest.approx(0.0, abs=1e-6)
    assert np.all(np.diff(times) > 0)
    # ph0 rises a quarter period into the replay, at mid supply
    assert np.interp(0.25e-9, times, levels) == pytest.approx(0.9, abs=0.05)
    times, levels = pwl_points(lines[start:])
    assert levels[0] == pytest.approx(1.8, abs=1e-6)


def test_replay_of_a_moving_level_fails(tmp_path):
    wave = write_latch_wave(tmp_path / "final.txt", TIME, 0.503, 0.505, ph180_level=np.linspace(0, 1.8, len(TIME)))
    with pytest.raises(MeasurementError, match="ph180 moves"):
        replayed(wave, 5e-9)


def test_replay_needs_the_latch_columns(tmp_path):
    wave = write_wave(tmp_path / "final.txt", TIME, lambda rise: 0.5)
    with pytest.raises(MeasurementError, match="missing columns"):
        dcc.final(str(wave), 1.8, 5e-9, replay_path=str(tmp_path / "replay.sp"))


def test_replay_after_the_end_fails(tmp_path):
    wave = write_latch_wave(tmp_path / "final.txt", TIME, 0.503, 0.505)
    with pytest.raises(MeasurementError, match="no whole ph0 period"):
        replayed(wave, 15.5e-9)


# THE MONITOR'S TABLE
SPACING = list(40.0 + 20.0 * np.arange(64) / 63)


def test_monitor_table_moves_the_spacing_by_the_offset():
    values = dcc.monitor_table(SPACING, {10: SPACING[10] + 0.3})
    assert values[10] == pytest.approx(SPACING[10] + 0.3)
    assert values[0] == pytest.approx(SPACING[0] + 0.3)
    assert values[63] == pytest.approx(SPACING[63] + 0.3)


def test_monitor_table_takes_the_nearest_reading_on_each_side():
    low, high = {4: SPACING[4] - 0.2, 40: SPACING[40] + 0.4}.items()
    for readings in ({low[0]: low[1], high[0]: high[1]}, {high[0]: high[1], low[0]: low[1]}):
        values = dcc.monitor_table(SPACING, readings)
        assert values[0] == pytest.approx(SPACING[0] - 0.2)
        assert values[21] == pytest.approx(SPACING[21] - 0.2)
        assert values[23] == pytest.approx(SPACING[23] + 0.4)
        assert values[40] == pytest.approx(SPACING[40] + 0.4)


@pytest.mark.parametrize("readings, message", [({}, "no monitor reading"), ({64: 50.0}, "outside"),
                                               ({3: 80.0, 4: 40.0}, "does not rise")])
def test_monitor_table_bad_readings_fail(readings, message):
    with pytest.raises(MeasurementError, match=message):
        dcc.monitor_table(SPACING, readings)


def test_monitor_command_writes_the_table(tmp_path, capsys):
    table = tmp_path / "duty.txt"
    dcc.write_table(table, SPACING, [0, 63])
    out = tmp_path / "monitor.txt"
    assert dcc.main(["monitor", "--table", str(table), "--reading", f"10={SPACING[10] + 0.25:.5f}",
                     "--out", str(out)]) == 0
    assert "monitor_offset_code10_pct = 0.2500" in capsys.readouterr().out
    assert dcc.read_duty_table(str(out))[0] == pytest.approx(SPACING[0] + 0.25, abs=1e-4)


@pytest.mark.parametrize("reading", ["10=abc", "ten=50", "10"])
def test_monitor_command_refuses_a_garbled_reading(tmp_path, reading):
    table = tmp_path / "duty.txt"
    dcc.write_table(table, SPACING, [0, 63])
    assert dcc.main(["monitor", "--table", str(table), "--reading", reading, "--out", str(tmp_path / "m.txt")]) == 1
    assert not (tmp_path / "m.txt").exists()


def test_duty_table_with_a_missing_code_fails(tmp_path):
    table = tmp_path / "duty.txt"
    dcc.write_table(table, SPACING, [0, 63])
    lines = [line for line in table.read_text().splitlines() if not line.startswith("17 ")]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="63 codes"):
        dcc.read_duty_table(str(table))


def test_garbled_duty_table_fails(tmp_path):
    table = tmp_path / "duty.txt"
    table.write_text("# code duty_pct\n0 40.0\n1 forty\n")
    with pytest.raises(MeasurementError, match="line 3"):
        dcc.read_duty_table(str(table))


def test_final_command_writes_the_replay_beside_its_figures(tmp_path, capsys):
    wave = write_latch_wave(tmp_path / "final.txt", TIME, 0.503, 0.505)
    sources = tmp_path / "replay.sp"
    assert dcc.main(["final", str(wave), "--vdd", "1.8", "--after", "5e-9", "--replay", str(sources)]) == 0
    out = capsys.readouterr().out
    assert "spacing_pct = 50.3" in out
    assert "replay_latch_window_pct = 50.5" in out
    lines = sources.read_text().splitlines()
    assert lines[0] == "vph0 ph0 0 PWL(" and lines[-1] == "+ ) r=0"
