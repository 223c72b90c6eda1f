import argparse
import os
import sys

import numpy as np

from . import MeasurementError
from .characterise import PIN_SPREAD, SLICERS, dac_sweep, pulse_figures, pulse_response, read_columns

# Trip point over refp - refn on the lane's load, between the 0.955 of ss_cold and the 1.14 of ff_hot.
# It places the neighbours while codes 0 and 255 are measured, and a few codes of error leave
# every neighbour's decision unchanged that far from its own threshold. The other codes are
# placed with the ratio measured at 0 and 255.
TRIP_GAIN = 1.04


def run_targets(h0):
    """Thresholds that training settles on, from the main cursor of a +3 symbol (V).

    The level means of a balanced pattern sit at h0 and h0/3, the data thresholds midway
    between them, and the error slicer on the upper level.
    """
    outer = 2.0 * h0 / 3.0
    targets = {"up": outer, "mid": 0.0, "lo": -outer, "err": h0}
    return {name: targets[name.split("_", 1)[1]] for name in SLICERS}


def run_codes(difference, h0, gain=TRIP_GAIN):
    """Estimated RUN code of every slicer from the DAC sweep's refp - refn and the main cursor."""
    difference = np.asarray(difference, dtype=float)
    if h0 <= 0:
        raise MeasurementError(f"main cursor {h0 * 1e3:.1f} mV is not positive")
    codes = {}
    for name, target in run_targets(h0).items():
        if not gain * difference[0] < target < gain * difference[-1]:
            raise MeasurementError(f"{name} threshold {target * 1e3:.1f} mV lies outside the DAC range")
        codes[name] = int(np.argmin(np.abs(gain * difference - target)))
    return codes


def end_plan(last=255):
    """Code 255 with a wide bracket, then code 0 scaled from it, because the trips are nearly
    odd in refp - refn."""
    return [(last, "wide"), (0, last)]


def trip_plan(codes, spread=PIN_SPREAD, last=255):
    """Codes to measure after the ends, in order, each with the guide that centres its bracket.

    Code 128 sits near e_mid's estimate. Then come each estimated RUN code of e_lo, e_up and
    e_err, with a bracket scaled between the ends, and the codes either side of it with a narrow
    bracket scaled from it.
    """
    plan = [(last // 2 + 1, "ends")]
    taken = {code for code, _ in end_plan(last) + plan}
    for name in ("e_lo", "e_up", "e_err"):
        centre = codes[name]
        for code, guide in ((centre, "ends"), (centre - spread, centre), (centre + spread, centre)):
            if 0 <= code <= last and code not in taken:
                plan.append((code, guide))
                taken.add(code)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.trip_codes",
        description="Estimated RUN codes of the seven slicers from the front deck's pulse and the DAC sweep.")
    parser.add_argument("rundir", help="folder holding pulse.txt and dac_sweep.txt")
    parser.add_argument("--launch", type=float, required=True, help="launch of the +3 symbol, s")
    parser.add_argument("--length", type=float, required=True, help="pulse record after the launch, s")
    parser.add_argument("--codes", type=int, nargs="*", default=[], help="codes whose refp - refn is printed")
    parser.add_argument("--gain", type=float, help="trip over refp - refn measured at codes 0 and 255; "
                        "without it only those two codes are planned")
    args = parser.parse_args(argv)
    try:
        columns = read_columns(os.path.join(args.rundir, "pulse.txt"), ("time", "v(ctle_p)", "v(ctle_n)"))
        h0 = pulse_figures(pulse_response(columns, args.launch, args.length))["h0_v"]
        difference = dac_sweep(read_columns(os.path.join(args.rundir, "dac_sweep.txt"),
                                            ("v(code)", "v(refp)", "v(refn)"), 256))
        if args.gain is not None and not 0.5 < args.gain < 2.0:
            raise MeasurementError(f"trip gain {args.gain:g} is not near one")
        gain = TRIP_GAIN if args.gain is None else args.gain
        codes = run_codes(difference, h0, gain)
        for code in args.codes:
            if not 0 <= code < len(difference):
                raise MeasurementError(f"code {code} is outside 0 to {len(difference) - 1}")
    except (MeasurementError, OSError) as error:
        print(f"trip_codes: {error}", file=sys.stderr)
        return 1
    print(f"h0_mv = {h0 * 1e3:.2f}")
    print(f"gain {gain:.6f}")
    for name in SLICERS:
        print(f"{name} {codes[name]}")
    for code in args.codes:
        print(f"reference {code} {difference[code]:.6e}")
    last = len(difference) - 1
    plan = end_plan(last) if args.gain is None else trip_plan(codes, last=last)
    for code, guide in plan:
        print(f"measure {code} {guide} {difference[code]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
