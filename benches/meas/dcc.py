import argparse
import sys

import numpy as np

from . import MeasurementError
from .stimulus import source_line
from .timing import crossings
from .wave import read_wrdata

CODES = 64
GRID = tuple(range(0, CODES, 8)) + (CODES - 1,)
COARSE_REACH = 4.0
REACH = 1.0
SETTLED_PCT = 0.05
PERIOD_TOLERANCE = 0.05
GROUP = 4
TAIL_PERIODS = 3
MIN_USABLE = 3
COLUMNS = ("time", "v(ck1g)", "v(ph0)", "v(ph180)")
LATCH_COLUMNS = ("v(xclock.dcm_high)", "v(xclock.dcm_low)")
REPLAY_CLOSURE = 0.01


def clock_period(time, ck1g, level):
    rising = crossings(time, ck1g, level, "rising", 0.1 * level)
    if len(rising) < 3:
        raise MeasurementError(f"{len(rising)} CK1G rising edges, need three for a period")
    return float(np.median(np.diff(rising)))


def spacings(time, ph0, ph180, level, period, start, stop):
    """Rising-edge spacing ph0 to ph180 (%) of every period whose two edges lie in [start, stop].

    The last two must come from ph0 edges one CK1G period apart, so a lost pulse fails.
    """
    rising0 = crossings(time, ph0, level, "rising", 0.1 * level)
    rising180 = crossings(time, ph180, level, "rising", 0.1 * level)
    inside = rising0[(rising0 >= start) & (rising0 <= stop)]
    values, edges = [], []
    for edge in inside:
        later = rising180[rising180 > edge]
        if not len(later) or later[0] > stop:
            continue
        spacing = (later[0] - edge) / period
        if spacing >= 1.0:
            raise MeasurementError(f"no ph180 rising edge within a period of the ph0 edge at {edge:g} s")
        values.append(100.0 * spacing)
        edges.append(edge)
    if len(edges) >= 2:
        ratio = (edges[-1] - edges[-2]) / period
        if abs(ratio - 1.0) > PERIOD_TOLERANCE:
            raise MeasurementError(f"ph0 period at {edges[-2]:g} s is {ratio:.3f} of the CK1G period")
    return values


def latch_windows(time, high, low, period, start, stop):
    """Monitor latch windows (%): from each rising crossing of high over low in [start, stop] to the
    falling crossing after it, which must come within a period."""
    difference = np.asarray(high) - np.asarray(low)
    hysteresis = 0.1 * float(np.max(np.abs(difference)))
    if hysteresis <= 0:
        raise MeasurementError("the monitor latch outputs never differ")
    ups = crossings(time, difference, 0.0, "rising", hysteresis)
    downs = crossings(time, difference, 0.0, "falling", hysteresis)
    values = []
    for up in ups[(ups >= start) & (ups <= stop)]:
        later = downs[downs > up]
        if not len(later) or later[0] > stop:
            continue
        if later[0] - up >= period:
            raise MeasurementError(f"the monitor latch stays set for a period from {up:g} s")
        values.append(100.0 * (later[0] - up) / period)
    return values


def settled(values, where):
    """Last spacing (%) and its change from the one before, which must be within SETTLED_PCT."""
    if len(values) < 2:
        raise MeasurementError(f"{where}: {len(values)} whole periods, need two")
    drift = abs(values[-1] - values[-2])
    if drift > SETTLED_PCT:
        raise MeasurementError(f"{where} is not settled: its last two periods differ by {drift:.3f} %")
    return values[-1], drift


def read_plan(path, whole=True):
    """Windows of a curve run, one a line: code, code change and next change (s), codes rising,
    from 0 to 63 when whole."""
    windows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, need 3")
        try:
            code, start, stop = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if stop <= start:
            raise MeasurementError(f"{path}: line {number} stops before it starts")
        windows.append((code, start, stop))
    codes = [window[0] for window in windows]
    if whole and (len(codes) < 2 or codes[0] != 0 or codes[-1] != CODES - 1):
        raise MeasurementError(f"{path}: codes must rise from 0 to {CODES - 1}, got {codes}")
    if not codes or codes[0] < 0 or codes[-1] > CODES - 1 or np.any(np.diff(codes) <= 0):
        raise MeasurementError(f"{path}: codes must rise within 0 to {CODES - 1}, got {codes}")
    return windows


def tail_spacings(time, ph0, ph180, level, period, start, stop, periods=TAIL_PERIODS):
    """Spacings (%) of the whole periods in the last periods + 0.5 before stop (not before start),
    or None when a pulse is lost there.

    A pulse is lost when fewer than periods ph0 edges arrive, when two of them are not one
    period apart, or when a ph0 edge has no ph180 edge within a period.
    """
    start = max(start, stop - (periods + 0.5) * period)
    rising0 = crossings(time, ph0, level, "rising", 0.1 * level)
    rising180 = crossings(time, ph180, level, "rising", 0.1 * level)
    inside = rising0[(rising0 >= start) & (rising0 <= stop)]
    if len(inside) < periods:
        return None
    if np.any(np.abs(np.diff(inside) / period - 1.0) > PERIOD_TOLERANCE):
        return None
    values = []
    for edge in inside:
        later = rising180[rising180 > edge]
        if len(later) and later[0] <= stop and later[0] - edge < period:
            values.append(100.0 * (later[0] - edge) / period)
        elif edge + period <= stop:
            return None
    return values if len(values) >= 2 else None


def usable(windows, found):
    """Codes kept in the curve: those with pulses, which must be one run of the planned codes."""
    kept = [index for index, value in enumerate(found) if value is not None]
    if len(kept) < MIN_USABLE:
        raise MeasurementError(f"only {len(kept)} curve codes keep their pulses, need {MIN_USABLE}")
    if kept != list(range(kept[0], kept[-1] + 1)):
        lost = [windows[index][0] for index in range(kept[0], kept[-1]) if found[index] is None]
        raise MeasurementError(f"DCA codes {lost} lose pulses between codes that keep them")
    return kept


def table(codes, duty):
    """Duty (%) at every code: linear between the measured codes, and beyond them along the end
    segments, held within 1 to 99 %."""
    codes = np.asarray(codes, dtype=float)
    duty = np.asarray(duty, dtype=float)
    every = np.arange(CODES, dtype=float)
    values = np.interp(every, codes, duty)
    low, high = every < codes[0], every > codes[-1]
    values[low] = duty[0] + (every[low] - codes[0]) * (duty[1] - duty[0]) / (codes[1] - codes[0])
    values[high] = duty[-1] + (every[high] - codes[-1]) * (duty[-1] - duty[-2]) / (codes[-1] - codes[-2])
    return np.clip(values, 1.0, 99.0)


def read_pass(wave_path, plan_path, vdd, whole):
    """Tail spacings of every window of one curve run, None where a pulse is lost."""
    wave = read_wrdata(wave_path, required=COLUMNS)
    windows = read_plan(plan_path, whole)
    level = vdd / 2
    period = clock_period(wave.time, wave["v(ck1g)"], level)
    found = [tail_spacings(wave.time, wave["v(ph0)"], wave["v(ph180)"], level, period, start, stop)
             for code, start, stop in windows]
    return windows, found


def curve(wave_path, plan_path, vdd, refinements=(), coarse=False):
    """Spacing of every code that keeps its pulses, the codes that lose them and those settled.

    The first run spans the codes. Each refinement run measures codes again, and its settled
    values replace those of earlier runs. When the first run is coarse, which refinements imply,
    its codes after the first are taken as read, unsettled, and are good for the side of 50 %
    and for placing the crossing only.
    """
    coarse = coarse or bool(refinements)
    windows, found = read_pass(wave_path, plan_path, vdd, whole=True)
    kept = usable(windows, found)
    values, settled_codes = {}, set()
    for index in kept:
        code = windows[index][0]
        if coarse and index != 0:
            values[code] = (found[index][-1], None)
        else:
            values[code] = settled(found[index], f"DCA code {code}")
            settled_codes.add(code)
    lost = [window[0] for index, window in enumerate(windows) if index not in kept]
    for wave, plan in refinements:
        again, spacings = read_pass(wave, plan, vdd, whole=False)
        for (code, start, stop), value in zip(again, spacings):
            if value is None:
                raise MeasurementError(f"DCA code {code} loses pulses when it is measured again")
            values[code] = settled(value, f"DCA code {code}")
            settled_codes.add(code)
            if code in lost:
                lost.remove(code)
    codes = sorted(values)
    duty = [values[code][0] for code in codes]
    if np.any(np.diff(duty) <= 0):
        raise MeasurementError(f"duty does not rise with code: {', '.join(f'{value:.2f}' for value in duty)} %")
    drift = max((values[code][1] for code in settled_codes), default=0.0)
    return codes, duty, drift, lost, sorted(settled_codes)


def crossing(codes, duty):
    """Code (fractional) at which the table crosses 50 %, or the end code where it never does."""
    values = table(codes, duty)
    above = np.nonzero(values >= 50.0)[0]
    if not len(above):
        return float(CODES - 1)
    if above[0] == 0:
        return 0.0
    low = above[0] - 1
    return low + (50.0 - values[low]) / (values[low + 1] - values[low])


def next_codes(codes, duty, settled_codes, reach):
    """Grid codes around the crossing, within reach codes either side, that are not yet settled.

    The logic's search reads the table only in the grid segments that hold the crossing and
    its neighbour codes, and elsewhere only on which side of 50 % a code lies.
    """
    where = crossing(codes, duty)
    grid = sorted({code for code in GRID if codes[0] <= code <= codes[-1]} | {codes[0], codes[-1]})
    low = max([code for code in grid if code <= where - reach], default=grid[0])
    high = min([code for code in grid if code >= where + reach], default=grid[-1])
    return [code for code in grid if low <= code <= high and code not in settled_codes]


def final(wave_path, vdd, after, group=GROUP, replay_path=None):
    """Mean spacing (%) over the last group of periods, which must agree with the group before.

    The retimer and the monitor move the edges with the CK250 phase, so a group is one CK250
    period of four clock periods. With replay_path, the sources that repeat one period of the
    tree ends are written there.
    """
    wave = read_wrdata(wave_path, required=COLUMNS + (LATCH_COLUMNS if replay_path else ()))
    level = vdd / 2
    period = clock_period(wave.time, wave["v(ck1g)"], level)
    if wave.time[-1] <= after:
        raise MeasurementError(f"{wave_path}: ends at {wave.time[-1]:g} s, before {after:g} s")
    values = spacings(wave.time, wave["v(ph0)"], wave["v(ph180)"], level, period, after, wave.time[-1])
    if len(values) < 2 * group:
        raise MeasurementError(f"the code found: {len(values)} whole periods, need {2 * group}")
    last = np.array(values[-group:])
    value, drift = settled([float(np.mean(values[-2 * group:-group])), float(np.mean(last))], "the code found")
    figures = {"spacing_pct": value, "duty_error_pct": abs(value - 50.0), "spacing_spread_pct": float(np.ptp(last)),
               "final_drift_pct": drift, "period_ns": period * 1e9}
    if all(name in wave.names for name in LATCH_COLUMNS):
        windows = latch_windows(wave.time, wave[LATCH_COLUMNS[0]], wave[LATCH_COLUMNS[1]], period, after,
                                wave.time[-1])
        if len(windows) < group:
            raise MeasurementError(f"the monitor latch: {len(windows)} whole windows, need {group}")
        figures["latch_window_pct"] = float(np.mean(windows[-group:]))
    if replay_path:
        lines, replayed = replay(wave, vdd, after, period)
        with open(replay_path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        figures.update(replayed)
    return figures


def pwl_source(name, node, time, values, start, period):
    """Voltage source repeating values over [start, start + period] from t = 0, as ngspice lines."""
    inside = (time > start) & (time < start + period)
    first = float(np.interp(start, time, values))
    last = float(np.interp(start + period, time, values))
    swing = float(np.ptp(values))
    if abs(last - first) > REPLAY_CLOSURE * swing:
        raise MeasurementError(f"{node} moves by {abs(last - first) * 1e3:.1f} mV over the replayed period")
    times = np.concatenate(([0.0], time[inside] - start, [period]))
    levels = np.concatenate(([first], values[inside], [first]))
    return source_line(name, node, zip(times, levels), "r=0").split("\n")


def replay(wave, vdd, after, period):
    """Sources that repeat one clock period of the tree ends, and the latch window of that period (%).

    The period starts a quarter period before the last ph0 rising edge that leaves a whole period
    after after, where ph0 is low and ph180 high, so that the repeated waveform closes on flat levels.
    """
    wave_path = wave.source
    level = vdd / 2
    rising = crossings(wave.time, wave["v(ph0)"], level, "rising", 0.1 * level)
    usable = rising[(rising - 0.25 * period >= after) & (rising + 0.75 * period <= wave.time[-1])]
    if not len(usable):
        raise MeasurementError(f"{wave_path}: no whole ph0 period after {after:g} s")
    start = float(usable[-1] - 0.25 * period)
    windows = latch_windows(wave.time, wave[LATCH_COLUMNS[0]], wave[LATCH_COLUMNS[1]], period, start,
                            start + period)
    if len(windows) != 1:
        raise MeasurementError(f"{wave_path}: {len(windows)} latch windows in the replayed period, need one")
    lines = pwl_source("vph0", "ph0", wave.time, wave["v(ph0)"], start, period)
    lines += pwl_source("vph180", "ph180", wave.time, wave["v(ph180)"], start, period)
    return lines, {"replay_start_ns": start * 1e9, "replay_latch_window_pct": windows[0]}


def monitor_table(duty, readings):
    """Duty table as the monitor reads it: measured readings at their codes, and elsewhere the
    spacing shifted by the monitor's offset at the nearest measured code."""
    duty = np.asarray(duty, dtype=float)
    if len(duty) != CODES:
        raise MeasurementError(f"the duty table has {len(duty)} codes, need {CODES}")
    if not readings:
        raise MeasurementError("no monitor reading")
    measured = sorted(readings)
    if measured[0] < 0 or measured[-1] > CODES - 1:
        raise MeasurementError(f"monitor readings at codes {measured}, outside 0 to {CODES - 1}")
    values = duty.copy()
    for code in range(CODES):
        nearest = min(measured, key=lambda known: (abs(known - code), known))
        values[code] = duty[code] + readings[nearest] - duty[nearest]
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("the monitor's table does not rise with code")
    return np.clip(values, 1.0, 99.0)


def read_duty_table(path):
    """Duty (%) per code from a table that write_table wrote."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            code, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}: line {number} is not a code and a duty") from None
        if len(fields) != 2 or code in values or not 0 <= code < CODES:
            raise MeasurementError(f"{path}: line {number} is not a new code and a duty")
        values[code] = value
    if sorted(values) != list(range(CODES)):
        raise MeasurementError(f"{path}: {len(values)} codes, need every code from 0 to {CODES - 1}")
    return [values[code] for code in range(CODES)]


def write_table(path, duty, codes, lost=(), settled_codes=None, monitor=False):
    with open(path, "w") as handle:
        if monitor:
            handle.write("# duty per DCA code as the monitor latch and sampler read it\n")
            handle.write(f"# read at codes {' '.join(str(code) for code in codes)}; the others are the spacing "
                         "shifted by the offset at the nearest of them\n")
        else:
            handle.write("# duty per DCA code, ph0 to ph180 rising-edge spacing at the slicer clock pins\n")
            handle.write(f"# measured at codes {' '.join(str(code) for code in codes)}, linear between them\n")
        if settled_codes is not None and len(settled_codes) < len(codes):
            handle.write(f"# settled at codes {' '.join(str(code) for code in settled_codes)}; "
                         "the others give the side of 50 % only\n")
        if lost:
            handle.write(f"# codes {' '.join(str(code) for code in lost)} lose pulses; "
                         "codes beyond the measured ones follow the end segments\n")
        handle.write("# code duty_pct\n")
        for code, value in enumerate(duty):
            handle.write(f"{code} {value:.5f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Duty curve and corrected duty of the dcc bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("curve", help="spacing per code from the stepped runs, and the duty table")
    sweep.add_argument("runs", nargs="+", metavar="WAVE PLAN", help="the spanning run, then any refinements")
    sweep.add_argument("--vdd", type=float, required=True)
    sweep.add_argument("--table", required=True, help="duty.txt to write")
    ahead = commands.add_parser("next", help="codes to measure again, settled, before the search")
    ahead.add_argument("runs", nargs="+", metavar="WAVE PLAN", help="the spanning run, then any refinements")
    ahead.add_argument("--vdd", type=float, required=True)
    held = commands.add_parser("final", help="spacing at the code found, after it has settled")
    held.add_argument("wave")
    held.add_argument("--vdd", type=float, required=True)
    held.add_argument("--after", type=float, required=True, help="first ph0 edge to use (s)")
    held.add_argument("--replay", help="file for the sources that repeat one period of the tree ends")
    read = commands.add_parser("monitor", help="the duty table as the monitor reads it")
    read.add_argument("--table", required=True, help="duty.txt of the spacing")
    read.add_argument("--reading", action="append", required=True, metavar="CODE=PCT",
                      help="the monitor's reading at a code")
    read.add_argument("--out", required=True, help="duty.txt to write")
    arguments = parser.parse_args(argv)

    try:
        if getattr(arguments, "vdd", 1.0) <= 0:
            raise MeasurementError(f"supply {arguments.vdd} V is not positive")
        if arguments.command in ("curve", "next"):
            if len(arguments.runs) % 2:
                raise MeasurementError("each curve run needs its wave and its plan")
            runs = list(zip(arguments.runs[::2], arguments.runs[1::2]))
            codes, duty, drift, lost, settled_codes = curve(*runs[0], arguments.vdd, runs[1:],
                                                            coarse=arguments.command == "next")
        if arguments.command == "next":
            reach = REACH if len(runs) > 1 else COARSE_REACH
            print(f"next_codes = {' '.join(str(code) for code in next_codes(codes, duty, settled_codes, reach))}")
            return 0
        if arguments.command == "curve":
            write_table(arguments.table, table(codes, duty), codes, lost, settled_codes)
            figures = {f"duty_code{code}_pct": value for code, value in zip(codes, duty)}
            figures.update({"curve_min_pct": min(duty), "curve_max_pct": max(duty), "curve_drift_pct": drift,
                            "curve_low_code": codes[0], "curve_high_code": codes[-1], "curve_lost_codes": len(lost),
                            "curve_settled_codes": len(settled_codes)})
        elif arguments.command == "final":
            figures = final(arguments.wave, arguments.vdd, arguments.after, replay_path=arguments.replay)
        else:
            readings = {}
            for text in arguments.reading:
                code, _, value = text.partition("=")
                try:
                    readings[int(code)] = float(value)
                except ValueError:
                    raise MeasurementError(f"monitor reading '{text}' is not CODE=PCT") from None
            duty = read_duty_table(arguments.table)
            values = monitor_table(duty, readings)
            write_table(arguments.out, values, sorted(readings), monitor=True)
            figures = {f"monitor_offset_code{code}_pct": readings[code] - duty[code] for code in sorted(readings)}
    except MeasurementError as error:
        print(f"dcc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
