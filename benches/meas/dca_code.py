import argparse
import sys

import numpy as np

from . import MeasurementError
from .timing import crossings, period
from .wave import read_wrdata

CODES = 64
WIRES = 64


def ctl_bits(code):
    """Thermometer word for DCA code c, index k = ctl<k>: ctl<k> is 1 exactly when k < c.

    Bit k steers one leg of variable cell k mod 4 + 1. Bits 0 to 31 switch on legs that bring
    the rising output edge forward and bits 32 to 63 switch off legs, which delays the falling
    edge, so duty rises with c and every leg is on at c = 32. ctl<63> is never asserted.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"DCA code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise MeasurementError(f"DCA code {code} is outside 0 to {CODES - 1}")
    return [1 if k < code else 0 for k in range(WIRES)]


def pulse_duty(time, reference, signal, level, start, stop, clock_period, delays):
    """Duty (%) from the first two input edges after start and the output edges they cause.

    delays holds the last rising and falling delays (s) and is updated. A rising first edge
    gives a high pulse and a falling one a low pulse. Both output edges must land before
    stop, where the next code arrives.
    """
    edges = []
    for edge in ("rising", "falling"):
        found = crossings(time, reference, level, edge)
        edges += [(instant, edge) for instant in found if start < instant < stop]
    edges.sort()
    if len(edges) < 2 or edges[0][1] == edges[1][1]:
        raise MeasurementError(f"no input pulse between {start:g} and {stop:g} s")
    outputs = []
    for instant, edge in edges[:2]:
        found = crossings(time, signal, level, edge)
        later = found[found > instant]
        if not len(later):
            raise MeasurementError(f"no {edge} output edge after {instant:g} s")
        output = later[np.argmin(np.abs(later - instant - delays[edge]))]
        if output > stop:
            raise MeasurementError(
                f"the {edge} edge entering at {instant:g} s leaves at {output:g} s, after the code changes")
        delays[edge] = output - instant
        outputs.append(output)
    width = (outputs[1] - outputs[0]) / clock_period
    return 100.0 * (width if edges[0][1] == "rising" else 1.0 - width)


def sweep_figures(duty):
    """Step and range figures (%) of the duty at codes 0 to 63 with a 50 % input."""
    duty = np.asarray(duty, dtype=float)
    if duty.shape != (CODES,):
        raise MeasurementError(f"need the duty at {CODES} codes, got {duty.size}")
    if not np.all(np.isfinite(duty)):
        raise MeasurementError("duty sweep holds NaN or infinite values")
    steps = np.diff(duty)
    return {
        "step_max_pct": float(steps.max()),
        "step_min_pct": float(steps.min()),
        "range_up_pct": float(duty.max() - 50.0),
        "range_down_pct": float(50.0 - duty.min()),
    }


def read_plan(path):
    """Windows of the sweep, one a line: code, input duty (%), code change and next change (s)."""
    windows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 4:
                    raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, need 4")
                try:
                    code, duty_in = int(fields[0]), float(fields[1])
                    start, stop = float(fields[2]), float(fields[3])
                except ValueError:
                    raise MeasurementError(f"{path}: line {number} is not numeric") from None
                ctl_bits(code)
                if stop <= start:
                    raise MeasurementError(f"{path}: line {number} stops before it starts")
                windows.append((code, duty_in, start, stop))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not windows:
        raise MeasurementError(f"{path}: no windows")
    return windows


def measure(wave_path, plan_path, input_node="v(in)", output_node="v(out)", supply_node="v(vdd)"):
    """Duty (%) and rising-edge delay (s) of every window in the plan, in plan order."""
    wave = read_wrdata(wave_path, required=("time", input_node, output_node, supply_node))
    windows = read_plan(plan_path)
    time = wave.time
    reference, signal = wave[input_node], wave[output_node]
    level = 0.5 * float(np.median(wave[supply_node]))
    clock_period = period(crossings(time, reference, level, "rising"))

    # FIRST DELAYS, BEFORE THE SWEEP
    delays = {}
    for edge in ("rising", "falling"):
        entering = crossings(time, reference, level, edge)
        leaving = crossings(time, signal, level, edge)
        if not len(entering) or not len(leaving) or leaving[0] < entering[0]:
            raise MeasurementError(f"no {edge} edge passes the chain")
        delays[edge] = leaving[0] - entering[0]

    results = []
    for code, duty_in, start, stop in windows:
        duty = pulse_duty(time, reference, signal, level, start, stop, clock_period, delays)
        results.append((code, duty_in, duty, delays["rising"]))
    return results


def figures(results):
    sweep = {}
    extra = {}
    for code, duty_in, duty, delay in results:
        if duty_in == 50.0:
            sweep[code] = (duty, delay)
        else:
            extra[(code, round(duty_in))] = duty
    missing = [code for code in range(CODES) if code not in sweep]
    if missing:
        raise MeasurementError(f"no 50 % window for codes {missing}")
    values = sweep_figures([sweep[code][0] for code in range(CODES)])
    values["delay_code0_ns"] = sweep[0][1] * 1e9
    values["delay_code63_ns"] = sweep[CODES - 1][1] * 1e9
    for duty_in in (45, 55):
        for code in (0, 32, 63):
            if (code, duty_in) not in extra:
                raise MeasurementError(f"no window for code {code} with a {duty_in} % input")
            values[f"duty_code{code}_in{duty_in}_pct"] = extra[(code, duty_in)]
    return values, [sweep[code][0] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCA control words and duty sweep figures.")
    commands = parser.add_subparsers(dest="command", required=True)
    bits = commands.add_parser("bits", help="ctl<0> to ctl<63> for each code given")
    bits.add_argument("codes", nargs="+", type=int)
    sweep = commands.add_parser("sweep", help="figures from a wrdata file and its window plan")
    sweep.add_argument("wave")
    sweep.add_argument("plan")
    sweep.add_argument("--curve", help="also write code and duty (%) to this file")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bits":
            for code in arguments.codes:
                print(" ".join(str(bit) for bit in ctl_bits(code)))
            return 0
        values, curve = figures(measure(arguments.wave, arguments.plan))
    except MeasurementError as error:
        print(f"dca_code: {error}", file=sys.stderr)
        return 1
    if arguments.curve:
        with open(arguments.curve, "w") as handle:
            for code, duty in enumerate(curve):
                handle.write(f"{code} {duty:.4f}\n")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
