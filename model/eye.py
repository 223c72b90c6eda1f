import numpy as np
from meas.prbs import LEVELS, pattern

from . import ModelError
from .clocking import decision_instant, launch_delay, odd_phase
from .pulse import LEVEL_SCALE, compress, cursor_offsets, cursors, stream_samples

SWEEP_STEP_S = 1e-12


def lane_levels():
    """Symbols 0..253 of the lane's stream: PRBS7 PAM4 twice, so each symbol meets both phases."""
    return np.tile(pattern(), 2).astype(int)


# DETERMINISTIC EYE

def pattern_sweep(link, levels, even_phases, odd_phases):
    """Noiseless samples of a periodic stream, one row per phase pair, even symbols on even_phases."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    if count % 2:
        raise ModelError("the stream must hold whole symbol pairs")
    even_phases = np.atleast_1d(np.asarray(even_phases, dtype=float))
    odd_phases = np.atleast_1d(np.asarray(odd_phases, dtype=float))
    offsets = cursor_offsets(link, np.concatenate([even_phases, odd_phases]))
    _, even_cursors = cursors(link, even_phases, offsets)
    _, odd_cursors = cursors(link, odd_phases, offsets)
    history = levels[(np.arange(count)[:, np.newaxis] - offsets) % count] / LEVEL_SCALE
    linear = np.empty((len(even_phases), count))
    linear[:, 0::2] = even_cursors @ history[0::2].T
    linear[:, 1::2] = odd_cursors @ history[1::2].T
    return compress(link, linear)


def eye_heights(samples, levels):
    """Lower, middle and upper eye along the last axis: smallest upper-level sample less largest lower."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    heights = []
    for below, above in zip(LEVELS[:-1], LEVELS[1:]):
        if not np.any(levels == below) or not np.any(levels == above):
            raise ModelError(f"no samples of level {below if not np.any(levels == below) else above}")
        heights.append(samples[..., levels == above].min(axis=-1) - samples[..., levels == below].max(axis=-1))
    return np.stack(heights, axis=-1)


def level_medians(samples, levels):
    """Each level's median, which is what the logic's level search finds."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    return np.array([np.median(samples[levels == level]) for level in LEVELS])


# LAUNCH CHOICE

def open_intervals(phases, opening):
    """Runs of phases with a positive opening, each with its interpolated closing edges.

    Each run is (first index, last index, left edge, right edge, left closed, right closed).
    A run that reaches the end of the sweep takes that end as its edge and is not closed there.
    """
    phases = np.asarray(phases, dtype=float)
    opening = np.asarray(opening, dtype=float)
    is_open = np.concatenate([[False], opening > 0, [False]])
    starts = np.nonzero(is_open[1:-1] & ~is_open[:-2])[0]
    stops = np.nonzero(is_open[1:-1] & ~is_open[2:])[0]
    runs = []
    for first, last in zip(starts, stops):
        if first > 0:
            inside, outside = opening[first], opening[first - 1]
            left = phases[first] - (phases[first] - phases[first - 1]) * inside / (inside - outside)
        else:
            left = phases[0]
        if last < len(phases) - 1:
            inside, outside = opening[last], opening[last + 1]
            right = phases[last] + (phases[last + 1] - phases[last]) * inside / (inside - outside)
        else:
            right = phases[-1]
        runs.append((first, last, left, right, first > 0, last < len(phases) - 1))
    return runs


def timing_margins(phases, opening, chosen):
    """Left and right distance from the chosen phase to where the opening falls to zero.

    Returns (left, right, left closed, right closed). A side that stays open to the end of
    the sweep reports the distance to that end and False in its flag.
    """
    index = int(np.argmin(np.abs(np.asarray(phases, dtype=float) - chosen)))
    for first, last, left, right, left_closed, right_closed in open_intervals(phases, opening):
        if first <= index <= last:
            return chosen - left, right - chosen, left_closed, right_closed
    return 0.0, 0.0, True, True


def choose_phase(phases, opening):
    """The phase that maximises opening x nearer timing margin.

    The product weighs height and width alike, so neither a sharp peak near the edge of an
    opening nor a narrow opening of its own is chosen over a slightly lower phase with room
    on both sides, and a flat top is taken at its middle. A closed eye gives the phase of
    its least negative opening.
    """
    phases = np.asarray(phases, dtype=float)
    opening = np.asarray(opening, dtype=float)
    if opening.max() <= 0:
        return float(phases[np.argmax(opening)])
    score = np.zeros(len(phases))
    for first, last, left, right, _, _ in open_intervals(phases, opening):
        inside = slice(first, last + 1)
        score[inside] = opening[inside] * np.minimum(phases[inside] - left, right - phases[inside])
    return float(phases[np.argmax(score)])


class Launch:
    """The chosen sampling phase and what the deterministic eye shows there."""

    def __init__(self, link, code, phases, openings, chosen):
        char = link.char
        self.code = code
        self.phases = phases
        self.openings = openings
        self.phase = chosen
        self.odd_phase = odd_phase(char, code, chosen)
        self.first_instant = decision_instant(char, code, "even")
        self.delay = launch_delay(self.first_instant, chosen, char.period)
        self.levels = lane_levels()
        self.samples = pattern_sweep(link, self.levels, [self.phase], [self.odd_phase])[0]
        self.heights = eye_heights(self.samples, self.levels)
        self.left, self.right, self.left_closed, self.right_closed = timing_margins(phases, openings, chosen)

    @property
    def eye_min(self):
        return float(self.heights.min())


def sweep_phases(link):
    """Even-symbol sampling phases from one UI before the pulse peak to one UI after it."""
    return link.peak_time + np.arange(-link.ui, link.ui + SWEEP_STEP_S / 2, SWEEP_STEP_S)


def find_launch(link, code):
    """Sweeps the sampling phase over the symbol and keeps the best phase of the PRBS7 eye."""
    char = link.char
    phases = sweep_phases(link)
    odd = np.array([odd_phase(char, code, phase) for phase in phases])
    levels = lane_levels()
    openings = eye_heights(pattern_sweep(link, levels, phases, odd), levels).min(axis=1)
    return Launch(link, code, phases, openings, choose_phase(phases, openings))


# EYE OF A SENT RECORD

def sent_eye(link, sent, indices, offsets_s):
    """Eye heights of the sent symbols given, each sampled offset_s after its own launch."""
    indices = np.asarray(indices, dtype=int)
    if len(indices) == 0:
        raise ModelError("no instants to sample")
    if indices.min() < 0 or indices.max() >= len(sent.symbols):
        raise ModelError(f"symbol index outside the {len(sent.symbols)} sent symbols")
    samples = stream_samples(link, sent.symbols, sent.launch, indices, offsets_s)
    return eye_heights(samples, sent.symbols[indices]), samples

