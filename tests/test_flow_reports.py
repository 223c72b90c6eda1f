import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from reports import ReportError, derate_pct, main, read_corner_report, route_violations  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def test_good_report():
    figures = read_corner_report(case("corners_good.rpt"))
    assert figures["cells"] == 7410
    assert figures["core_area_um2"] == pytest.approx(156093.4)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.274)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.580)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.173)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.098)


def test_worst_over_corners_in_both_orders():
    # good: setup worst at slow, hold worst at fast; swapped: the other way round
    good = read_corner_report(case("corners_good.rpt"))
    swapped = read_corner_report(case("corners_worst_swapped.rpt"))
    assert good["setup_slack_ns"] == pytest.approx(0.274)
    assert good["hold_slack_ns"] == pytest.approx(0.098)
    assert swapped["setup_slack_ns"] == pytest.approx(0.150)
    assert swapped["hold_slack_ns"] == pytest.approx(0.052)


@pytest.mark.parametrize("name, message", [
    ("corners_no_fast_hold.rpt", "no 'hold fast' section"),
    ("corners_garbled.rpt", "'0.2.74' is not a number"),
    ("corners_no_paths.rpt", "no path in the 'setup fast' section"),
    ("no_such_report.rpt", "no such report"),
])
def test_bad_reports(name, message):
    with pytest.raises(ReportError, match=message):
        read_corner_report(case(name))


def test_unparsed_line(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(open(case("corners_good.rpt")).read().replace("cells 7410", "cells 7410\nworst slack -1.2"))
    with pytest.raises(ReportError, match="unparsed line 'worst slack -1.2'"):
        read_corner_report(str(path))


def test_derate_read_back():
    assert derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]) == pytest.approx(5.0)
    # the smaller side counts, whichever it is
    assert derate_pct(["set_timing_derate -early 0.9800", "set_timing_derate -late 1.0500"]) == pytest.approx(2.0)
    assert derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0300"]) == pytest.approx(3.0)
    # a late factor below 1 is no derate at all
    assert derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late 0.9500"]) == pytest.approx(-5.0)


def test_derate_by_kind():
    lines = ["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500",
             "set_timing_derate -early -net_delay 0.9400", "set_timing_derate -late -net_delay 1.0600"]
    assert derate_pct(lines) == pytest.approx(5.0)
    # nets with no derate of their own
    assert read_corner_report(case("corners_net_derate_missing.rpt"))["derate_pct"] == 0.0
    assert derate_pct([]) == 0.0


def test_local_derate_left_out():
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
             "set_timing_derate -late 1.0100 [get_cells {u1}]"]
    assert derate_pct(lines) == pytest.approx(5.0)


@pytest.mark.parametrize("line, message", [
    ("set_timing_derate -early 0.9x", "not a number"),
    ("set_timing_derate -early", "no derate factor"),
    ("set_timing_derate 0.95", "neither -early nor -late"),
    ("set_load 0.01", "not a set_timing_derate command"),
])
def test_bad_derate(line, message):
    with pytest.raises(ReportError, match=message):
        derate_pct([line])


def test_route_clean():
    assert route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_violations_left():
    assert route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


@pytest.mark.parametrize("first, second, drc, count", [
    ("route_clean.log", "route_two.log", "route_drc_two.rpt", 2),
    ("route_two.log", "route_clean.log", "route_drc_clean.rpt", 0),
])
def test_route_after_antenna_reroute(tmp_path, first, second, drc, count):
    # the antenna hook routes a second time into the same log and report; the second pass counts
    log = tmp_path / "5_2_route.log"
    log.write_text(open(case(first)).read() + open(case(second)).read())
    assert route_violations(case(drc), str(log)) == count


@pytest.mark.parametrize("drc, log, message", [
    ("route_drc_two.rpt", "route_clean.log", "lists 2 violations"),
    ("route_drc_clean.rpt", "route_two.log", "lists 0 violations"),
    ("route_drc_clean.rpt", "route_no_count.log", "no 'Number of violations' line"),
    ("no_such_report.rpt", "route_clean.log", "no such report"),
])
def test_route_bad(drc, log, message):
    with pytest.raises(ReportError, match=message):
        route_violations(case(drc), case(log))


def test_main_prints_figures(tmp_path, capsys):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text(open(case("corners_worst_swapped.rpt")).read())
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(open(case("route_clean.log")).read())
    assert main(["--reports", str(reports), "--logs", str(logs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.150" in lines
    assert "hold_slack_ns = 0.052" in lines
    assert "derate_pct = 5.000" in lines
    assert "route_violations = 0" in lines
    assert "cells = 7410" in lines


def test_main_fails_on_missing_report(tmp_path, capsys):
    assert main(["--reports", str(tmp_path), "--logs", str(tmp_path)]) == 1
    assert "no such report" in capsys.readouterr().err
