import numpy as np

from meas.lane_report import COLUMNS
from meas.stimulus import Sent, build

UI = 500e-12
VDD = 1.8
NOMINAL = {-3: -0.24, -1: -0.08, 1: 0.08, 3: 0.24}
THRESHOLDS = {"lo": -0.16, "mid": 0.0, "up": 0.16}
SUPPLY_CURRENT = 10.6e-3 / 1.8


def clock(time, rises, high, ramp=40e-12):
    points = []
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (rise + high - ramp / 2, VDD), (rise + high + ramp / 2, 0.0)]
    corners = np.array(points)
    return np.interp(time, corners[:, 0], corners[:, 1], left=0.0, right=0.0)


def held(time, changes, values, ramp=20e-12):
    """A register output that takes values[k] at changes[k] and holds it."""
    result = np.zeros_like(time)
    previous = 0.0
    for change, value in zip(changes, values):
        level = VDD * value
        step = np.clip((time - change) / ramp, 0.0, 1.0)
        result = np.where(time >= change, previous + (level - previous) * step, result)
        previous = level
    return result


def make_record(preamble=16, symbols=127, flush=40, spread=None, shift=0, flip=None,
                first_edge=1.0e-9, launch_delay=0.2e-9):
    """A record of an ideal lane: ctle samples at each edge, decisions, demux4 loads and supply current.

    spread[level] moves alternate samples of that level up and down by that many volts.
    shift makes the decisions those of a symbol `shift` later than the one sampled.
    flip = (window position, level) replaces one decision.
    """
    spread = spread or {}
    record = build(preamble, symbols, flush, launch_delay, ui=UI)
    sent = Sent(record)
    stop = record["stop_time"] + 12e-9
    time = np.arange(0.0, stop, 10e-12)

    # sampling edges and what each one sees
    count = int((stop - first_edge) / UI) - 1
    edges = first_edge + UI * np.arange(count)
    lag = int(round((first_edge - launch_delay - 2e-9) / UI))
    lag += (lag - preamble) % 2
    values = np.zeros(count)
    seen = {level: 0 for level in NOMINAL}
    for m in range(count):
        index = m + lag
        if 0 <= index < len(sent.symbols):
            level = int(sent.symbols[index])
            sign = 1 if seen[level] % 2 == 0 else -1
            seen[level] += 1
            values[m] = NOMINAL[level] + sign * spread.get(level, 0.0)
    difference = np.interp(time, edges, values)

    # decisions
    decided = {}
    for m in range(count):
        index = m + lag + shift
        level = values[m] if shift == 0 else NOMINAL.get(
            int(sent.symbols[index]) if 0 <= index < len(sent.symbols) else -3)
        if flip is not None and index == preamble + flip[0]:
            level = NOMINAL[flip[1]]
        decided[m] = {name: int(level > threshold) for name, threshold in THRESHOLDS.items()}

    # clocks and loads
    columns = {"time": time}
    columns["ctle_p"] = 1.45 + difference / 2
    columns["ctle_n"] = 1.45 - difference / 2
    columns["ph0"] = clock(time, edges[0::2], 2 * UI / 2)
    columns["ph180"] = clock(time, edges[1::2], 2 * UI / 2)
    load_edges = np.arange(3, count, 8)
    even_loads = edges[load_edges] + 40e-12
    odd_loads = edges[load_edges[load_edges + 1 < count] + 1] + 40e-12
    columns["ld_even"] = clock(time, even_loads, 4 * UI)
    columns["ld_odd"] = clock(time, odd_loads, 4 * UI)
    for side, loads in (("e", even_loads), ("o", odd_loads)):
        for slicer in ("up", "mid", "lo", "err"):
            for position in range(4):
                bits = []
                for load in load_edges[:len(loads)]:
                    m = load + (1 if side == "o" else 0) - 3 - 2 * position
                    bits.append(decided[m].get(slicer, 0) if m >= 0 else 0)
                columns[f"q_{side}_{slicer}{position}"] = held(time, loads + 60e-12, bits)
    columns["ivdd"] = SUPPLY_CURRENT * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * (time - first_edge)))
    return columns, record


def write_record(path, columns):
    names = ["time"] + COLUMNS
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def to_wave(columns):
    from meas.wave import Wave
    names = ["time"] + COLUMNS
    return Wave(names, np.column_stack([columns[name] for name in names]), source="synthetic")
