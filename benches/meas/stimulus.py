import argparse
import json
import os
import sys

import numpy as np

from . import MeasurementError
from .prbs import LEVELS, PERIOD, decode, pattern

PATTERN_NAME = "PRBS7 x^7+x^6+1 from the all-ones seed, Gray-coded pairs"


class Sent:
    """What the transmitter launched, as written to sent.json."""

    def __init__(self, record, source="sent"):
        self.source = source
        try:
            self.ui = float(record["ui"])
            self.launch_delay = float(record["launch_delay"])
            self.first = int(record["window"]["first"])
            self.count = int(record["window"]["count"])
            self.symbols = np.array(record["symbols"], dtype=int)
            self.launch = np.array(record["launch_time"], dtype=float)
            self.bits = np.array(record["bits"], dtype=int)
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{source}: missing or malformed field ({error})") from None
        self.check()

    def check(self):
        where = self.source
        if not self.ui > 0:
            raise MeasurementError(f"{where}: ui must be positive")
        if self.symbols.ndim != 1 or len(self.symbols) == 0:
            raise MeasurementError(f"{where}: no symbols")
        if not set(np.unique(self.symbols)) <= set(LEVELS):
            raise MeasurementError(f"{where}: symbols other than -3, -1, +1, +3")
        if self.launch.shape != self.symbols.shape:
            raise MeasurementError(f"{where}: {len(self.launch)} launch times for {len(self.symbols)} symbols")
        expected = self.launch_delay + self.ui * np.arange(len(self.symbols))
        if not np.allclose(self.launch, expected, rtol=0, atol=1e-15):
            raise MeasurementError(f"{where}: launch times are not launch_delay + n * ui")
        if self.count < 1 or self.first < 0 or self.first + self.count > len(self.symbols):
            raise MeasurementError(f"{where}: window {self.first}+{self.count} outside {len(self.symbols)} symbols")
        if not np.array_equal(self.bits, decode(self.window_symbols())):
            raise MeasurementError(f"{where}: bits do not match the window's symbols")

    def window_symbols(self):
        return self.symbols[self.first:self.first + self.count]

    def window_indices(self):
        return np.arange(self.first, self.first + self.count)


def load_sent(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    return Sent(record, source=path)


def build(preamble, symbols, flush, launch_delay, ui=500e-12, edge=35e-12, cm=1.2, swing=0.3):
    """The transmitted record. Preamble and flush continue the PRBS7 symbol stream."""
    if preamble < 0 or flush < 0 or symbols < 1:
        raise MeasurementError("preamble and flush must be >= 0 and symbols >= 1")
    if not ui > 0 or not 0 < edge < ui:
        raise MeasurementError("need ui > 0 and 0 < edge < ui")
    if not swing > 0 or launch_delay < 0:
        raise MeasurementError("need swing > 0 and launch delay >= 0")

    total = preamble + symbols + flush
    cycle = pattern()
    stream = cycle[(np.arange(total) - preamble) % PERIOD]
    launch = launch_delay + ui * np.arange(total)
    window = stream[preamble:preamble + symbols]
    return {
        "pattern": PATTERN_NAME,
        "ui": ui, "edge": edge, "cm": cm, "swing": swing,
        "launch_delay": launch_delay,
        "preamble": preamble, "flush": flush,
        "window": {"first": preamble, "count": symbols},
        "symbols": [int(level) for level in stream],
        "launch_time": [float(time) for time in launch],
        "bits": [int(bit) for bit in decode(window)],
        "stop_time": float(launch[-1] + ui),
    }


def leg_points(record, sign):
    """PWL corners of one leg. The leg idles at the common mode until the first launch."""
    cm = record["cm"]
    step = record["swing"] / 3.0
    edge = record["edge"]
    points = [] if record["launch_delay"] == 0 else [(0.0, cm)]
    level = cm
    for time, symbol in zip(record["launch_time"], record["symbols"]):
        new = cm + sign * step * symbol
        if new != level or not points:
            points.append((time, level))
            points.append((time + edge, new))
            level = new
    return points


def source_line(name, node, points, options=""):
    pairs = [f"{time:.6e} {value:.6f}" for time, value in points]
    lines = [f"{name} {node} 0 PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append(f"+ ) {options}" if options else "+ )")
    return "\n".join(lines)


def write(directory, record):
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, "tx.inc"), "w") as handle:
        handle.write(source_line("vtxp", "txp_open", leg_points(record, +1)) + "\n")
        handle.write(source_line("vtxn", "txn_open", leg_points(record, -1)) + "\n")
    with open(os.path.join(directory, "sent.json"), "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.stimulus",
        description="PRBS7 PAM4 transmitter sources (tx.inc) and the record of what they send (sent.json). "
                    "Levels are open-circuit, twice what a matched 50 ohm load sees. "
                    "Edges are linear ramps, 0 to 100 %.")
    parser.add_argument("--out", required=True, help="folder for tx.inc and sent.json")
    parser.add_argument("--preamble", type=int, required=True, help="symbols before the compared window")
    parser.add_argument("--symbols", type=int, default=127, help="symbols in the compared window")
    parser.add_argument("--flush", type=int, required=True, help="symbols after the compared window")
    parser.add_argument("--launch-delay", type=float, required=True, help="start of the first edge, s")
    parser.add_argument("--ui", type=float, default=500e-12, help="symbol time, s")
    parser.add_argument("--edge", type=float, default=35e-12, help="0-100 %% edge time, s")
    parser.add_argument("--cm", type=float, default=1.2, help="open-circuit common mode, V")
    parser.add_argument("--swing", type=float, default=0.3, help="open-circuit outer level per leg, V")
    args = parser.parse_args(argv)
    try:
        record = build(args.preamble, args.symbols, args.flush, args.launch_delay,
                       args.ui, args.edge, args.cm, args.swing)
        write(args.out, record)
    except (MeasurementError, OSError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    print(f"stimulus: {len(record['symbols'])} symbols, window {args.preamble} to "
          f"{args.preamble + args.symbols - 1}, last edge ends at {record['stop_time'] * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
