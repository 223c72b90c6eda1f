import argparse
import sys

import numpy as np

from . import MeasurementError
from .cli import print_figures
from .timing import crossings
from .wave import read_wrdata


def settled_delay(time, reference, signal, level, period, window):
    """Delay of signal's rising edges after reference's over the last window, modulo period."""
    starts = crossings(time, reference, level, "rising", 0.1 * level)
    stops = crossings(time, signal, level, "rising", 0.1 * level)
    stops = stops[stops > time[-1] - window]
    if len(starts) < 2 or len(stops) < 2:
        raise MeasurementError(f"{len(starts)} reference and {len(stops)} signal edges")
    delays = []
    for stop in stops:
        earlier = starts[starts < stop]
        if len(earlier):
            delays.append(np.mod(stop - earlier[-1], period))
    delays = np.unwrap(np.array(delays) * 2 * np.pi / period) * period / (2 * np.pi)
    if np.ptp(delays) > 20e-12:
        raise MeasurementError(f"delay moves by {np.ptp(delays) * 1e12:.1f} ps at the end of the record")
    return float(np.mod(np.median(delays), period))


def first_delay(time, reference, signal, level):
    """Delay from the first rising edge of reference to the first rising edge of signal after it.

    Signal must be low at that first edge, so its first rise is the one that edge caused.
    """
    starts = crossings(time, reference, level, "rising", 0.1 * level)
    if not len(starts):
        raise MeasurementError("the reference never rises")
    if np.interp(starts[0], time, signal) > level:
        raise MeasurementError("the signal is already high at the first reference edge")
    stops = crossings(time, signal, level, "rising", 0.1 * level)
    stops = stops[stops > starts[0]]
    if not len(stops):
        raise MeasurementError("the signal never rises after the reference")
    return float(stops[0] - starts[0])


def clock_x(wave, vdd, period=1e-9, window=10e-9):
    """x: CK1G pin to the CK250 retimer's clock pin, less CK250 pin to its data pin, unwrapped."""
    level = vdd / 2
    time = wave.time
    settled = settled_delay(time, wave["ck1g"], wave["retimer_clock"], level, period, window)
    first = first_delay(time, wave["ck1g"], wave["retimer_clock"], level)
    whole = round((first - settled) / period)
    clock_delay = settled + whole * period
    ck250_delay = first_delay(time, wave["ck250"], wave["ck250_buf"], level)
    unwrapped = clock_delay - ck250_delay
    fraction = float(np.mod(unwrapped, period))
    return {
        "retimer_clock_delay_ns": clock_delay * 1e9,
        "ck250_delay_ns": ck250_delay * 1e9,
        "x_ns": fraction * 1e9,
        "x_unwrapped_ns": unwrapped * 1e9,
        "x_clearance_ns": min(fraction, period - fraction) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock-path delay and the CK250 retiming position x.")
    parser.add_argument("--wave", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    def compute():
        wave = read_wrdata(args.wave, required=["ck1g", "retimer_clock", "ck250", "ck250_buf"], min_rows=100)
        return clock_x(wave, args.vdd)

    return print_figures("clock_x", compute)


if __name__ == "__main__":
    sys.exit(main())
