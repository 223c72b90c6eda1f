import numpy as np

from . import MeasurementError
from .prbs import PAIR_OF_LEVEL
from .timing import crossings

SIDES = ("e", "o")
SLICERS = ("lo", "mid", "up")
DEPTH = 4
GROUP = 2 * DEPTH

# thermometer (lo, mid, up) to level; q is high when the input is above the threshold
THERMOMETER = {(0, 0, 0): -3, (1, 0, 0): -1, (1, 1, 0): 1, (1, 1, 1): 3}
INVALID = 0


def register_names(side, slicer):
    return [f"q_{side}_{slicer}{index}" for index in range(DEPTH)]


def output_names():
    return [name for side in SIDES for slicer in SLICERS for name in register_names(side, slicer)]


def thermometer(lo, mid, up):
    """Levels from thermometer bits; an inconsistent code gives INVALID."""
    table = np.full((2, 2, 2), INVALID, dtype=int)
    for (bit_lo, bit_mid, bit_up), level in THERMOMETER.items():
        table[bit_lo, bit_mid, bit_up] = level
    return table[np.asarray(lo, int), np.asarray(mid, int), np.asarray(up, int)]


class Received:
    """Decisions in the order they were sampled, one row of GROUP symbols a load."""

    def __init__(self, symbols, read_times, odd_read_times):
        self.symbols = symbols
        self.read_times = read_times
        self.odd_read_times = odd_read_times

    @property
    def stream(self):
        return self.symbols.reshape(-1)

    def read_time(self, position):
        """When the register holding stream position was read."""
        position = np.asarray(position)
        group = position // GROUP
        return np.where(position % 2, self.odd_read_times[group], self.read_times[group])


def read_registers(wave, vdd, ui=500e-12):
    """Reads the seven demux4 outputs mid-window after each ld_even and the ld_odd that follows it."""
    wave.require(["ld_even", "ld_odd"] + output_names())
    time = wave.time
    threshold = vdd / 2
    hysteresis = 0.1 * vdd
    even_loads = crossings(time, wave["ld_even"], threshold, "rising", hysteresis)
    odd_loads = crossings(time, wave["ld_odd"], threshold, "rising", hysteresis)
    if len(even_loads) < 2:
        raise MeasurementError(f"{wave.source}: {len(even_loads)} rising edges on ld_even, need two or more")
    load_period = GROUP * ui

    # irregular loads are forgiven during start-up only
    irregular = np.nonzero(np.abs(np.diff(even_loads) - load_period) > 0.1 * ui)[0]
    if len(irregular):
        last = irregular[-1]
        if even_loads[last + 1] > time[0] + 3 * load_period:
            raise MeasurementError(
                f"{wave.source}: ld_even edges at {even_loads[last] * 1e9:.3f} and "
                f"{even_loads[last + 1] * 1e9:.3f} ns, expected {load_period * 1e9:.3f} ns apart")
        even_loads = even_loads[last + 1:]
        if len(even_loads) < 2:
            raise MeasurementError(f"{wave.source}: too few regular ld_even edges")

    rows = []
    read_times = []
    odd_read_times = []
    for even_load in even_loads:
        if even_load + load_period / 2 > time[-1]:
            break
        later = odd_loads[(odd_loads > even_load) & (odd_loads < even_load + load_period)]
        if len(later) != 1:
            if rows:
                raise MeasurementError(
                    f"{wave.source}: {len(later)} ld_odd edges in the load period after {even_load * 1e9:.3f} ns")
            continue
        odd_load = later[0]
        even_read = even_load + load_period / 2
        odd_read = odd_load + load_period / 2
        if odd_read > time[-1]:
            break
        levels = {}
        for side, read in (("e", even_read), ("o", odd_read)):
            bits = {slicer: [np.interp(read, time, wave[name]) > threshold
                             for name in register_names(side, slicer)] for slicer in SLICERS}
            levels[side] = thermometer(bits["lo"], bits["mid"], bits["up"])
        row = []
        for index in reversed(range(DEPTH)):
            row.extend([levels["e"][index], levels["o"][index]])
        rows.append(row)
        read_times.append(even_read)
        odd_read_times.append(odd_read)
    if not rows:
        raise MeasurementError(f"{wave.source}: no complete load of both halves")
    return Received(np.array(rows, dtype=int), np.array(read_times), np.array(odd_read_times))


class Comparison:
    def __init__(self, bit_errors, bits_checked, symbol_errors, symbols_checked, lag, complete):
        self.bit_errors = bit_errors
        self.bits_checked = bits_checked
        self.symbol_errors = symbol_errors
        self.symbols_checked = symbols_checked
        self.lag = lag
        self.complete = complete


def candidate_lags(read_times, sent, max_latency):
    """Lags (sent index minus received index) whose latency lies in 0..max_latency.

    Only lags with the window's even symbols on the even side are allowed, so a lane
    with swapped halves cannot match one symbol late.
    """
    newest = GROUP - 1
    last = int(np.floor((read_times[0] - sent.launch_delay) / sent.ui)) - newest
    first = last - int(np.ceil(max_latency / sent.ui))
    return [lag for lag in range(first, last + 1) if (lag - sent.first) % 2 == 0]


def overlap(stream, sent, lag):
    indices = sent.window_indices()
    received = indices - lag
    inside = (received >= 0) & (received < len(stream))
    return indices[inside], stream[received[inside]]


def align(received, sent, max_latency=60e-9):
    """The lag with the most matching symbols in the window."""
    stream = received.stream
    best = None
    for lag in candidate_lags(received.read_times, sent, max_latency):
        indices, got = overlap(stream, sent, lag)
        if len(indices) == 0:
            continue
        matches = int(np.sum(got == sent.symbols[indices]))
        if best is None or matches > best[0]:
            best = (matches, lag)
    if best is None:
        raise MeasurementError("the record holds no symbol of the compared window")
    return best[1]


def count_errors(received, sent, lag):
    indices, got = overlap(received.stream, sent, lag)
    if len(indices) < 4:
        raise MeasurementError(f"only {len(indices)} symbols of the window are in the record")
    expected = sent.symbols[indices]
    bit_errors = 0
    for level, reference in zip(got, expected):
        if level == INVALID:
            bit_errors += 2
        else:
            bit_errors += sum(a != b for a, b in zip(PAIR_OF_LEVEL[int(level)], PAIR_OF_LEVEL[int(reference)]))
    return Comparison(
        bit_errors=int(bit_errors),
        bits_checked=2 * len(indices),
        symbol_errors=int(np.sum(got != expected)),
        symbols_checked=len(indices),
        lag=lag,
        complete=len(indices) == sent.count)


def compare(wave, sent, vdd, max_latency=60e-9, lag=None):
    received = read_registers(wave, vdd, sent.ui)
    if lag is None:
        lag = align(received, sent, max_latency)
    return count_errors(received, sent, lag), received
