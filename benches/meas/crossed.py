import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

BENCHES = ["rx_term", "ctle_ac", "clock_delay", "review_r1", "dca", "slicer_char"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# BENCH OUTPUTS
def table_row(text, corner, columns):
    """The one row of a bench's printed table that starts with corner."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [corner]]
    if len(rows) != 1:
        raise MeasurementError(f"expected one table row for {corner}, found {len(rows)}")
    if len(rows[0]) != len(columns):
        raise MeasurementError(f"row for {corner} has {len(rows[0])} fields, not {len(columns)}")
    return dict(zip(columns, rows[0]))


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: '{text}'") from None


def numbers(row, names):
    return {name: number(row[name], name) for name in names}


def parse_rx_term(text, corner):
    columns = ["corner", "rleg_p", "rleg_n", "ron_105", "ron_120", "ron_135", "cterm", "cleg", "vtap"]
    return numbers(table_row(text, corner, columns), columns[1:])


def parse_ctle_ac(text, corner):
    columns = ["corner", "gain_dc", "peaking", "vocm", "power", "outer", "compression", "ictle", "idac", "pbias"]
    row = table_row(text, corner, columns)
    figures = numbers(row, ["gain_dc", "peaking", "vocm", "power", "outer", "compression", "ictle", "pbias"])
    match = re.fullmatch(f"({NUMBER})\\.\\.({NUMBER})", row["idac"])
    if not match:
        raise MeasurementError(f"DAC bias range '{row['idac']}' is garbled")
    figures["idac_min"], figures["idac_max"] = float(match[1]), float(match[2])
    return figures


def parse_review_r1(text, corner):
    columns = ["corner", "code", "even_loads", "odd_loads", "bits", "bit_errors", "order_errors",
               "setup", "hold", "d_delay", "result", "ngspice_s"]
    row = table_row(text, corner, columns)
    return numbers(row, ["even_loads", "odd_loads", "bit_errors", "order_errors", "setup", "hold"])


def parse_figures(text, corner):
    """`name = value` lines, as clock_delay, dca and slicer_char print them."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], match[1])
    return figures


PARSERS = {
    "rx_term": parse_rx_term,
    "ctle_ac": parse_ctle_ac,
    "review_r1": parse_review_r1,
    "clock_delay": parse_figures,
    "dca": parse_figures,
    "slicer_char": parse_figures,
}


def read_status(path):
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    text = path.read_text()
    status = re.search(r"^status = (\d+)$", text, re.M)
    cpu = re.search(f"^cpu_s = ({NUMBER})$", text, re.M)
    if not status or not cpu:
        raise MeasurementError(f"{path} holds no status or CPU time")
    return int(status[1]), float(cpu[1])


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def read_run(outputs, bench, corner):
    """Figures, CPU seconds and any error of one bench at one crossing.

    A bench that exits non-zero counts as not working at that crossing, except review_r1, which
    exits 1 when its row fails and still prints the row.
    """
    stem = Path(outputs) / f"{bench}_{corner}"
    status, cpu = read_status(stem.with_suffix(".cpu"))
    output = stem.with_suffix(".txt")
    if not output.is_file():
        raise MeasurementError(f"missing {output}")
    text = output.read_text()
    if status != 0 and not (bench == "review_r1" and status == 1):
        return {}, cpu, last_error(text)
    try:
        return PARSERS[bench](text, corner), cpu, None
    except MeasurementError:
        if status != 0:
            return {}, cpu, last_error(text)
        raise


# BUDGETS
@dataclass
class Limit:
    label: str
    unit: str
    value: object
    low: float = None
    high: float = None
    digits: int = 1
    processes: tuple = ()
    strict: bool = False

    def judge(self, figures, process):
        """The figure and whether it meets the budget; None where the budget does not apply."""
        value = self.value(figures)
        if self.processes and process not in self.processes:
            return value, None
        if self.strict:
            return value, (self.low is None or value > self.low) and (self.high is None or value < self.high)
        return value, (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def budget(self):
        where = f" at {', '.join(self.processes)}" if self.processes else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{where}"
        if self.low is not None:
            return f"{'above' if self.strict else 'at least'} {self.low:g}{where}"
        return f"{'below' if self.strict else 'at most'} {self.high:g}{where}"


def farthest(values, target):
    """The value farthest from target; the first one on a tie."""
    return max(values, key=lambda value: abs(value - target))


def worst_edge(figures):
    return max(figures[f"{phase}_{edge}_ps"] for phase in ("ph0", "ph180") for edge in ("rise", "fall"))


def phase_skew(figures):
    """ph180 rising against ph0 falling, in ps; the two edges must meet at the slicers."""
    return 1e3 * (figures["high_time_ns"] - figures["ph0_high_ns"])


BLOCKS = [
    ("rx_term", "rx_term", [
        Limit("R leg", "ohm", lambda f: farthest([f["rleg_p"], f["rleg_n"]], 50.0), 45, 55, 2),
        Limit("switch Ron", "ohm", lambda f: max(f["ron_105"], f["ron_120"], f["ron_135"]), high=50),
    ]),
    ("rx_pad", "rx_term", [
        Limit("C leg with switch", "fF", lambda f: f["cleg"], high=200),
    ]),
    ("ctle", "ctle_ac", [
        Limit("DC gain", "dB", lambda f: f["gain_dc"], -2, 0.5, 2),
        Limit("peaking at 1 GHz", "dB", lambda f: f["peaking"], 6, 9, 2),
        Limit("outer level", "mV", lambda f: f["outer"], high=280),
        Limit("compression", "%", lambda f: f["compression"], high=10),
        Limit("power", "mW", lambda f: f["power"], high=4.5, digits=2, processes=("tt",)),
    ]),
    ("bias", "ctle_ac", [
        Limit("CTLE tail", "uA", lambda f: f["ictle"], low=50),
        Limit("smallest DAC leg", "uA", lambda f: f["idac_min"], low=25),
        Limit("power", "mW", lambda f: f["pbias"], high=0.3, digits=3, processes=("tt",)),
    ]),
    ("slicer", "slicer_char", [
        Limit("decision, 2 mV", "ps", lambda f: f["decide_ps_2"], high=350, digits=0),
        Limit("q settled, 2 mV", "ps", lambda f: f["q_settled_ps_2"], high=400, digits=0),
        Limit("input C", "fF", lambda f: max(f["cin_ff_50"], f["cin_ff_-100"]), high=10, digits=2),
        Limit("kickback, differential", "mV", lambda f: max(f["kick_diff_mv_10"], f["kick_diff_mv_200"]), high=5),
        Limit("kickback, common mode", "mV", lambda f: max(f["kick_cm_mv_10"], f["kick_cm_mv_200"]), high=5),
        Limit("power", "mW", lambda f: max(f["slicer_power_mw_10"], f["slicer_power_mw_200"]), high=0.3, digits=3),
        Limit("toggles at 1 GHz", "of 2", lambda f: min(f["pattern_toggles_10"], f["pattern_toggles_200"]),
              low=2, digits=0),
    ]),
    ("thr_dac", "slicer_char", [
        Limit("LSB", "mV", lambda f: f["lsb_mv"], 2.5, 3.5, 3),
        Limit("lowest threshold", "mV", lambda f: f["range_low_mv"], high=-320, digits=0),
        Limit("highest threshold", "mV", lambda f: f["range_high_mv"], low=320, digits=0),
        Limit("DNL, codes 120 to 136", "LSB", lambda f: f["dnl_mid_lsb"], high=0.5, digits=2),
        Limit("reversals", "", lambda f: f["monotonic_errors"], high=0, digits=0),
        Limit("reference CM error", "mV", lambda f: abs(f["ref_cm_error_mv"]), high=50),
        Limit("power", "mW", lambda f: f["dac_power_mw"], high=0.15, digits=3),
    ]),
    ("clk_buf", "clock_delay", [
        Limit("slowest edge", "ps", worst_edge, high=60),
        Limit("ph180 rise after ph0 fall", "ps", phase_skew, -10, 10),
        Limit("x unwrapped", "ns", lambda f: f["x_unwrapped_ns"], 0.15, 0.85, 3),
        Limit("power", "mW", lambda f: f["clock_path_power_mw"], high=2.3, digits=2, processes=("tt",)),
    ]),
    ("dca", "dca", [
        Limit("largest step", "%", lambda f: f["step_max_pct"], high=0.5, digits=3),
        Limit("smallest step", "%", lambda f: f["step_min_pct"], low=0, digits=3, strict=True),
        Limit("range up", "%", lambda f: f["range_up_pct"], low=6, digits=2),
        Limit("range down", "%", lambda f: f["range_down_pct"], low=6, digits=2),
    ]),
    ("tspc_dff", "review_r1", [
        Limit("bit errors", "", lambda f: f["bit_errors"], high=0, digits=0),
        Limit("order errors", "", lambda f: f["order_errors"], high=0, digits=0),
        Limit("loads seen a side", "of 20", lambda f: min(f["even_loads"], f["odd_loads"]), low=20, digits=0),
        Limit("load setup", "ns", lambda f: f["setup"], low=0.3, digits=3),
        Limit("load hold", "ns", lambda f: f["hold"], low=0.3, digits=3),
    ]),
]


# TABLE
def read_crossings(path):
    crossings = {}
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 6:
            raise MeasurementError(f"{path} line {number_}: expected name process temp vdd res cap")
        name, process, temp, vdd, res, cap = fields
        crossings[name] = {"process": process, "temp": number(temp, "temp"), "vdd": number(vdd, "vdd"),
                           "res": res, "cap": cap}
    if not crossings:
        raise MeasurementError(f"{path} lists no crossing")
    return crossings


def judge(outputs, crossings, corners, benches):
    """Rows of (crossing, block, [(limit, value, met)], result, error) and CPU seconds per run."""
    runs = {}
    cpu = {}
    for corner in corners:
        if corner not in crossings:
            raise MeasurementError(f"no crossing named {corner}")
        for bench in benches:
            if bench not in PARSERS:
                raise MeasurementError(f"no bench named {bench}")
            figures, seconds, error = read_run(outputs, bench, corner)
            runs[bench, corner] = figures, error
            cpu[bench, corner] = seconds
    rows = []
    for corner in corners:
        process = crossings[corner]["process"]
        for block, bench, limits in BLOCKS:
            if bench not in benches:
                continue
            figures, error = runs[bench, corner]
            if error is not None:
                rows.append((corner, block, [], "no result", error))
                continue
            try:
                judged = [(limit, *limit.judge(figures, process)) for limit in limits]
            except KeyError as missing:
                raise MeasurementError(f"{bench} at {corner} printed no {missing.args[0]}") from None
            result = "pass" if all(met is not False for _, _, met in judged) else "miss"
            rows.append((corner, block, judged, result, None))
    return rows, cpu


def describe(crossing):
    rc = "typical R and C" if crossing["res"] == "typical" else f"{crossing['res']} R and C"
    return f"{crossing['process']}, {crossing['vdd']:.2f} V, {crossing['temp']:g} C, {rc}"


def figure_text(limit, value, met, bold=""):
    mark = bold if met is False else ""
    unit = f" {limit.unit}" if limit.unit else ""
    return f"{limit.label} {mark}{value:.{limit.digits}f}{mark}{unit} ({limit.budget()})"


def seconds(value):
    return f"{value:.1f}" if value < 10 else f"{value:.0f}"


def plain_table(rows, crossings, cpu, corners, benches):
    lines = []
    for corner in corners:
        lines.append(f"{corner}: {describe(crossings[corner])}")
    lines.append("")
    for corner, block, judged, result, error in rows:
        details = error if error else ", ".join(figure_text(*item) for item in judged)
        lines.append(f"{corner:<4} {block:<9} {result:<9} {details}")
    lines.append("")
    lines.append("CPU s  " + " ".join(f"{bench:>12}" for bench in benches))
    for corner in corners:
        lines.append(f"{corner:<6} " + " ".join(f"{seconds(cpu[bench, corner]):>12}" for bench in benches))
    return "\n".join(lines)


INTRODUCTION = """\
.. Generated by make review-crossed (benches/crossed.tcl and benches/meas/crossed.py).

Crossed corners
  ``make review-crossed``, schematic. Each block's shortest bench runs once at six crossings that
  the supply (1.8 V +-5 %) and temperature (-40 to 125 C) ranges and the kit's process and R/C
  corners allow, beyond the five locked corners. A power budget stated at tt is judged at the tt
  crossings only. The CTLE's outer level comes from the DC sweep with +-270 mV at its input. A bias
  output counts as started when it carries at least half its nominal current. tspc_dff has no bench
  of its own and is judged on the R1 deck at DCA code 32 (demux4 shift and load flops and the load
  retimers at 1 GHz, outputs held 4 ns).
"""


def rst_table(rows, crossings, cpu, corners, benches):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 8 40", "",
             "   * - Crossing", "     - Process, supply, temperature, R and C"]
    for corner in corners:
        lines += [f"   * - {corner}", f"     - {describe(crossings[corner])}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 8 10 70 8", "",
              "   * - Crossing", "     - Block", "     - Figures (budget)", "     - Result"]
    for corner, block, judged, result, error in rows:
        lines += [f"   * - {corner}", f"     - {block}"]
        if error:
            lines.append(f"     - bench stopped: ``{error}``")
        else:
            items = [figure_text(*item, bold="**") for item in judged]
            lines.append(f"     - * {items[0]}")
            lines += [f"       * {item}" for item in items[1:]]
        lines.append(f"     - {result}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - CPU s"]
    lines += [f"     - {bench}" for bench in benches]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines += [f"     - {seconds(cpu[bench, corner])}" for bench in benches]
    return INTRODUCTION + "\n" + "\n".join(f"  {line}" if line else line for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block figures at the crossed corners against their budgets.")
    parser.add_argument("--outputs", required=True, help="folder of BENCH_CORNER.txt and .cpu files")
    parser.add_argument("--table", required=True, help="crossed corner table")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--rst", help="write the tables as reStructuredText here")
    args = parser.parse_args(argv)
    try:
        crossings = read_crossings(args.table)
        corners = args.corners or list(crossings)
        rows, cpu = judge(args.outputs, crossings, corners, args.benches)
    except (MeasurementError, OSError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    print(plain_table(rows, crossings, cpu, corners, args.benches))
    if args.rst:
        Path(args.rst).write_text(rst_table(rows, crossings, cpu, corners, args.benches))
    return 0 if all(row[3] == "pass" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
