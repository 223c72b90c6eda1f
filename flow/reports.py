import argparse
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(ValueError):
    """A flow report that is missing, incomplete or not understood."""


def read_lines(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such report")
    with open(path) as handle:
        return handle.read().splitlines()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def derate_pct(lines):
    """Smallest early and late derate (%) that covers both cell and net delays, 0 where one is missing.

    Each line is an SDC set_timing_derate command as the timer writes it. Lines that name
    objects set a local derate and are left out.
    """
    covered = {}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            raise ReportError(f"'{line}' is not a set_timing_derate command")
        flags = [token for token in tokens[1:] if token.startswith("-")]
        values = [token for token in tokens[1:] if not token.startswith("-")]
        if not values:
            raise ReportError(f"'{line}' has no derate factor")
        if len(values) > 1:
            continue
        factor = number(values[0], f"'{line}'")
        if "-early" in flags:
            edge, percent = "early", 100 * (1 - factor)
        elif "-late" in flags:
            edge, percent = "late", 100 * (factor - 1)
        else:
            raise ReportError(f"'{line}' is neither -early nor -late")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] or ["cell_delay", "net_delay"]
        for kind in kinds:
            key = (edge, kind)
            covered[key] = min(covered.get(key, percent), percent)
    needed = [(edge, kind) for edge in ("early", "late") for kind in ("cell_delay", "net_delay")]
    return min(covered.get(key, 0.0) for key in needed)


def read_corner_report(path, corners=CORNERS):
    """Cell count, core area, derate and the worst slack of each check and corner from 6_corners.rpt."""
    figures = {}
    derates = []
    slacks = {}
    section = None
    for index, line in enumerate(read_lines(path), start=1):
        where = f"{path}:{index}"
        text = line.strip()
        if not text:
            section = None
            continue
        header = re.fullmatch(r"(setup|hold) (\w+)", text)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise ReportError(f"{where}: second section '{text}'")
            slacks[section] = []
            continue
        if section is not None:
            if text.startswith("Group") or set(text) == {"-"}:
                continue
            if text == "No paths found.":
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ReportError(f"{where}: unparsed line '{text}'")
            slacks[section].append(number(fields[1], where))
            continue
        name, _, value = text.partition(" ")
        if name == "derate":
            derates.append(value)
        elif name in ("cells", "core_area_um2"):
            figures[name] = number(value, where)
        else:
            raise ReportError(f"{where}: unparsed line '{text}'")

    for name in ("cells", "core_area_um2"):
        if name not in figures:
            raise ReportError(f"{path}: no {name} line")
    result = {"cells": int(figures["cells"]), "core_area_um2": figures["core_area_um2"],
              "derate_pct": derate_pct(derates)}
    for check in CHECKS:
        for corner in corners:
            if (check, corner) not in slacks:
                raise ReportError(f"{path}: no '{check} {corner}' section")
            if not slacks[(check, corner)]:
                raise ReportError(f"{path}: no path in the '{check} {corner}' section")
            result[f"{check}_slack_{corner}_ns"] = min(slacks[(check, corner)])
        result[f"{check}_slack_ns"] = min(result[f"{check}_slack_{corner}_ns"] for corner in corners)
    return result


def route_violations(drc_path, log_path):
    """Violations left by the detailed router, from its report, checked against its log's last count."""
    entries = sum(1 for line in read_lines(drc_path) if line.strip().startswith("violation type:"))
    counts = []
    for line in read_lines(log_path):
        found = re.search(r"Number of violations = (\S+)", line)
        if found:
            counts.append(found.group(1).rstrip("."))
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line")
    last = number(counts[-1], log_path)
    if last != entries:
        raise ReportError(f"{drc_path} lists {entries} violations, {log_path} ends with {counts[-1]}")
    return entries


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of a routed ORFS run")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder")
    options = parser.parse_args(arguments)
    try:
        figures = read_corner_report(os.path.join(options.reports, "6_corners.rpt"))
        figures["route_violations"] = route_violations(os.path.join(options.reports, "5_route_drc.rpt"),
                                                       os.path.join(options.logs, "5_2_route.log"))
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns", "derate_pct", "route_violations", "cells", "core_area_um2"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
