import numpy as np

from . import MeasurementError
from .prbs import LEVELS
from .timing import crossings

EYES = ("lower", "middle", "upper")


def sampling_edges(wave, vdd):
    """Rising edges of ph0 and ph180 at vdd/2 in time order, and whether each is ph0."""
    wave.require(["ph0", "ph180"])
    hysteresis = 0.1 * vdd
    even = crossings(wave.time, wave["ph0"], vdd / 2, "rising", hysteresis)
    odd = crossings(wave.time, wave["ph180"], vdd / 2, "rising", hysteresis)
    if len(even) < 2 or len(odd) < 2:
        raise MeasurementError(f"{wave.source}: {len(even)} ph0 and {len(odd)} ph180 rising edges")
    times = np.concatenate([even, odd])
    is_even = np.concatenate([np.ones(len(even), bool), np.zeros(len(odd), bool)])
    order = np.argsort(times, kind="stable")
    times, is_even = times[order], is_even[order]
    bad = (np.diff(times) <= 0) | (is_even[1:] == is_even[:-1])
    if np.any(bad):
        where = times[1:][bad][0]
        raise MeasurementError(f"{wave.source}: ph0 and ph180 edges do not alternate near {where * 1e9:.3f} ns")
    return times, is_even


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the record")
    return np.interp(instants, time, values)


class Alignment:
    """Which edge sampled each symbol of the window that the record covers."""

    def __init__(self, lag, indices, edges, score):
        self.lag = lag
        self.indices = indices
        self.edges = edges
        self.score = score


def align_samples(edge_times, is_even, samples, sent, max_delay=30e-9):
    """The edge-to-symbol lag that best correlates the samples with the sent levels.

    Window symbols of even index must fall on ph0, so only lags of that parity are tried.
    """
    parity = (sent.first - (0 if is_even[0] else 1)) % 2
    last = int(np.floor((edge_times[0] - sent.launch_delay) / sent.ui))
    first = last - int(np.ceil(max_delay / sent.ui))
    best = None
    for lag in range(first, last + 1):
        if (lag - parity) % 2:
            continue
        indices = sent.window_indices()
        edges = indices - lag
        inside = (edges >= 0) & (edges < len(samples))
        if np.sum(inside) < 8:
            continue
        levels = sent.symbols[indices[inside]]
        values = samples[edges[inside]]
        if np.std(values) == 0 or np.std(levels) == 0:
            continue
        score = float(np.corrcoef(values, levels)[0, 1])
        if best is None or score > best.score:
            best = Alignment(lag, indices[inside], edges[inside], score)
    if best is None:
        raise MeasurementError("the sampling edges cover too little of the compared window")
    return best


def eye_heights(values, levels):
    """Lower, middle and upper eye: smallest sample of the upper level less largest of the lower."""
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels)
    heights = []
    for below, above in zip(LEVELS[:-1], LEVELS[1:]):
        low = values[levels == below]
        high = values[levels == above]
        if len(low) == 0 or len(high) == 0:
            raise MeasurementError(f"no samples of level {below if len(low) == 0 else above}")
        heights.append(high.min() - low.max())
    return np.array(heights)


def level_means(values, levels):
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels)
    return np.array([values[levels == level].mean() for level in LEVELS])


class Eye:
    def __init__(self, heights, means, alignment, edge_times, complete):
        self.heights = heights
        self.means = means
        self.alignment = alignment
        self.edge_times = edge_times
        self.complete = complete

    @property
    def minimum(self):
        return float(self.heights.min())


def measure(wave, sent, vdd, max_delay=30e-9, decision_delays=(0.0, 0.0)):
    """Eye at the slicer input (ctle_p - ctle_n) at the lane's decision instants.

    Each instant is its clock's rising mid-supply crossing plus that phase's decision delay
    (ph0, ph180), because the StrongARM decides some 30 ps after the crossing.
    """
    wave.require(["ctle_p", "ctle_n"])
    difference = wave["ctle_p"] - wave["ctle_n"]
    edge_times, is_even = sampling_edges(wave, vdd)
    edge_times = edge_times + np.where(is_even, decision_delays[0], decision_delays[1])
    samples = sample(wave.time, difference, edge_times)
    alignment = align_samples(edge_times, is_even, samples, sent, max_delay)
    levels = sent.symbols[alignment.indices]
    values = samples[alignment.edges]
    return Eye(eye_heights(values, levels), level_means(values, levels), alignment, edge_times,
               len(alignment.indices) == sent.count)


def offset_sweep(wave, sent, eye, offsets):
    """Smallest eye with every sampling instant moved by each offset, keeping the alignment."""
    difference = wave["ctle_p"] - wave["ctle_n"]
    levels = sent.symbols[eye.alignment.indices]
    instants = eye.edge_times[eye.alignment.edges]
    results = []
    for offset in offsets:
        shifted = instants + offset
        if shifted.min() < wave.time[0] or shifted.max() > wave.time[-1]:
            continue
        values = np.interp(shifted, wave.time, difference)
        results.append((offset, float(eye_heights(values, levels).min())))
    return results
