import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from meas import MeasurementError  # noqa: E402
from meas.timing import crossings  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

VDD = {"tt": 1.8, "ss_hot": 1.71, "ss_cold": 1.71, "ff_hot": 1.89, "ff_cold": 1.89}
SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
Q_NAMES = tuple(f"q_{slicer}{bit}" for slicer in SLICERS for bit in range(4))
START_UP_S = 30e-9


def q_delays(wave, vdd, start_up_s=START_UP_S):
    """Delays of every q transition after start-up from the last CK250 rising crossing before it."""
    wave.require(("ck250",) + Q_NAMES)
    level = vdd / 2
    edges = crossings(wave.time, wave["ck250"], level, "rising")
    if len(edges) == 0:
        raise MeasurementError(f"{wave.source}: ck250 never rises through {level:g} V")
    delays = []
    for name in Q_NAMES:
        for edge in ("rising", "falling"):
            for instant in crossings(wave.time, wave[name], level, edge):
                if instant < start_up_s:
                    continue
                before = edges[edges <= instant]
                if len(before) == 0:
                    raise MeasurementError(f"{wave.source}: {name} moves at {instant:g} s, before any ck250 edge")
                delays.append(instant - before[-1])
    if not delays:
        raise MeasurementError(f"{wave.source}: no q transition after {start_up_s:g} s")
    return delays


def window(waves):
    """Earliest and latest q delay (s) over corners, given a dict of corner to (wave, vdd)."""
    if not waves:
        raise MeasurementError("no corner given")
    earliest = latest = None
    for corner, (wave, vdd) in waves.items():
        delays = q_delays(wave, vdd)
        low, high = min(delays), max(delays)
        if earliest is None or low < earliest[0]:
            earliest = (low, corner)
        if latest is None or high > latest[0]:
            latest = (high, corner)
    return earliest, latest


def main(arguments):
    waves = {}
    try:
        for argument in arguments:
            corner, separator, path = argument.partition("=")
            if not separator or corner not in VDD:
                raise MeasurementError(f"'{argument}' is not CORNER=PATH with a corner of {', '.join(VDD)}")
            waves[corner] = (read_wrdata(path, required=("ck250",) + Q_NAMES), VDD[corner])
        (low, low_corner), (high, high_corner) = window(waves)
    except MeasurementError as error:
        print(f"input_delay: {error}", file=sys.stderr)
        return 1

    # SDC values are whole picoseconds, rounded outwards
    print(f"q_earliest_ns = {low * 1e9:.4f}")
    print(f"q_latest_ns = {high * 1e9:.4f}")
    print(f"q_min_input_delay_ns = {math.floor(low * 1e12) / 1e3:.3f}")
    print(f"q_max_input_delay_ns = {math.ceil(high * 1e12) / 1e3:.3f}")
    print(f"earliest at {low_corner}, latest at {high_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
