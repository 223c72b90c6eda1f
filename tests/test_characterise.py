import copy
import json
import os
import re

import numpy as np
import pytest

from meas import MeasurementError
from meas import characterise as char

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def square(time, first_edge, period, high, edge=20e-12):
    """Clock with linear edges whose mid-supply crossings fall exactly on the given instants."""
    phase = np.mod(time - first_edge + 0.25 * period, period) - 0.25 * period
    level = np.clip(np.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0.0, 1.0)
    return np.where(time > first_edge - edge, VDD * level, 0.0)


# WAVE FILES
def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        char.read_columns(case("wrdata_garbled.txt"))
    with pytest.raises(MeasurementError):
        char.read_columns(case("wrdata_nan.txt"))
    with pytest.raises(MeasurementError):
        char.read_columns(str(tmp_path / "absent.txt"))
    with pytest.raises(MeasurementError):
        char.read_columns(case("wrdata_good.txt"), required=("v(ctle_p)",))


# PULSE RESPONSE
def test_pulse_response_removes_the_baseline_and_starts_at_the_launch():
    time = np.linspace(0, 14e-9, 2801)
    launch = 1e-9
    shape = 0.25 * np.exp(-(((time - launch - 9e-9) / 0.2e-9) ** 2))
    columns = {"time": time, "v(ctle_p)": 1.5 + 0.5 * shape + 0.004, "v(ctle_n)": 1.5 - 0.5 * shape}
    response = char.pulse_response(columns, launch, 12e-9)
    assert len(response) == 12001
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[9000] == pytest.approx(0.25, abs=1e-3)
    assert response[9200] == pytest.approx(0.25 * np.exp(-1), abs=1e-3)
    assert response[8800] == pytest.approx(0.25 * np.exp(-1), abs=1e-3)


def test_pulse_run_too_short_or_noisy_before_the_launch_fails():
    time = np.linspace(0, 10e-9, 1001)
    columns = {"time": time, "v(ctle_p)": 1.5 + 0 * time, "v(ctle_n)": 1.5 + 0 * time}
    with pytest.raises(MeasurementError):
        char.pulse_response(columns, 1e-9, 12e-9)
    time = np.linspace(0, 14e-9, 1401)
    columns = {"time": time, "v(ctle_p)": 1.5 + 0.01 * np.sin(time * 1e10), "v(ctle_n)": 1.5 + 0 * time}
    with pytest.raises(MeasurementError):
        char.pulse_response(columns, 1e-9, 12e-9)


def test_pulse_figures_take_the_peak_and_the_other_cursors():
    response = np.zeros(6001)
    response[2000] = 0.2
    response[2500] = -0.03
    response[1500] = 0.01
    response[3000] = 0.005
    figures = char.pulse_figures(response)
    assert figures["h0_v"] == pytest.approx(0.2)
    assert figures["isi_v"] == pytest.approx(0.045)
    assert figures["peak_s"] == pytest.approx(2e-9)


# DAC THRESHOLDS
def test_thresholds_follow_the_trip_points_at_every_code():
    sweep = char.dac_sweep(char.read_columns(case("characterise_dac_sweep.txt")))
    with open(case("characterise_trip_good.log")) as handle:
        text = handle.read()
    curve = char.thresholds(sweep, char.read_trips(text), char.read_estimates(text))
    codes = np.arange(256)
    assert np.allclose(curve, 1.1 * 2.75e-3 * (codes - 128) + 0.002, atol=1e-9)
    assert char.interpolation_error(char.read_trips(text)) == pytest.approx(0.0, abs=1e-9)


def test_dac_inputs_that_are_incomplete_or_garbled_fail():
    with pytest.raises(MeasurementError):
        char.dac_sweep(char.read_columns(case("characterise_dac_repeated_code.txt")))
    for name in ("characterise_trip_garbled.log", "characterise_trip_nan.log"):
        with open(case(name)) as handle, pytest.raises(MeasurementError):
            char.read_trips(handle.read())
    sweep = char.dac_sweep(char.read_columns(case("characterise_dac_sweep.txt")))
    with open(case("characterise_trip_good.log")) as handle:
        text = handle.read()
    trips = char.read_trips(text)
    estimates = char.read_estimates(text)
    with open(case("characterise_trip_no_ends.log")) as handle:
        with pytest.raises(MeasurementError):
            char.thresholds(sweep, char.read_trips(handle.read()), estimates)
    with pytest.raises(MeasurementError):
        char.thresholds(2 * sweep, trips, estimates)
    with pytest.raises(MeasurementError, match="middle of three"):
        char.thresholds(sweep, trips, dict(estimates, e_lo=100))
    with pytest.raises(MeasurementError, match="e_mid"):
        char.thresholds(sweep, trips, dict(estimates, e_mid=120))
    with pytest.raises(MeasurementError, match="spans"):
        char.thresholds(sweep, [trip[:3] + (0.01,) if trip[0] == 65 else trip for trip in trips], estimates)
    with pytest.raises(MeasurementError):
        char.read_estimates("trip 0 -0.352 -0.3852 4.7e-05\n")


# DECISION INSTANTS
def decision_columns(instant, offsets, step_time=20e-12):
    """Clock edges every ns from 2 ns; input steps once a cycle at the given offsets."""
    time = np.arange(0, 2e-9 + len(offsets) * 1e-9 + 1e-9, 1e-12)
    clock = square(time, 2e-9, 1e-9, 0.5e-9)
    signal = np.full(time.shape, -0.01)
    decision = np.zeros(time.shape)
    for cycle, offset in enumerate(offsets):
        edge = 2e-9 + cycle * 1e-9
        step = edge + offset
        rising = (time > step - step_time / 2) & (time < step + step_time / 2)
        signal[rising] = -0.01 + 0.02 * (time[rising] - step + step_time / 2) / step_time
        signal[(time >= step + step_time / 2) & (time < edge + 0.4e-9)] = 0.01
        if offset < instant:
            decision[(time > edge + 0.3e-9) & (time < edge + 1.1e-9)] = VDD
    return time, clock, signal, decision


def test_decision_delay_lies_between_the_latest_one_and_the_earliest_zero():
    offsets = np.arange(0, 64e-12, 4e-12)
    time, clock, signal, decision = decision_columns(27e-12, offsets)
    instant, gap, count = char.decision_delay(time, clock, [signal], [decision], VDD / 2)
    assert instant == pytest.approx(26e-12, abs=0.5e-12)
    assert gap == pytest.approx(4e-12, abs=0.5e-12)
    assert count == len(offsets)


def test_decision_delay_pools_slicers_in_either_order():
    early = decision_columns(31e-12, np.arange(0, 60e-12, 6e-12))
    late = decision_columns(31e-12, np.arange(3e-12, 63e-12, 6e-12))
    forward = char.decision_delay(early[0], early[1], [early[2], late[2]], [early[3], late[3]], VDD / 2)
    backward = char.decision_delay(early[0], early[1], [late[2], early[2]], [late[3], early[3]], VDD / 2)
    assert forward == backward
    assert forward[0] == pytest.approx(31.5e-12, abs=0.5e-12)


def test_decision_delay_needs_a_bracket_and_no_overlap():
    time, clock, signal, decision = decision_columns(80e-12, np.arange(0, 64e-12, 4e-12))
    with pytest.raises(MeasurementError):
        char.decision_delay(time, clock, [signal], [decision], VDD / 2)
    time, clock, signal, decision = decision_columns(30e-12, np.arange(0, 64e-12, 4e-12))
    first_cycle = (time > 2.3e-9) & (time < 3.1e-9)
    decision[first_cycle] = 0.0
    with pytest.raises(MeasurementError):
        char.decision_delay(time, clock, [signal], [decision], VDD / 2)


# CLOCK PATH
def clock_columns(ph0=0.8e-9, spacing=0.513e-9, high=0.507e-9, retimer=0.71e-9, ck250=0.135e-9):
    time = np.arange(0, 14e-9, 1e-12)
    return {
        "time": time,
        "v(ck1g)": square(time, 1e-9, 1e-9, 0.5e-9),
        "v(ph0)": square(time, 1e-9 + ph0, 1e-9, 0.5e-9),
        "v(ph180)": square(time, 1e-9 + ph0 + spacing, 1e-9, 0.5e-9),
        "v(xclock.dca_out)": square(time, 1e-9 + ph0 - 0.15e-9, 1e-9, high),
        "v(xclock.sample0)": square(time, 1e-9 + retimer, 1e-9, 0.5e-9),
        "v(ck250)": square(time, 1e-9, 4e-9, 2e-9),
        "v(xclock.ck250_buf)": square(time, 1e-9 + ck250, 4e-9, 2e-9),
    }


def test_clock_delays_keep_each_phase_apart():
    record, spacing, high = char.clock_delays(clock_columns(), VDD, 32)
    assert record["ck1g_pin_s"] == pytest.approx(1e-9, abs=1e-12)
    assert record["ph0_delay_s"] == pytest.approx(0.8e-9, abs=1e-12)
    assert record["ph180_delay_s"] == pytest.approx(1.313e-9, abs=1e-12)
    assert record["retimer_delay_s"] == pytest.approx(0.71e-9, abs=1e-12)
    assert record["ck250_data_delay_s"] == pytest.approx(0.135e-9, abs=1e-12)
    assert spacing == pytest.approx(0.513e-9, abs=1e-12)
    assert high == pytest.approx(0.507e-9, abs=1e-12)
    swapped = char.clock_delays(clock_columns(spacing=0.487e-9), VDD, 32)[0]
    assert swapped["ph180_delay_s"] == pytest.approx(1.287e-9, abs=1e-12)


def test_clock_delay_past_a_period_stays_unwrapped():
    record = char.clock_delays(clock_columns(ph0=1.02e-9, retimer=0.93e-9), VDD, 0)[0]
    assert record["ph0_delay_s"] == pytest.approx(1.02e-9, abs=1e-12)
    assert record["ph180_delay_s"] == pytest.approx(1.533e-9, abs=1e-12)


# DCA DUTY
MEASURED = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def dca_columns(spacings, codes=MEASURED, first=10.7e-9, hold=5e-9, delay=0.8e-9, unsettled=None):
    """ph0 rises delay after each input rise and ph180 spacings[index] after ph0, code codes[index] in turn."""
    stop = first + (len(codes) - 1) * hold
    time = np.arange(0, stop, 1e-12)
    source = square(time, 1.06e-9, 1e-9, 0.5e-9)
    ph0 = square(time, 1.06e-9 + delay, 1e-9, 0.5e-9)
    ph180 = np.zeros(time.shape)
    for rise in np.arange(1.06e-9, stop, 1e-9):
        index = 0 if rise < first else min(len(codes) - 1, int((rise - first) // hold) + 1)
        spacing = spacings[index]
        if index == unsettled and rise > first + (index - 1) * hold + hold - 2e-9:
            spacing += 2e-12
        edge = rise + delay + spacing
        inside = (time > edge - 0.3e-9) & (time < edge + 0.7e-9)
        ph180[inside] = square(time[inside], edge, 1e-9, 0.5e-9)
    return {"time": time, "v(ck1g_buf)": source, "v(ph0)": ph0, "v(ph180)": ph180}


def test_dca_duty_reads_the_pin_spacing_at_each_measured_code():
    spacings = 0.45e-9 + 3e-12 * np.array(MEASURED)
    duty, drift = char.dca_duty(dca_columns(spacings), VDD, 10.7e-9, 5e-9, MEASURED)
    assert np.allclose(duty, 100 * spacings / 1e-9, atol=2e-3)
    assert duty[0] == pytest.approx(45.0, abs=2e-3)
    assert drift < 0.01


def test_dca_duty_with_the_phases_swapped_reads_the_other_spacing():
    spacings = 0.45e-9 + 3e-12 * np.array(MEASURED)
    columns = dca_columns(spacings)
    columns["v(ph0)"], columns["v(ph180)"] = columns["v(ph180)"], columns["v(ph0)"]
    duty = char.dca_duty(columns, VDD, 10.7e-9, 5e-9, MEASURED)[0]
    assert duty[0] == pytest.approx(55.0, abs=2e-3)
    assert duty[-1] < duty[0]


def test_dca_code_still_moving_fails():
    spacings = 0.45e-9 + 3e-12 * np.array(MEASURED)
    with pytest.raises(MeasurementError, match="not settled"):
        char.dca_duty(dca_columns(spacings, unsettled=4), VDD, 10.7e-9, 5e-9, MEASURED)


def test_duty_curve_meets_the_measured_codes_and_rises():
    duty = 41.0 + 0.3 * np.array(MEASURED) + 0.001 * np.array(MEASURED) ** 1.5
    curve = char.duty_curve(MEASURED, duty)
    assert len(curve) == 64
    assert np.allclose(curve[MEASURED], duty)
    assert np.all(np.diff(curve) > 0)


@pytest.mark.parametrize("codes, duty", [
    ([0, 8, 16, 24, 32, 40, 48, 56], np.linspace(41, 58, 8)),
    ([8, 16, 24, 32, 40, 48, 56, 63], np.linspace(41, 60, 8)),
    ([0, 16, 8, 24, 32, 40, 48, 56, 63], np.linspace(41, 60, 9)),
    ([0, 32, 63], [41.0, 50.0, 60.0]),
    (MEASURED, [41.0, 44.0, 46.0, 45.9, 50.0, 52.0, 54.0, 57.0, 60.0]),
])
def test_duty_curve_that_would_extrapolate_or_reverse_fails(codes, duty):
    with pytest.raises(MeasurementError):
        char.duty_curve(codes, duty)


def deck_codes():
    """The codes that benches/characterise.tcl measures."""
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "characterise.tcl")
    with open(path) as handle:
        found = re.search(r"^set char_dca_codes \{([0-9 ]+)\}$", handle.read(), flags=re.M)
    assert found, "characterise.tcl sets no char_dca_codes"
    return [int(code) for code in found.group(1).split()]


# The curves in tests/cases/dca_curves are full 64-code curves of the extracted adjuster. The
# search keeps the code nearer 50 %, so the curve from the measured codes must stay well within
# half the smallest step of the full curve, and its choice must be as good as the full curve's.
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"])
def test_duty_curve_from_the_measured_codes_follows_the_full_curve(corner):
    full = np.loadtxt(case(f"dca_curves/{corner}.txt"))
    assert np.array_equal(full[:, 0], np.arange(64))
    full = full[:, 1]
    codes = deck_codes()
    curve = char.duty_curve(codes, full[codes])
    assert np.max(np.abs(curve - full)) < 0.03
    step = np.min(np.diff(full))
    for target in np.arange(full[2], full[-3], 0.05):
        kept = int(np.argmin(np.abs(curve - target)))
        assert abs(full[kept] - target) <= np.min(np.abs(full - target)) + 0.06
        assert abs(full[kept] - target) <= 0.5 * step + 0.06


def test_duty_table_reads_as_the_model_writes_it(tmp_path):
    curve = np.linspace(41.23456, 60.65432, 64)
    path = tmp_path / "duty.txt"
    char.write_duty_table(path, curve, "test")
    rows = np.loadtxt(path)
    assert np.array_equal(rows[:, 0], np.arange(64))
    assert np.allclose(rows[:, 1], curve, atol=5e-5)
    assert path.read_text().splitlines()[:2] == ["# test", "# code duty_pct"]


def test_duty_command_writes_the_table_from_the_dca_run(tmp_path):
    spacings = 0.45e-9 + 3e-12 * np.array(MEASURED)
    columns = dca_columns(spacings)
    names = ["time", "v(code)", "v(ck1g_buf)", "v(ph0)", "v(ph180)"]
    write_columns(tmp_path / "dca.txt", names, [columns["time"], np.zeros(len(columns["time"]))]
                  + [columns[name] for name in names[2:]])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dca in out vdd vss\nC0 out vss 2.1f\n.ends\n")
    table = tmp_path / "duty.txt"
    arguments = ["duty", str(tmp_path), "--corner", "tt", "--vdd", "1.8", "--netlist", str(netlist),
                 "--out", str(table), "--dca-first", "10.7e-9", "--dca-hold", "5e-9",
                 "--dca-codes", *[str(code) for code in MEASURED]]
    assert char.main(arguments) == 0
    rows = np.loadtxt(table)
    assert np.allclose(rows[:, 1], 45.0 + 0.3 * np.arange(64), atol=2e-3)
    assert "extracted adjuster" in table.read_text().splitlines()[0]
    assert char.main(arguments[:-1]) == 1


def test_source_follows_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt dca in out vdd vss\nXM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt dca in out vdd vss\nXM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
                         "C0 out vss 2.1f\n.ends\n")
    assert char.netlist_source(str(schematic)) == "schematic"
    assert char.netlist_source(str(extracted)) == "schematic, extracted adjuster"
    with pytest.raises(MeasurementError):
        char.netlist_source(str(tmp_path / "missing.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError):
        char.netlist_source(str(empty))


# RECORD
def good_record():
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0, "source": "schematic", "ui_s": 5e-10,
        "pulse": {"dt_s": 1e-12, "response_v": [0.0] * 12000 + [0.25], "symbol": 3, "launch_s": 0.0},
        "ctle_transfer": {"input_v": list(np.linspace(-0.9, 0.9, 73)), "output_v": list(np.linspace(-0.4, 0.4, 73))},
        "dac": {name: {"codes": list(range(256)), "threshold_v": list(np.linspace(-0.38, 0.38, 256)),
                       "measured_codes": [0, 128, 255], "pin_spread_codes": 6}
                for name in char.SLICERS},
        "slicer": {name: {"decision_delay_s": 25e-12} for name in char.SLICERS},
        "clock": {"dca_code": 32, "period_s": 1e-9, "ck1g_pin_s": 1.025e-9, "ph0_delay_s": 0.8e-9,
                  "ph180_delay_s": 1.31e-9, "retimer_delay_s": 0.71e-9, "ck250_data_delay_s": 0.135e-9},
        "dca": {"codes": list(range(64)), "duty_pct": list(np.linspace(41, 60, 64))},
        "cpu_s": {"front": 30.0},
    }


def test_a_complete_record_passes_and_survives_json():
    record = json.loads(json.dumps(good_record()))
    assert char.validate(record) is record


@pytest.mark.parametrize("change", [
    lambda record: record.pop("clock"),
    lambda record: record["clock"].pop("retimer_delay_s"),
    lambda record: record["dac"].pop("o_lo"),
    lambda record: record["dac"]["e_up"]["threshold_v"].pop(),
    lambda record: record["dac"]["e_mid"]["codes"].reverse(),
    lambda record: record["slicer"]["e_err"].update(decision_delay_s=float("nan")),
    lambda record: record["ctle_transfer"]["input_v"].reverse(),
    lambda record: record["ctle_transfer"].update(input_v=list(np.linspace(-0.4, 0.4, 73))),
    lambda record: record["pulse"].update(response_v=[0.0] * 6000 + [0.25]),
    lambda record: record["pulse"].update(symbol=1),
    lambda record: record["dca"]["duty_pct"].pop(),
    lambda record: record["dca"]["duty_pct"].__setitem__(5, "50"),
    lambda record: record.update(cpu_s={}),
])
def test_a_record_with_a_field_missing_or_wrong_fails(change):
    record = copy.deepcopy(good_record())
    change(record)
    with pytest.raises(MeasurementError):
        char.validate(record)


def test_validate_command_fails_on_a_truncated_file(tmp_path):
    path = tmp_path / "char.json"
    path.write_text(json.dumps(good_record())[:-40])
    assert char.main(["validate", str(path)]) == 1
    path.write_text(json.dumps(good_record()))
    assert char.main(["validate", str(path)]) == 0
