import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

from . import MeasurementError
from .prbs import LEVELS, PAIR_OF_LEVEL
from .stimulus import load_sent
from .timing import crossings
from .wave import read_wrdata

SLICERS = ("e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo")
Q_LINES = [f"q_{slicer}{bit}" for slicer in SLICERS for bit in range(4)]
CK250_LINE = 28
CK125_LINE = 29
COLUMNS = ["padp", "padn", "ck250", "ck125", "ld_even", "ld_odd"] + Q_LINES
WORD_SYMBOLS = 16
STAGES = ("pad_to_decision", "decision_to_demux", "demux_to_capture", "capture_to_word")


# PAD CROSSING

def coarse_lag(time, difference, sent, max_delay, step):
    """Lag after launch at which the pad, sampled half a UI later, best follows the sent levels.

    Where several lags score alike (flat symbol tops), the middle of them is taken, so the
    symbol boundary sits near launch + lag.
    """
    lags = np.arange(0.0, max_delay, step)
    centres = sent.launch + sent.ui / 2
    usable = centres + max_delay <= time[-1]
    if np.sum(usable) < 32:
        raise MeasurementError(f"the record covers {np.sum(usable)} symbols {max_delay * 1e9:g} ns after "
                               "their launch, need 32")
    levels = sent.symbols[usable].astype(float)
    samples = np.interp(centres[usable][None, :] + lags[:, None], time, difference)
    samples = samples - samples.mean(axis=1, keepdims=True)
    spread = np.sqrt(np.sum(samples ** 2, axis=1))
    centred = levels - levels.mean()
    scores = samples @ centred / np.where(spread > 0, spread, np.inf) / np.sqrt(np.sum(centred ** 2))
    best = float(scores.max())
    if best < 0.5:
        raise MeasurementError(f"the pad waveform does not follow the sent symbols (best correlation {best:.2f})")
    return float(np.mean(lags[scores >= best - 0.02]))


def pad_levels(time, difference, sent, lag):
    centres = sent.launch + sent.ui / 2 + lag
    inside = centres <= time[-1]
    values = np.interp(centres[inside], time, difference)
    symbols = sent.symbols[inside]
    levels = {}
    for level in LEVELS:
        chosen = values[symbols == level]
        if len(chosen) < 2:
            raise MeasurementError(f"fewer than two pad samples of level {level:+d}")
        levels[level] = float(np.median(chosen))
    ordered = [levels[level] for level in LEVELS]
    if np.any(np.diff(ordered) <= 0):
        listed = ", ".join(f"{value * 1e3:.1f}" for value in ordered)
        raise MeasurementError(f"pad levels are not in order: {listed} mV")
    return levels


def pad_delay(time, difference, sent, max_delay=30e-9, step=5e-12, minimum=8):
    """Delay from a symbol's launch to its pad crossing.

    Only transitions between opposite levels (-3 and +3, -1 and +1) are timed, each at the
    midpoint of its two pad levels. Returns the median over the run, the count and the spread.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    ui = sent.ui
    lag = coarse_lag(time, difference, sent, max_delay, step)
    levels = pad_levels(time, difference, sent, lag)

    delays = []
    for k in range(1, len(sent.symbols)):
        before, after = int(sent.symbols[k - 1]), int(sent.symbols[k])
        if before != -after:
            continue
        expected = sent.launch[k] + lag
        if expected + ui / 2 > time[-1]:
            break
        window = (time >= expected - ui / 2) & (time <= expected + ui / 2)
        found = crossings(time[window], difference[window], (levels[before] + levels[after]) / 2,
                          "rising" if after > before else "falling")
        if len(found):
            delays.append(found[np.argmin(np.abs(found - expected))] - sent.launch[k])
    if len(delays) < minimum:
        raise MeasurementError(f"{len(delays)} timed pad transitions between opposite levels, need {minimum}")
    delays = np.array(delays)
    return float(np.median(delays)), len(delays), float(np.ptp(delays))


# CLOCKS, LOADS AND DEMUX4 OUTPUTS

def rising_edges(wave, name, vdd):
    return crossings(wave.time, wave[name], vdd / 2, "rising", 0.1 * vdd)


def periodic(edges, period, name, tolerance=20e-12):
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising edges of {name}, need three")
    steps = np.diff(edges)
    wrong = np.nonzero(np.abs(steps - period) > tolerance)[0]
    if len(wrong):
        at = edges[wrong[0]]
        raise MeasurementError(f"{name} edges at {at * 1e9:.3f} and {edges[wrong[0] + 1] * 1e9:.3f} ns are not "
                               f"{period * 1e9:g} ns apart")
    return edges


def word_clock(ck250, ck125, tolerance=50e-12):
    """Index of the CK250 edge that each CK125 edge coincides with."""
    indices = []
    for edge in ck125:
        nearest = int(np.argmin(np.abs(ck250 - edge)))
        if abs(ck250[nearest] - edge) > tolerance:
            raise MeasurementError(f"CK125 rises at {edge * 1e9:.3f} ns with no CK250 edge within "
                                   f"{tolerance * 1e12:.0f} ps")
        indices.append(nearest)
    return np.array(indices, dtype=int)


def logic_events(time, values, level, hysteresis):
    """Start state and (time, state) changes of a logic line, judged with hysteresis.

    Each change is placed at the last crossing of level before the line is decisively on its
    new side, so a dip into the band between thresholds is no change.
    """
    high = values > level + hysteresis
    low = values < level - hysteresis
    decisive = np.nonzero(high | low)[0]
    if len(decisive) == 0:
        raise MeasurementError("never reaches a logic level")
    states = high[decisive]
    events = []
    for change in np.nonzero(states[1:] != states[:-1])[0]:
        start, stop = decisive[change], decisive[change + 1]
        offset = values[start:stop + 1] - level
        if not states[change + 1]:
            offset = -offset
        straddle = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
        j = start + straddle[-1]
        fraction = (level - values[j]) / (values[j + 1] - values[j])
        events.append((time[j] + fraction * (time[j + 1] - time[j]), bool(states[change + 1])))
    return bool(states[0]), events


def demux_outputs(wave, vdd):
    """Start bits and time-ordered (time, line, state) changes of the 28 demux4 outputs."""
    start = 0
    changes = []
    for line, name in enumerate(Q_LINES):
        try:
            state, events = logic_events(wave.time, wave[name], vdd / 2, 0.1 * vdd)
        except MeasurementError as error:
            raise MeasurementError(f"{wave.source}: {name} {error}") from None
        start |= int(state) << line
        changes += [(when, line, value) for when, value in events]
    changes.sort()
    return start, changes


def clock_to_q(loads, changes, side, settle):
    """Median delay of one side's demux4 output changes after that side's load edge."""
    delays = []
    for when, line, _ in changes:
        if when < settle or Q_LINES[line][2] != side:
            continue
        earlier = loads[loads < when]
        if len(earlier):
            delays.append(when - earlier[-1])
    if not delays:
        raise MeasurementError(f"no q_{side}_* change after {settle * 1e9:g} ns follows a load")
    delay = float(np.median(delays))
    if delay > 1e-9:
        raise MeasurementError(f"q_{side}_* change {delay * 1e9:.3f} ns after their load edge, more than 1 ns")
    return delay


def after_ck250(changes, ck250, settle, guard=20e-12, period=4e-9):
    """Smallest and largest delay of a demux4 output change after the last CK250 rising edge.

    A change within guard of a CK250 edge fails, because the word capture would then race it.
    """
    delays = []
    for when, line, _ in changes:
        earlier = ck250[ck250 <= when]
        if when < settle or not len(earlier):
            continue
        delay = when - earlier[-1]
        if delay < guard or delay > period - guard:
            raise MeasurementError(f"{Q_LINES[line]} changes {delay * 1e12:.0f} ps after the CK250 edge at "
                                   f"{earlier[-1] * 1e9:.3f} ns, too close for the capture")
        delays.append(delay)
    if not delays:
        raise MeasurementError(f"no demux4 output changes after {settle * 1e9:g} ns")
    return min(delays), max(delays)


# RTL REPLAY

def write_stimulus(path, start, changes, ck250, ck125_on, ck250_period=4e-9):
    """Event file of tb/latency_tb.sv in integer picoseconds.

    Each CK125 edge is driven at the time of the CK250 edge that it coincides with, because
    the logic takes the two clocks as one tree. A clock edge goes ahead of a q change in the
    same picosecond.
    """
    events = []
    for edge in ck250:
        events.append((round(edge * 1e12), 0, CK250_LINE, 1))
        events.append((round((edge + ck250_period / 2) * 1e12), 0, CK250_LINE, 0))
    for index in ck125_on:
        events.append((round(ck250[index] * 1e12), 0, CK125_LINE, 1))
        events.append((round((ck250[index] + ck250_period) * 1e12), 0, CK125_LINE, 0))
    for when, line, value in changes:
        events.append((round(when * 1e12), 1, line, int(value)))
    events.sort()
    if events and events[0][0] <= 2:
        raise MeasurementError("an event falls within the replay's reset pulse")
    with open(path, "w") as handle:
        handle.write(f"start {start:07x}\n")
        for when, _, line, value in events:
            handle.write(f"{when} {line} {value}\n")


def run_rtl(folder, testbench, rtl, stimulus):
    """Compiles the replay bench with the capture RTL in Icarus, runs it and returns its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on the path")
    for source in (testbench, rtl):
        if not os.path.isfile(source):
            raise MeasurementError(f"{source}: no such file")
    image = os.path.join(folder, "latency_tb.vvp")
    log = os.path.join(folder, "rtl.log")
    if os.path.exists(log):
        os.remove(log)
    steps = [["iverilog", "-g2012", "-o", image, "-s", "latency_tb", testbench, rtl],
             ["vvp", "-n", image, f"+stimulus={stimulus}", f"+log={log}"]]
    for command in steps:
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            message = (result.stderr or result.stdout).strip().splitlines()
            raise MeasurementError(f"{command[0]} failed: {message[0] if message else result.returncode}")
    return log


def hex_value(text, digits):
    if len(text) != digits:
        return None
    try:
        return int(text, 16)
    except ValueError:
        return None


def read_rtl_log(path):
    """CK250 captures (time, half-word) and CK125 words (time, word) of the replay, times in s.

    A value with unknown bits is None. The log must end with its end line.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    captures, words = [], []
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if ended:
                raise MeasurementError(f"{path}: line {number} follows the end line")
            try:
                when = int(fields[1]) * 1e-12
            except (IndexError, ValueError):
                raise MeasurementError(f"{path}: line {number} is malformed") from None
            if fields[0] == "end" and len(fields) == 2:
                ended = True
            elif fields[0] == "capture" and len(fields) == 3 and len(fields[2]) == 4:
                captures.append((when, hex_value(fields[2], 4)))
            elif fields[0] == "word" and len(fields) == 3 and len(fields[2]) == 8:
                words.append((when, hex_value(fields[2], 8)))
            else:
                raise MeasurementError(f"{path}: line {number} is malformed")
    if not ended:
        raise MeasurementError(f"{path}: no end line, the replay stopped early")
    for name, record in (("capture", captures), ("word", words)):
        times = [when for when, _ in record]
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{path}: {name} times do not increase")
    return captures, words


def word_edges(words, ck250, ck125, ck125_on):
    """Words timed by their own CK125 pin crossing rather than the replay's picosecond."""
    by_picosecond = {round(ck250[index] * 1e12): edge for index, edge in zip(ck125_on, ck125)}
    timed = []
    for when, value in words:
        key = round(when * 1e12)
        if key not in by_picosecond:
            raise MeasurementError(f"the replay registered a word at {when * 1e9:.3f} ns, where CK125 does not rise")
        timed.append((by_picosecond[key], value))
    return timed


# WORDS AGAINST THE SENT SYMBOLS

def word_value(symbols):
    """32-bit word of 16 symbols, the earliest at bits 31:30 with b[2k] the higher bit."""
    value = 0
    for symbol in symbols:
        high, low = PAIR_OF_LEVEL[int(symbol)]
        value = (value << 2) | (high << 1) | low
    return value


class Match:
    def __init__(self, starts, full, errors, bits):
        self.starts = starts
        self.full = full
        self.errors = errors
        self.bits = bits


def match_words(words, sent, pad_times, max_latency=60e-9, min_words=3):
    """Sent index of the earliest symbol of each word.

    Word j holds symbols start + 16 j. Of the starts that keep every window word causal and
    within max_latency, the one with the fewest bit errors over the window words is kept, and
    it must have none: a word in the wrong order is a mapping error, not a latency.
    """
    if not words:
        raise MeasurementError("the replay registered no word")
    times = np.array([when for when, _ in words])
    values = [value for _, value in words]
    first, last = sent.first, sent.first + sent.count - 1
    steps = WORD_SYMBOLS * np.arange(len(words))
    best = None
    for start in range(first - steps[-1], last + 1):
        starts = start + steps
        full = (starts >= first) & (starts + WORD_SYMBOLS - 1 <= last)
        if np.sum(full) < min_words:
            continue
        chosen = np.nonzero(full)[0]
        latencies = times[chosen] - pad_times[starts[chosen]]
        tail = times[chosen] - pad_times[starts[chosen] + WORD_SYMBOLS - 1]
        if np.any(tail <= 0) or np.any(latencies > max_latency):
            continue
        errors = 0
        for j in chosen:
            expected = word_value(sent.symbols[starts[j]:starts[j] + WORD_SYMBOLS])
            errors += 32 if values[j] is None else bin(values[j] ^ expected).count("1")
        if best is None or errors < best.errors:
            best = Match(starts, full, errors, 32 * len(chosen))
    if best is None:
        raise MeasurementError(f"fewer than {min_words} registered words hold 16 window symbols within "
                               f"{max_latency * 1e9:g} ns of the pad")
    if best.errors:
        raise MeasurementError(f"the registered words differ from the sent symbols in {best.errors} of "
                               f"{best.bits} bits at their best alignment")
    return best


def read_instants(path):
    """Decision instant of each compared symbol, in s after its launch, keyed by sent index."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    instants = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                index, offset = int(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise MeasurementError(f"{path}: line {number} is not `index seconds`") from None
            if len(fields) != 2 or not np.isfinite(offset) or index in instants:
                raise MeasurementError(f"{path}: line {number} is malformed or repeats a symbol")
            instants[index] = offset
    if not instants:
        raise MeasurementError(f"{path}: no instants")
    return instants


# LATENCY

class Timing:
    """What the latency needs from one run, times in s."""

    def __init__(self, sent, pad_delay, decisions, even_loads, odd_loads, clock_to_q, captures, words):
        self.sent = sent
        self.pad_times = sent.launch + pad_delay
        self.decisions = decisions
        self.loads = {"e": np.asarray(even_loads), "o": np.asarray(odd_loads)}
        self.clock_to_q = clock_to_q
        self.captures = captures
        self.words = words


def first_capture(captures, word_time, word):
    """CK250 capture of the word's earlier half.

    That is the last capture before the word's edge whose half-word, followed by the next
    capture's, makes up the word.
    """
    found = None
    for (when, half), (next_when, next_half) in zip(captures[:-1], captures[1:]):
        if next_when >= word_time:
            break
        if half == word >> 16 and next_half == word & 0xFFFF:
            found = when
    if found is None:
        raise MeasurementError(f"no CK250 capture holds the first half of the word at {word_time * 1e9:.3f} ns")
    return found


def word_stages(timing, start, word_time, word):
    """Instants of one word's path from the pad crossing of its earliest symbol to the word edge.

    The earliest symbol sits at word[31:30], which the capture takes from the even demux4
    outputs (q_e_*3), so its own side's load is the last even load whose output settles
    before that capture.
    """
    symbols = np.arange(start, start + WORD_SYMBOLS)
    earliest = int(symbols[np.argmin(timing.pad_times[symbols])])
    if earliest not in timing.decisions:
        raise MeasurementError(f"no decision instant for symbol {earliest}")
    capture = first_capture(timing.captures, word_time, word)
    ready = timing.loads["e"] + timing.clock_to_q["e"]
    ready = ready[ready < capture]
    if not len(ready):
        raise MeasurementError(f"no even load settles before the capture at {capture * 1e9:.3f} ns")
    instants = [timing.pad_times[earliest], timing.sent.launch[earliest] + timing.decisions[earliest],
                ready[-1], capture, word_time]
    stages = np.diff(instants)
    if np.any(stages <= 0):
        raise MeasurementError(f"the word at {word_time * 1e9:.3f} ns has stages out of order: " +
                               ", ".join(f"{name} {value * 1e9:.3f} ns" for name, value in zip(STAGES, stages)))
    return earliest, dict(zip(STAGES, stages))


def latency(timing, max_latency=60e-9, min_words=3):
    match = match_words(timing.words, timing.sent, timing.pad_times, max_latency, min_words)
    results = []
    for j in np.nonzero(match.full)[0]:
        word_time, word = timing.words[j]
        earliest, stages = word_stages(timing, int(match.starts[j]), word_time, word)
        results.append((word_time - timing.pad_times[earliest], earliest, word_time, stages))
    worst = max(results, key=lambda result: result[0])
    return worst, results, match


# BENCH

def measure(wave_path, sent_path, instants_path, vdd, folder, testbench, rtl, settle=30e-9):
    sent = load_sent(sent_path)
    wave = read_wrdata(wave_path, required=COLUMNS, min_rows=100)
    decisions = read_instants(instants_path)
    delay, transitions, spread = pad_delay(wave.time, wave["padp"] - wave["padn"], sent)

    ck250 = periodic(rising_edges(wave, "ck250", vdd), 4e-9, "CK250")
    ck125 = periodic(rising_edges(wave, "ck125", vdd), 8e-9, "CK125")
    ck125_on = word_clock(ck250, ck125)
    even_loads = rising_edges(wave, "ld_even", vdd)
    odd_loads = rising_edges(wave, "ld_odd", vdd)
    start, changes = demux_outputs(wave, vdd)
    to_q = {"e": clock_to_q(even_loads, changes, "e", settle), "o": clock_to_q(odd_loads, changes, "o", settle)}
    earliest_q, latest_q = after_ck250(changes, ck250, settle)

    os.makedirs(folder, exist_ok=True)
    stimulus = os.path.join(folder, "stimulus.txt")
    write_stimulus(stimulus, start, changes, ck250, ck125_on)
    captures, words = read_rtl_log(run_rtl(folder, testbench, rtl, stimulus))
    words = word_edges(words, ck250, ck125, ck125_on)

    timing = Timing(sent, delay, decisions, even_loads, odd_loads, to_q, captures, words)
    worst, results, match = latency(timing)
    value, earliest, word_time, stages = worst

    # FIGURES
    lines = [f"latency_ns = {value * 1e9:.4f}"]
    lines += [f"latency_{name}_ns = {stages[name] * 1e9:.4f}" for name in STAGES]
    lines += [f"latency_words = {len(results)}",
              f"latency_bits_checked = {match.bits}",
              f"demux_q_after_ck250_min_ns = {earliest_q * 1e9:.4f}",
              f"demux_q_after_ck250_max_ns = {latest_q * 1e9:.4f}"]

    # INFORMATION
    lines.append(f"pad crossing: {delay * 1e9:.4f} ns after launch, median of {transitions} transitions "
                 f"between opposite levels (spread {spread * 1e12:.1f} ps)")
    lines.append(f"worst word: symbols {earliest} to {earliest + WORD_SYMBOLS - 1}, registered on CK125 at "
                 f"{word_time * 1e9:.3f} ns")
    lines.append("latency per word ns: " + " ".join(f"{result[0] * 1e9:.3f}" for result in results))
    lines.append(f"demux4 clock to q: even {to_q['e'] * 1e12:.1f} ps, odd {to_q['o'] * 1e12:.1f} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.latency",
        description="Latency from the pad crossing of a word's earliest symbol to the CK125 edge that "
                    "registers it, with the demux4 outputs of a lane run replayed into the capture RTL "
                    "in Icarus. The wrdata file holds the columns: time " + " ".join(COLUMNS))
    parser.add_argument("--wave", required=True, help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--sent", required=True, help="sent.json from meas.stimulus")
    parser.add_argument("--instants", required=True, help="decision instants from meas.lane_report")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--out", required=True, help="folder for the replay's files")
    parser.add_argument("--testbench", required=True, help="tb/latency_tb.sv")
    parser.add_argument("--rtl", required=True, help="rtl/capture.sv")
    parser.add_argument("--settle", type=float, default=30e-9,
                        help="start of the demux4 output timing, s")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("latency: --vdd must be positive", file=sys.stderr)
        return 1
    try:
        lines = measure(args.wave, args.sent, args.instants, args.vdd, args.out, args.testbench, args.rtl,
                        args.settle)
    except (MeasurementError, OSError) as error:
        print(f"latency: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
