import argparse
import json
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from . import MeasurementError
from .clock_x import first_delay, settled_delay
from .timing import crossings
from .wave import read_table
from .wiring import capacitors

SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
DAC_CODES = 256
DCA_CODES = 64
UI = 500e-12
PERIOD = 1e-9
PULSE_STEP = 1e-12
PULSE_MIN_LENGTH = 12e-9
TRANSFER_MIN_POINTS = 41
TRANSFER_MIN_SPAN = 0.45
SETTLED_PCT = 0.05
MIN_DCA_CODES = 5
SOURCES = ("schematic", "schematic, extracted adjuster")
# Codes measured either side of each estimated RUN code. Training has landed within five codes
# of the estimate, so the trained code lies between two trip points of its own slot.
PIN_SPREAD = 6
CLOCK_FIELDS = ("dca_code", "period_s", "ck1g_pin_s", "ph0_delay_s", "ph180_delay_s",
                "retimer_delay_s", "ck250_data_delay_s")


def read_columns(path, required=(), min_rows=2):
    """Columns of an ngspice wrdata file whose first column need not be time."""
    header, rows = read_table(path)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(header)}


def increasing(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} does not increase")
    return values


def reversals(values):
    return int(np.count_nonzero(np.diff(np.asarray(values, dtype=float)) < 0))


# PULSE RESPONSE
def pulse_response(columns, launch, length, step=PULSE_STEP):
    """Differential CTLE output after the launch, less its value at the launch, on a uniform grid.

    The front end is at its operating point until the launch, so the value there is the baseline.
    """
    time = increasing(columns["time"], "pulse time")
    differential = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    if time[0] > launch or time[-1] < launch + length:
        raise MeasurementError(f"pulse run covers {time[0]:g} to {time[-1]:g} s, need {launch:g} to {launch + length:g}")
    before = (time >= launch - 0.5e-9) & (time <= launch)
    if np.count_nonzero(before) < 2 or np.ptp(differential[before]) > 1e-6:
        raise MeasurementError("the CTLE output is not quiet before the launch")
    grid = launch + np.arange(int(round(length / step)) + 1) * step
    response = CubicSpline(time, differential)(grid) - np.mean(differential[before])
    return response


def pulse_figures(response, step=PULSE_STEP, ui=UI):
    """Main cursor at the peak and the sum of the other cursors' magnitudes, both in volts."""
    peak = int(np.argmax(response))
    spacing = int(round(ui / step))
    cursors = response[peak % spacing::spacing]
    main = response[peak]
    return {"h0_v": float(main), "peak_s": peak * step,
            "isi_v": float(np.sum(np.abs(cursors)) - abs(main))}


# STATIC TRANSFER
def transfer(columns):
    level = increasing(columns["v(level)"], "transfer input")
    output = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    if len(level) < TRANSFER_MIN_POINTS or level[0] > -TRANSFER_MIN_SPAN or level[-1] < TRANSFER_MIN_SPAN:
        raise MeasurementError(f"transfer has {len(level)} points from {level[0]:g} to {level[-1]:g} V")
    return level, output


# DAC THRESHOLDS
def dac_sweep(columns):
    """refp - refn (V) at codes 0 to 255 from a sweep in any code order."""
    codes = np.rint(columns["v(code)"]).astype(int)
    if np.max(np.abs(columns["v(code)"] - codes)) > 1e-3:
        raise MeasurementError("DAC sweep codes are not integers")
    if sorted(codes.tolist()) != list(range(DAC_CODES)):
        raise MeasurementError("DAC sweep does not hold every code 0 to 255 once")
    difference = np.empty(DAC_CODES)
    difference[codes] = columns["v(refp)"] - columns["v(refn)"]
    return difference


def read_trips(text):
    """Trip points printed as `trip CODE REF TRIP SPAN` lines."""
    trips = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "trip":
            continue
        if len(fields) != 5:
            raise MeasurementError(f"garbled trip line '{line.strip()}'")
        try:
            code = int(fields[1])
            reference, trip, span = (float(field) for field in fields[2:])
        except ValueError:
            raise MeasurementError(f"garbled trip line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in (reference, trip, span)):
            raise MeasurementError(f"trip line '{line.strip()}' is not finite")
        trips.append((code, reference, trip, span))
    if len(trips) < 3:
        raise MeasurementError(f"{len(trips)} trip points, need at least three")
    return sorted(trips)


def trip_curve(trips, degree=None):
    """Polynomial through the trip points in refp - refn, of degree 5 or two below their count.

    The threshold pair and the input pair compress alike, so the trip point is a smooth, nearly
    odd function of refp - refn. At tt a quintic through six of the seven points meets the
    seventh within 10 uV, where a monotone cubic interpolant misses by 2.5 mV.
    """
    if degree is None:
        degree = min(5, len(trips) - 2)
    references = np.array([reference for _, reference, _, _ in trips])
    levels = np.array([trip for _, _, trip, _ in trips])
    return np.polynomial.Polynomial.fit(references, levels, degree)


def trip_table(references, trips):
    """Trip point at each refp - refn: the curve through the trip points, plus their residuals
    interpolated between neighbours, so the table meets every trip point."""
    curve = trip_curve(trips)
    measured = np.array([reference for _, reference, _, _ in trips])
    residuals = np.array([trip - curve(reference) for _, reference, trip, _ in trips])
    return curve(references) + np.interp(references, measured, residuals)


def pinned_triples(trips, spread=PIN_SPREAD):
    """Indices of three neighbouring trip points whose outer codes lie at most 2*spread apart."""
    return [index for index in range(1, len(trips) - 1)
            if trips[index + 1][0] - trips[index - 1][0] <= 2 * spread]


def read_estimates(text):
    """Estimated RUN codes from the trip deck's `trip_neighbours SLOT=CODE ...` line."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "trip_neighbours":
            try:
                return {name: int(code) for name, code in (field.split("=") for field in fields[1:])}
            except ValueError:
                raise MeasurementError(f"garbled trip_neighbours line '{line.strip()}'") from None
    raise MeasurementError("the trip run names no estimated RUN codes")


def thresholds(difference, trips, estimates, tolerance=1e-4):
    """Input-referred threshold at every code from the sweep of refp - refn and the trip points.

    Each trip point's own refp - refn must match the sweep at its code, and the lowest and
    highest codes must be among them, so no code is extrapolated. The trips step where the code
    under test passes a neighbour's threshold, so the table is only claimed near the estimated
    RUN codes, where training lands. Each of e_up, e_lo and e_err must be the middle of three
    measured codes, and e_mid within one code of a measured code.

    Two errors are bounded there by half the local code step, which keeps a trained code within
    one of the code that the lane needs. Every span covers the resolution of the search and any
    disagreement between repeated decisions at the same input, so it bounds the repeatability.
    The middle point must meet the table built without it, which bounds the interpolation
    error over twice the distance that the full table interpolates.
    """
    codes = [code for code, _, _, _ in trips]
    if codes[0] != 0 or codes[-1] != DAC_CODES - 1:
        raise MeasurementError("trip points must include codes 0 and 255")
    for code, reference, _, _ in trips:
        if abs(reference - difference[code]) > tolerance:
            raise MeasurementError(f"trip run and sweep disagree on refp - refn at code {code}")
    increasing([difference[code] for code in codes], "refp - refn at the trip codes")
    increasing([trip for _, _, trip, _ in trips], "trip points")
    triples = pinned_triples(trips)
    for name in ("e_up", "e_lo", "e_err"):
        if name not in estimates:
            raise MeasurementError(f"the trip run gives no estimated code for {name}")
        if not any(trips[index][0] == estimates[name] for index in triples):
            raise MeasurementError(f"{name}'s estimated code {estimates[name]} is not the middle of three "
                                   f"trip points within {2 * PIN_SPREAD} codes")
    if "e_mid" not in estimates or min(abs(code - estimates["e_mid"]) for code in codes) > 1:
        raise MeasurementError("no trip point lies within one code of e_mid's estimated code")
    for index in triples:
        low, middle, high = trips[index - 1:index + 2]
        bound = 0.5 * (high[2] - low[2]) / (high[0] - low[0])
        for code, _, _, span in (low, middle, high):
            if span > bound:
                raise MeasurementError(f"trip point at code {code} spans {1e3 * span:.2f} mV, "
                                       f"more than half the code step ({1e3 * bound:.2f} mV)")
        miss = float(trip_table(middle[1], trips[:index] + trips[index + 1:])) - middle[2]
        if abs(miss) > bound:
            raise MeasurementError(f"trip point at code {middle[0]} lies {1e3 * miss:.2f} mV off the table "
                                   f"of its neighbours, more than half the code step ({1e3 * bound:.2f} mV)")
    return trip_table(difference, trips)


def interpolation_error(trips):
    """Largest miss of a curve of the same degree at an inner trip point left out of it (V)."""
    degree = min(5, len(trips) - 2)
    worst = 0.0
    for index in range(1, len(trips) - 1):
        kept = trips[:index] + trips[index + 1:]
        worst = max(worst, abs(float(trip_curve(kept, degree)(trips[index][1])) - trips[index][2]))
    return worst


# DECISION INSTANTS
def decision_delay(time, clock, inputs, decisions, level, read_after=0.85e-9):
    """Delay from the clock's rising crossing to the input instant the slicer decides on.

    inputs and decisions are lists of differential input and latch output columns of slicers on
    one clock. In each cycle an input steps up once; the slicer decides 1 when the step crossed
    zero before its decision instant. The offsets of all slicers and cycles are pooled, and the
    instant is the midpoint between the latest 1 and the earliest 0, which must not overlap.
    """
    edges = crossings(time, clock, level, "rising", 0.1 * level)
    samples = []
    for signal, decision in zip(inputs, decisions):
        steps = crossings(time, signal, 0.0, "rising")
        for step in steps:
            after = edges[edges > step - 0.5 * PERIOD]
            if not len(after) or after[0] + read_after > time[-1]:
                continue
            edge = after[0]
            offset = step - edge
            if abs(offset) > 0.25 * PERIOD:
                continue
            value = np.interp(edge + read_after, time, decision)
            samples.append((offset, value > level))
    if len(samples) < 8:
        raise MeasurementError(f"{len(samples)} stepped decisions, need at least 8")
    ones = [offset for offset, one in samples if one]
    zeros = [offset for offset, one in samples if not one]
    if not ones or not zeros:
        raise MeasurementError("the steps do not bracket the decision instant")
    if max(ones) >= min(zeros):
        raise MeasurementError(f"decisions overlap between {min(zeros) * 1e12:.1f} and {max(ones) * 1e12:.1f} ps")
    return 0.5 * (max(ones) + min(zeros)), min(zeros) - max(ones), len(samples)


# CLOCK PATH
def clock_delays(columns, vdd, code, window=4e-9):
    """Format A clock fields, the rising-edge spacing at the slicer clock pins and the adjuster's high time."""
    time = increasing(columns["time"], "clock time")
    level = vdd / 2
    ck1g = columns["v(ck1g)"]
    pins = crossings(time, ck1g, level, "rising", 0.1 * level)
    if len(pins) < 4:
        raise MeasurementError(f"{len(pins)} CK1G edges")
    period = float(np.median(np.diff(pins)))

    def unwrapped(signal):
        settled = settled_delay(time, ck1g, signal, level, period, window)
        first = first_delay(time, ck1g, signal, level)
        return settled + round((first - settled) / period) * period

    ph0 = columns["v(ph0)"]
    ph180 = columns["v(ph180)"]
    spacing = settled_delay(time, ph0, ph180, level, period, window)
    dca_out = columns["v(xclock.dca_out)"]
    high = settled_delay(time, dca_out, vdd - dca_out, level, period, window)
    ph0_delay = unwrapped(ph0)
    record = {
        "dca_code": int(code),
        "period_s": period,
        "ck1g_pin_s": float(pins[0]),
        "ph0_delay_s": ph0_delay,
        "ph180_delay_s": ph0_delay + spacing,
        "retimer_delay_s": unwrapped(columns["v(xclock.sample0)"]),
        "ck250_data_delay_s": first_delay(time, columns["v(ck250)"], columns["v(xclock.ck250_buf)"], level),
    }
    return record, spacing, high


def slicer_delays(columns, vdd):
    time = columns["time"]
    level = vdd / 2
    result = {}
    for phase, group in (("v(ph0)", "e_"), ("v(ph180)", "o_")):
        members = [name for name in SLICERS if name.startswith(group)]
        instant, gap, count = decision_delay(
            time, columns[phase], [columns[f"in_{name}"] for name in members],
            [columns[f"v(s_{name})"] for name in members], level)
        for name in members:
            result[name] = {"decision_delay_s": instant}
        result[f"{group}resolution_s"] = gap
        result[f"{group}samples"] = count
    return result


# DCA DUTY
def dca_duty(columns, vdd, first, hold, codes, clean_after=0.1e-9, edge_time=0.4e-9):
    """Rising-edge spacing (%) of ph0 and ph180 at each code of the stepped run, in run order.

    Code codes[0] is held until first and each later code for hold after it. An input pulse
    counts when its edges enter after the code change and its falling edge enters edge_time
    before the next change. Its ph0 and ph180 rising edges are those nearest its rising and
    falling input edges plus the chain delay, taken from the first edge of the run. The duty
    is read from the last counted pulse, and the last two must agree within SETTLED_PCT.
    """
    time = increasing(columns["time"], "dca time")
    level = vdd / 2
    source = columns["v(ck1g_buf)"]
    rising_in = crossings(time, source, level, "rising", 0.1 * level)
    falling_in = crossings(time, source, level, "falling", 0.1 * level)
    rising_ph0 = crossings(time, columns["v(ph0)"], level, "rising", 0.1 * level)
    rising_ph180 = crossings(time, columns["v(ph180)"], level, "rising", 0.1 * level)
    if len(rising_in) < 4 or len(rising_ph0) < 2 or len(rising_ph180) < 2:
        raise MeasurementError("the DCA run has too few clock edges")
    period = float(np.median(np.diff(rising_in)))
    delay = first_delay(time, source, columns["v(ph0)"], level)

    def nearest(edges, when):
        index = int(np.argmin(np.abs(edges - when)))
        if abs(edges[index] - when) > 0.25 * period:
            return None
        return edges[index]

    duty, drifts = [], []
    for index, code in enumerate(codes):
        start = 0.0 if index == 0 else first + (index - 1) * hold
        stop = first + index * hold
        pulses = []
        for rise in rising_in[(rising_in > start + clean_after) & (rising_in < stop)]:
            fall = falling_in[falling_in > rise]
            if not len(fall) or fall[0] + edge_time > stop:
                continue
            up = nearest(rising_ph0, rise + delay)
            down = nearest(rising_ph180, fall[0] + delay)
            if up is None or down is None:
                continue
            pulses.append(down - up)
        if len(pulses) < 3:
            raise MeasurementError(f"DCA code {code}: {len(pulses)} clean pulses, need three")
        drift = 100.0 * abs(pulses[-1] - pulses[-2]) / period
        if drift > SETTLED_PCT:
            raise MeasurementError(f"DCA code {code} is not settled: its last pulses differ by {drift:.3f} %")
        duty.append(100.0 * pulses[-1] / period)
        drifts.append(drift)
    return np.array(duty), max(drifts)


def duty_curve(codes, duty):
    """Duty at every code 0 to 63 from the measured codes, by a monotone cubic (PCHIP).

    The measured codes must run from 0 to 63 in order and their duty must rise with the code,
    so the curve rises, no code is extrapolated, and the curve meets every measured point.
    """
    codes = np.asarray(codes)
    duty = np.asarray(duty, dtype=float)
    if len(codes) < MIN_DCA_CODES or len(duty) != len(codes):
        raise MeasurementError(f"{len(codes)} measured DCA codes, need at least {MIN_DCA_CODES}")
    if codes[0] != 0 or codes[-1] != DCA_CODES - 1 or np.any(np.diff(codes) <= 0):
        raise MeasurementError("measured DCA codes must rise from 0 to 63")
    if np.any(np.diff(duty) <= 0):
        raise MeasurementError("the measured duty does not rise with the DCA code")
    return PchipInterpolator(codes, duty)(np.arange(DCA_CODES))


def write_duty_table(path, curve, origin):
    """The duty table that the logic bench reads, in the format and precision of python3 -m model tables."""
    with open(path, "w") as handle:
        handle.write(f"# {origin}\n# code duty_pct\n")
        for code, duty in enumerate(curve):
            handle.write(f"{code} {duty:.4f}\n")


def netlist_source(path):
    """The record's label: whether the netlist holds the adjuster as extracted or as drawn."""
    _, count = capacitors(path, "dca")
    return "schematic, extracted adjuster" if count else "schematic"


# RECORD
def validate(record):
    """Checks every field of a characterisation record and returns it."""
    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        return value

    def array(value, name, length=None):
        if not isinstance(value, list) or (length is not None and len(value) != length):
            raise MeasurementError(f"{name} must be a list of {length} numbers")
        for index, item in enumerate(value):
            number(item, f"{name}[{index}]")
        return np.asarray(value, dtype=float)

    if not isinstance(record, dict):
        raise MeasurementError("record is not a JSON object")
    for key in ("corner", "vdd", "temp", "source", "ui_s", "pulse", "ctle_transfer", "dac", "slicer",
                "clock", "dca", "cpu_s"):
        if key not in record:
            raise MeasurementError(f"record has no '{key}'")
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise MeasurementError("corner must be a name")
    if record["source"] not in SOURCES:
        raise MeasurementError(f"source must be one of {', '.join(SOURCES)}")
    number(record["vdd"], "vdd")
    number(record["temp"], "temp")
    if number(record["ui_s"], "ui_s") <= 0:
        raise MeasurementError("ui_s must be positive")

    pulse = record["pulse"]
    step = number(pulse.get("dt_s"), "pulse.dt_s")
    number(pulse.get("launch_s"), "pulse.launch_s")
    if number(pulse.get("symbol"), "pulse.symbol") != 3 or step <= 0:
        raise MeasurementError("pulse must hold a +3 symbol on a positive step")
    response = array(pulse.get("response_v"), "pulse.response_v")
    if (len(response) - 1) * step < PULSE_MIN_LENGTH - 0.5 * step:
        raise MeasurementError("pulse response is shorter than 12 ns")
    if response.max() <= 0:
        raise MeasurementError("pulse response has no positive peak")

    curve = record["ctle_transfer"]
    level = array(curve.get("input_v"), "ctle_transfer.input_v")
    array(curve.get("output_v"), "ctle_transfer.output_v", len(level))
    increasing(level, "ctle_transfer.input_v")
    if len(level) < TRANSFER_MIN_POINTS or level[0] > -TRANSFER_MIN_SPAN or level[-1] < TRANSFER_MIN_SPAN:
        raise MeasurementError("ctle_transfer must cover +-450 mV in at least 41 points")

    for name in SLICERS:
        entry = record["dac"].get(name)
        if not isinstance(entry, dict):
            raise MeasurementError(f"dac has no '{name}'")
        if entry.get("codes") != list(range(DAC_CODES)):
            raise MeasurementError(f"dac.{name}.codes must be 0 to 255")
        array(entry.get("threshold_v"), f"dac.{name}.threshold_v", DAC_CODES)
        measured = entry.get("measured_codes")
        if not isinstance(measured, list) or not measured or \
                not all(isinstance(code, int) and 0 <= code < DAC_CODES for code in measured):
            raise MeasurementError(f"dac.{name}.measured_codes must list codes from 0 to 255")
        if not isinstance(entry.get("pin_spread_codes"), int) or entry["pin_spread_codes"] < 0:
            raise MeasurementError(f"dac.{name}.pin_spread_codes must be a whole number of codes")
        delay = record["slicer"].get(name, {}).get("decision_delay_s") if isinstance(record["slicer"].get(name), dict) else None
        if delay is None:
            raise MeasurementError(f"slicer.{name} has no decision_delay_s")
        if not 0 < number(delay, f"slicer.{name}.decision_delay_s") < UI:
            raise MeasurementError(f"slicer.{name}.decision_delay_s is outside 0 to one UI")

    clock = record["clock"]
    for field in CLOCK_FIELDS:
        number(clock.get(field), f"clock.{field}")
    if clock["dca_code"] not in range(DCA_CODES) or clock["period_s"] <= 0:
        raise MeasurementError("clock.dca_code or clock.period_s is out of range")
    for field in CLOCK_FIELDS[3:]:
        if clock[field] <= 0:
            raise MeasurementError(f"clock.{field} must be positive")

    if record["dca"].get("codes") != list(range(DCA_CODES)):
        raise MeasurementError("dca.codes must be 0 to 63")
    duty = array(record["dca"].get("duty_pct"), "dca.duty_pct", DCA_CODES)
    if duty.min() <= 0 or duty.max() >= 100:
        raise MeasurementError("dca.duty_pct is outside 0 to 100 %")

    if not isinstance(record["cpu_s"], dict) or not record["cpu_s"]:
        raise MeasurementError("cpu_s must name every deck")
    for name, value in record["cpu_s"].items():
        number(value, f"cpu_s.{name}")
    return record


def header_temperature(path):
    with open(path) as handle:
        found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", handle.read(), flags=re.M | re.I)
    if not found:
        raise MeasurementError(f"{path}: no .temp line")
    return float(found[-1])


def read_duty(rundir, vdd, dca_first, dca_hold, dca_codes):
    """The 64-code duty curve from the DCA run in rundir, and the largest drift of its last pulses."""
    columns = read_columns(os.path.join(rundir, "dca.txt"), ("time", "v(ck1g_buf)", "v(ph0)", "v(ph180)"))
    measured, drift = dca_duty(columns, vdd, dca_first, dca_hold, dca_codes)
    return duty_curve(dca_codes, measured), drift


def assemble(rundir, corner, vdd, temp, code, cpu, launch, record_length, dca_first, dca_hold, dca_codes, source):
    """Reads every deck's output in rundir and returns the record with its figures.

    The duty curve is the split's own, with wire loads. The clock run at the code in use gives
    the spacing at the lane's loads, and their difference is reported, not applied, because
    both trees carry alike loads and the short clock run has not settled as far as the DCA run.
    """
    response = pulse_response(read_columns(os.path.join(rundir, "pulse.txt"), ("time", "v(ctle_p)", "v(ctle_n)")),
                              launch, record_length)
    level, output = transfer(read_columns(os.path.join(rundir, "transfer.txt"), ("v(level)", "v(ctle_p)", "v(ctle_n)")))
    difference = dac_sweep(read_columns(os.path.join(rundir, "dac_sweep.txt"), ("v(code)", "v(refp)", "v(refn)"), 256))
    with open(os.path.join(rundir, "trip.log")) as handle:
        text = handle.read()
    trips = read_trips(text)
    curve = thresholds(difference, trips, read_estimates(text))
    clock_columns = read_columns(os.path.join(rundir, f"clock_{code}.txt"), ("time", "v(ck1g)", "v(ph0)", "v(ph180)"))
    clock, spacing, high = clock_delays(clock_columns, vdd, code)
    slicer = slicer_delays(clock_columns, vdd)
    duty, drift = read_duty(rundir, vdd, dca_first, dca_hold, dca_codes)
    shift = spacing - duty[code] / 100 * clock["period_s"]

    record = {
        "corner": corner, "vdd": vdd, "temp": temp, "source": source, "ui_s": UI,
        "pulse": {"dt_s": PULSE_STEP, "response_v": [float(value) for value in response], "symbol": 3,
                  "launch_s": 0.0},
        "ctle_transfer": {"input_v": [float(value) for value in level], "output_v": [float(value) for value in output]},
        "dac": {name: {"codes": list(range(DAC_CODES)), "threshold_v": [float(value) for value in curve],
                       "measured_codes": [code for code, _, _, _ in trips], "pin_spread_codes": PIN_SPREAD}
                for name in SLICERS},
        "slicer": {name: slicer[name] for name in SLICERS},
        "clock": clock,
        "dca": {"codes": list(range(DCA_CODES)), "duty_pct": [float(value) for value in duty],
                "measured_codes": [int(value) for value in dca_codes]},
        "cpu_s": cpu,
    }
    pulse = pulse_figures(response)
    steps = np.diff(duty)
    figures = {
        "h0_mv": 1e3 * pulse["h0_v"],
        "h0_after_launch_ns": 1e9 * pulse["peak_s"],
        "isi_mv": 1e3 * pulse["isi_v"],
        "isi_ratio": pulse["isi_v"] / pulse["h0_v"],
        "transfer_out_at_600mv_mv": 1e3 * float(np.interp(0.6, level, output)),
        "transfer_reversals": reversals(output),
        "dac_lsb_mv": 1e3 * (curve[-1] - curve[0]) / (DAC_CODES - 1),
        "dac_low_mv": 1e3 * curve[0],
        "dac_high_mv": 1e3 * curve[-1],
        "dac_mid_mv": 1e3 * curve[128],
        "dac_reversals": reversals(curve),
        "dac_interpolation_mv": 1e3 * interpolation_error(trips),
        "trip_resolution_uv": 1e6 * max(span for _, _, _, span in trips),
        "decision_e_ps": 1e12 * slicer["e_up"]["decision_delay_s"],
        "decision_o_ps": 1e12 * slicer["o_up"]["decision_delay_s"],
        "decision_e_resolution_ps": 1e12 * slicer["e_resolution_s"],
        "decision_o_resolution_ps": 1e12 * slicer["o_resolution_s"],
        "ck1g_pin_ns": 1e9 * clock["ck1g_pin_s"],
        "ph0_delay_ns": 1e9 * clock["ph0_delay_s"],
        "ph180_delay_ns": 1e9 * clock["ph180_delay_s"],
        "retimer_delay_ns": 1e9 * clock["retimer_delay_s"],
        "ck250_data_delay_ns": 1e9 * clock["ck250_data_delay_s"],
        "pin_spacing_pct": 100.0 * spacing / clock["period_s"],
        "load_shift_ps": 1e12 * shift,
        "adjuster_high_difference_ps": 1e12 * (spacing - high),
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "duty_at_code_pct": duty[code],
        "duty_step_max_pct": float(steps.max()),
        "duty_step_min_pct": float(steps.min()),
        "duty_reversals": reversals(duty),
        "duty_settling_pct": drift,
    }
    return validate(record), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterisation record (char.json) from the decks' outputs.")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("assemble", help="read a run folder and write char.json")
    build.add_argument("rundir")
    build.add_argument("--corner", required=True)
    build.add_argument("--vdd", type=float, required=True)
    build.add_argument("--header", required=True, help="corner header, for its temperature")
    build.add_argument("--netlist", required=True, help="cell netlist of the decks, for the record's source")
    build.add_argument("--code", type=int, required=True)
    build.add_argument("--launch", type=float, required=True)
    build.add_argument("--length", type=float, required=True)
    build.add_argument("--cpu", nargs="*", default=[], help="DECK=SECONDS")
    duty = commands.add_parser("duty", help="write the logic bench's duty table from the DCA run alone")
    duty.add_argument("rundir")
    duty.add_argument("--corner", required=True)
    duty.add_argument("--vdd", type=float, required=True)
    duty.add_argument("--netlist", required=True)
    duty.add_argument("--out", required=True, help="duty.txt to write")
    for command in (build, duty):
        command.add_argument("--dca-first", type=float, required=True, help="first code change of the DCA run (s)")
        command.add_argument("--dca-hold", type=float, required=True, help="time each later DCA code is held (s)")
        command.add_argument("--dca-codes", type=int, nargs="+", required=True, help="codes of the DCA run in order")
    check = commands.add_parser("validate", help="check a char.json")
    check.add_argument("path")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "validate":
            with open(arguments.path) as handle:
                validate(json.load(handle))
            print(f"{arguments.path} is a complete record")
            return 0
        source = netlist_source(arguments.netlist)
        if arguments.command == "duty":
            curve, drift = read_duty(arguments.rundir, arguments.vdd, arguments.dca_first, arguments.dca_hold,
                                     arguments.dca_codes)
            write_duty_table(arguments.out, curve,
                             f"generated by python3 -m meas.characterise duty from the {arguments.corner} DCA run ({source})")
            print(f"duty_settling_pct = {drift:.4f}")
            return 0
        cpu = {}
        for item in arguments.cpu:
            name, _, value = item.partition("=")
            try:
                cpu[name] = float(value)
            except ValueError:
                raise MeasurementError(f"CPU time '{item}' is not DECK=SECONDS") from None
        record, figures = assemble(arguments.rundir, arguments.corner, arguments.vdd,
                                   header_temperature(arguments.header), arguments.code, cpu,
                                   arguments.launch, arguments.length, arguments.dca_first, arguments.dca_hold,
                                   arguments.dca_codes, source)
    except (MeasurementError, OSError, json.JSONDecodeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.rundir, "char.json"), "w") as handle:
        json.dump(record, handle)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
