import shutil
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.crossed import BLOCKS, Limit, farthest, judge, main, phase_skew, read_crossings, worst_edge

CASES = Path(__file__).parent / "cases" / "crossed"


def rows_by_block(rows):
    return {(corner, block): (judged, result, error) for corner, block, judged, result, error in rows}


def limit(block, label):
    for name, _, limits in BLOCKS:
        if name == block:
            return next(item for item in limits if item.label == label)
    raise KeyError(block)


@pytest.fixture
def outputs(tmp_path):
    folder = tmp_path / "out"
    shutil.copytree(CASES, folder)
    return folder


def test_known_figures_against_budgets():
    crossings = read_crossings(CASES / "crossed_corners.txt")
    rows, cpu = judge(CASES, crossings, ["x1", "x5"], ["rx_term", "ctle_ac"])
    table = rows_by_block(rows)
    judged, result, _ = table["x1", "rx_pad"]
    assert judged[0][1] == pytest.approx(208.2) and result == "miss"
    judged, result, _ = table["x5", "rx_term"]
    assert judged[0][1] == pytest.approx(57.10) and result == "miss"
    assert table["x1", "rx_term"][1] == "pass"
    assert cpu["ctle_ac", "x5"] == pytest.approx(1.0)


def test_power_at_tt_is_judged_only_at_tt():
    crossings = read_crossings(CASES / "crossed_corners.txt")
    rows, _ = judge(CASES, crossings, ["x1", "x5"], ["ctle_ac"])
    table = rows_by_block(rows)
    power_x1 = [item for item in table["x1", "ctle"][0] if item[0].label == "power"][0]
    power_x5 = [item for item in table["x5", "ctle"][0] if item[0].label == "power"][0]
    assert power_x1[2] is None and table["x1", "ctle"][1] == "pass"
    assert power_x5[1] == pytest.approx(4.65) and power_x5[2] is False
    assert table["x5", "ctle"][1] == "miss"


def test_leg_farthest_from_50_ohm_in_either_order():
    assert farthest([49.0, 57.5], 50.0) == 57.5
    assert farthest([57.5, 49.0], 50.0) == 57.5
    assert farthest([44.0, 53.0], 50.0) == 44.0
    assert farthest([53.0, 44.0], 50.0) == 44.0


def test_slowest_edge_and_phase_skew_sign():
    edges = {"ph0_rise_ps": 40.0, "ph0_fall_ps": 61.0, "ph180_rise_ps": 55.0, "ph180_fall_ps": 30.0}
    assert worst_edge(edges) == 61.0
    swapped = {"ph0_rise_ps": 61.0, "ph0_fall_ps": 40.0, "ph180_rise_ps": 30.0, "ph180_fall_ps": 55.0}
    assert worst_edge(swapped) == 61.0
    assert phase_skew({"high_time_ns": 0.512, "ph0_high_ns": 0.500}) == pytest.approx(12.0)
    assert phase_skew({"high_time_ns": 0.500, "ph0_high_ns": 0.512}) == pytest.approx(-12.0)
    skew = limit("clk_buf", "ph180 rise after ph0 fall")
    assert skew.judge({"high_time_ns": 0.500, "ph0_high_ns": 0.512}, "ss")[1] is False
    assert skew.judge({"high_time_ns": 0.503, "ph0_high_ns": 0.495}, "ss")[1] is True


def test_kickback_takes_the_larger_size_in_either_order():
    kick = limit("slicer", "kickback, common mode")
    assert kick.judge({"kick_cm_mv_10": 6.0, "kick_cm_mv_200": 2.0}, "ss") == (6.0, False)
    assert kick.judge({"kick_cm_mv_10": 2.0, "kick_cm_mv_200": 6.0}, "ss") == (6.0, False)


def test_clock_path_row_from_printed_figures():
    crossings = read_crossings(CASES / "crossed_corners.txt")
    rows, cpu = judge(CASES, crossings, ["x1"], ["clock_delay"])
    judged, result, _ = rows_by_block(rows)["x1", "clk_buf"]
    values = {item[0].label: item[1] for item in judged}
    assert values["slowest edge"] == pytest.approx(63.5)
    assert values["ph180 rise after ph0 fall"] == pytest.approx(8.0)
    assert values["x unwrapped"] == pytest.approx(0.74)
    assert result == "miss"


def test_flat_dca_step_is_a_miss():
    step = Limit("smallest step", "%", lambda f: f["step_min_pct"], low=0, strict=True)
    assert step.judge({"step_min_pct": 0.0}, "tt")[1] is False
    assert step.judge({"step_min_pct": 0.05}, "tt")[1] is True


def test_failed_r1_row_is_still_judged():
    crossings = read_crossings(CASES / "crossed_corners.txt")
    rows, cpu = judge(CASES, crossings, ["x1"], ["review_r1"])
    judged, result, error = rows_by_block(rows)["x1", "tspc_dff"]
    assert error is None and result == "miss"
    assert {item[0].label: item[1] for item in judged}["load setup"] == pytest.approx(0.254)
    assert cpu["review_r1", "x1"] == pytest.approx(160.0)


def test_stopped_bench_gives_no_result_and_fails(outputs, capsys):
    (outputs / "ctle_ac_x1.cpu").write_text("status = 1\ncpu_s = 0.4\n")
    (outputs / "ctle_ac_x1.txt").write_text("ctle_ac: ngspice reported 'Timestep too small'\n")
    code = main(["--outputs", str(outputs), "--table", str(outputs / "crossed_corners.txt"),
                 "--corners", "x1", "--benches", "ctle_ac"])
    assert code == 1
    assert "no result" in capsys.readouterr().out


def test_all_pass_returns_zero_and_writes_rst(outputs, tmp_path):
    rst = tmp_path / "table.rst.inc"
    code = main(["--outputs", str(outputs), "--table", str(outputs / "crossed_corners.txt"),
                 "--corners", "x1", "--benches", "ctle_ac", "--rst", str(rst)])
    assert code == 0
    assert "peaking at 1 GHz 7.63 dB (6 to 9)" in rst.read_text()
    code = main(["--outputs", str(outputs), "--table", str(outputs / "crossed_corners.txt"),
                 "--corners", "x1", "--benches", "rx_term", "--rst", str(rst)])
    assert code == 1
    assert "C leg with switch **208.2** fF" in rst.read_text()


def test_missing_cpu_file_fails(outputs):
    (outputs / "rx_term_x1.cpu").unlink()
    crossings = read_crossings(outputs / "crossed_corners.txt")
    with pytest.raises(MeasurementError):
        judge(outputs, crossings, ["x1"], ["rx_term"])


def test_garbled_row_fails(outputs):
    (outputs / "rx_term_x1.txt").write_text("x1 49.15 49.15 47.72 31.70\n")
    crossings = read_crossings(outputs / "crossed_corners.txt")
    with pytest.raises(MeasurementError):
        judge(outputs, crossings, ["x1"], ["rx_term"])
    (outputs / "rx_term_x1.txt").write_text("x1 49.15 49.15 47.72 31.70 24.61 104.0 ?? 1.146\n")
    with pytest.raises(MeasurementError):
        judge(outputs, crossings, ["x1"], ["rx_term"])


def test_missing_figure_fails(outputs):
    text = (outputs / "clock_delay_x1.txt").read_text().replace("x_unwrapped_ns = 0.7400\n", "")
    (outputs / "clock_delay_x1.txt").write_text(text)
    crossings = read_crossings(outputs / "crossed_corners.txt")
    with pytest.raises(MeasurementError):
        judge(outputs, crossings, ["x1"], ["clock_delay"])


def test_garbled_crossing_table_fails(tmp_path):
    table = tmp_path / "crossed_corners.txt"
    table.write_text("x1 ss -40 1.71 typical\n")
    with pytest.raises(MeasurementError):
        read_crossings(table)
    table.write_text("# nothing\n")
    with pytest.raises(MeasurementError):
        read_crossings(table)
