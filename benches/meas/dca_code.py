import argparse
import sys

import numpy as np

from . import MeasurementError
from .timing import crossings, period
from .wave import read_wrdata

CODES = 64
WIRES = 64
SETTLE_LIMIT_PCT = 0.05   # last two periods of a window


def ctl_bits(code):
    """Thermometer word for DCA code c, index k = ctl<k>: ctl<k> is 1 exactly when k < c.

    A set bit steers unit k of the current DAC to the side that speeds the edges of the rising
    output, and a clear bit to the side that starves the falling output, so duty rises with c.
    ctl<63> is never asserted.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"DCA code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise MeasurementError(f"DCA code {code} is outside 0 to {CODES - 1}")
    return [1 if k < code else 0 for k in range(WIRES)]


def window_duty(time, signal, level, start, stop, clock_period):
    """Duty (%) of the last two output periods that begin and end between start and stop.

    A period runs from an output rising edge to the next one, and its duty is the high time
    over the clock period. Returns the two duties, older first, and the last rising edge.
    """
    rising = crossings(time, signal, level, "rising")
    falling = crossings(time, signal, level, "falling")
    rising = rising[(rising > start) & (rising < stop)]
    pulses = []
    for instant in rising:
        later = falling[falling > instant]
        if len(later) and later[0] < stop:
            pulses.append((instant, later[0]))
    if len(pulses) < 2:
        raise MeasurementError(f"fewer than two whole output pulses between {start:g} and {stop:g} s")
    duties = [100.0 * (fall - rise) / clock_period for rise, fall in pulses[-2:]]
    return duties, pulses[-1][0]


def rising_delay(time, reference, level, output_edge, clock_period):
    """Delay (s) from the input rising edge that launched output_edge.

    The input edge taken is the latest one at least a tenth of a period before the output
    edge, so the chain must delay a rising edge by less than 1.1 periods.
    """
    entering = crossings(time, reference, level, "rising")
    entering = entering[entering < output_edge - 0.1 * clock_period]
    if not len(entering):
        raise MeasurementError(f"no input rising edge before {output_edge:g} s")
    return output_edge - entering[-1]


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
    """Duty (%) of the last two periods, and rising delay (s), of every window in plan order."""
    wave = read_wrdata(wave_path, required=("time", input_node, output_node, supply_node))
    windows = read_plan(plan_path)
    time = wave.time
    reference, signal = wave[input_node], wave[output_node]
    level = 0.5 * float(np.median(wave[supply_node]))
    clock_period = period(crossings(time, reference, level, "rising"))
    if time[-1] < windows[-1][3]:
        raise MeasurementError(f"{wave_path} ends at {time[-1]:g} s, before the last window")

    results = []
    for code, duty_in, start, stop in windows:
        duties, last_rise = window_duty(time, signal, level, start, stop, clock_period)
        delay = rising_delay(time, reference, level, last_rise, clock_period)
        results.append((code, duty_in, duties, delay))
    return results


def settling(results, limit=SETTLE_LIMIT_PCT):
    """Largest difference (%) between the last two periods of a window; fails above limit."""
    worst = 0.0
    for code, duty_in, (previous, last), _ in results:
        difference = abs(last - previous)
        if difference > limit:
            raise MeasurementError(
                f"code {code} with a {duty_in:g} % input did not settle: its last two periods read "
                f"{previous:.3f} and {last:.3f} %, {difference:.3f} % apart against {limit:g} %")
        worst = max(worst, difference)
    return worst


def figures(results):
    sweep = {}
    extra = {}
    settle = settling(results)
    for code, duty_in, (_, duty), delay in results:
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
    values["settle_max_pct"] = settle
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
