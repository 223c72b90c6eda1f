import numpy as np
from meas.prbs import LEVELS
from scipy.special import log_ndtr

from . import ModelError
from .clocking import odd_phase
from .eye import timing_margins
from .pulse import LEVEL_SCALE, compress, cursors

NOISE_V = 2e-3
JITTER_S = 4e-12
BIN_V = 100e-6
BATHTUB_STEP_S = 2e-12
JITTER_REACH = 6.0   # kernel half-width in sigma
LN10 = np.log(10.0)


def logsumexp(values, axis=None):
    """ln sum exp(values), safe for very negative values."""
    values = np.asarray(values, dtype=float)
    peak = np.max(values, axis=axis, keepdims=True)
    peak = np.where(np.isfinite(peak), peak, 0.0)
    total = np.log(np.sum(np.exp(values - peak), axis=axis, keepdims=True)) + peak
    return np.squeeze(total, axis=axis) if axis is not None else float(total.reshape(()))


# ISI DISTRIBUTION

def isi_distribution(residual, bin_v=BIN_V):
    """PDF of sum_j (a_j / 3) h_j, j != 0, for independent equiprobable a_j in {-3, -1, +1, +3}.

    Each cursor's four contributions are rounded to the grid and convolved in turn.
    Returns the grid values (V) that carry probability and their probabilities.
    """
    probabilities = np.ones(1)
    first_bin = 0
    for cursor in np.asarray(residual, dtype=float):
        shifts = np.rint(np.array(LEVELS) / LEVEL_SCALE * cursor / bin_v).astype(int)
        if not shifts.any():
            continue
        low = shifts.min()
        spread = np.zeros(len(probabilities) + shifts.max() - low)
        for shift in shifts:
            spread[shift - low:shift - low + len(probabilities)] += probabilities / len(LEVELS)
        probabilities = spread
        first_bin += low
    carried = probabilities > 0
    values = (first_bin + np.arange(len(probabilities)))[carried] * bin_v
    return values, probabilities[carried]


# ERROR PROBABILITY

def error_log_probability(values, probabilities, sigma, lower=None, upper=None):
    """ln P(v + n < lower or v + n > upper), v on the given distribution, n ~ N(0, sigma^2)."""
    if not sigma > 0:
        raise ModelError("the statistical eye needs a positive noise sigma")
    log_weights = np.log(np.asarray(probabilities, dtype=float))
    values = np.asarray(values, dtype=float)
    terms = []
    if lower is not None:
        terms.append(log_weights + log_ndtr((lower - values) / sigma))
    if upper is not None:
        terms.append(log_weights + log_ndtr((values - upper) / sigma))
    if not terms:
        return -np.inf
    return float(logsumexp(np.concatenate(terms)))


def decision_bounds(thresholds):
    """(lower, upper) threshold of each PAM4 level from ordered (lo, mid, up) thresholds."""
    lo, mid, up = thresholds
    if not lo < mid < up:
        raise ModelError(f"thresholds {lo * 1e3:.1f}, {mid * 1e3:.1f}, {up * 1e3:.1f} mV are not in order")
    return {-3: (None, lo), -1: (lo, mid), 1: (mid, up), 3: (up, None)}


def phase_error_log(link, phase, thresholds, sigma=NOISE_V, bin_v=BIN_V):
    """ln SER of one phase without jitter: each level equiprobable, ISI and noise Gaussian at the slicer."""
    offsets, values = cursors(link, phase)
    main = values[offsets == 0][0]
    isi, probabilities = isi_distribution(values[offsets != 0], bin_v)
    terms = []
    for level, (lower, upper) in decision_bounds(thresholds).items():
        received = compress(link, level / LEVEL_SCALE * main + isi)
        terms.append(error_log_probability(received, probabilities, sigma, lower, upper))
    return float(logsumexp(terms) - np.log(len(LEVELS)))


def symbol_error_log(link, even_phase, odd_phase_s, thresholds, sigma=NOISE_V, bin_v=BIN_V):
    """ln SER over both phases, thresholds = {'even': (lo, mid, up), 'odd': (...)} in V."""
    even = phase_error_log(link, even_phase, thresholds["even"], sigma, bin_v)
    odd = phase_error_log(link, odd_phase_s, thresholds["odd"], sigma, bin_v)
    return float(np.logaddexp(even, odd) - np.log(2))


# JITTER AND BATHTUB

def jitter_kernel(step, sigma):
    """Gaussian weights of the sampling-instant error on the phase grid."""
    reach = int(np.ceil(JITTER_REACH * sigma / step)) if sigma > 0 else 0
    if reach == 0:
        return np.zeros(1)
    offsets = np.arange(-reach, reach + 1) * step
    log_weights = -0.5 * (offsets / sigma) ** 2
    return log_weights - logsumexp(log_weights)


def with_jitter(log_ser, log_kernel):
    """SER(tau) = sum_k w_k SER0(tau + k step): random jitter as a convolution in time.

    Returns the points whose kernel lies wholly inside the grid.
    """
    reach = (len(log_kernel) - 1) // 2
    count = len(log_ser) - 2 * reach
    if count < 1:
        raise ModelError("the phase grid is shorter than the jitter kernel")
    windows = np.lib.stride_tricks.sliding_window_view(log_ser, len(log_kernel))
    return logsumexp(windows + log_kernel, axis=1)[:count]


def bathtub(link, code, phases, thresholds, sigma=NOISE_V, jitter=JITTER_S, bin_v=BIN_V):
    """log10 SER against the even-symbol phase, the odd phase following at its fixed spacing.

    Returns the phases of a BATHTUB_STEP_S grid over the span given, and the estimate at each.
    """
    phases = np.arange(phases[0], phases[-1] + BATHTUB_STEP_S / 2, BATHTUB_STEP_S)
    log_kernel = jitter_kernel(BATHTUB_STEP_S, jitter)
    reach = (len(log_kernel) - 1) // 2
    grid = phases[0] + BATHTUB_STEP_S * np.arange(-reach, len(phases) + reach)
    log_ser = np.array([symbol_error_log(link, phase, odd_phase(link.char, code, phase), thresholds, sigma, bin_v)
                        for phase in grid])
    return phases, with_jitter(log_ser, log_kernel) / LN10


def bathtub_margins(phases, log10_ser, chosen, target_log10):
    """Left and right distance from the chosen phase to where the SER estimate rises above the target."""
    return timing_margins(phases, target_log10 - np.asarray(log10_ser, dtype=float), chosen)
