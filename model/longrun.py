import numpy as np

from . import ModelError
from .eye import lane_levels, pattern_sweep

JITTER_STEP_S = 0.25e-12
JITTER_CLIP = 10.0       # sigma
PRBS_TAPS = (6, 7)
PRBS_PERIOD = 127
GRAY_MSB = np.array([0, 0, 1, 1])   # levels -3, -1, +1, +3
GRAY_LSB = np.array([0, 1, 1, 0])


def thermometer_decode(up, mid, lo):
    """+3 if up, +1 if mid and not up, -1 if lo and not mid, -3 if not lo."""
    up, mid, lo = (np.asarray(bit, dtype=bool) for bit in (up, mid, lo))
    return np.where(up, 3, np.where(mid, 1, np.where(lo, -1, -3)))


def gray_bits(levels):
    """b[2k], b[2k+1] of each symbol, interleaved."""
    index = (np.asarray(levels, dtype=int) + 3) // 2
    bits = np.empty(2 * len(index), dtype=np.int8)
    bits[0::2] = GRAY_MSB[index]
    bits[1::2] = GRAY_LSB[index]
    return bits


def prbs7_errors(bits):
    """Bit errors seen by a PRBS7 checker that loads its register from the first seven bits.

    After loading, the checker runs free on b[n] = b[n-6] ^ b[n-7] and compares every
    later bit, so each wrong bit counts once.
    """
    bits = np.asarray(bits, dtype=np.int8)
    if len(bits) < PRBS_PERIOD + 7:
        raise ModelError(f"{len(bits)} bits are too few for the PRBS7 checker")
    sequence = np.empty(PRBS_PERIOD + 7, dtype=np.int8)
    sequence[:7] = bits[:7]
    if not sequence[:7].any():
        raise ModelError("the PRBS7 checker loaded seven zeros and cannot lock")
    for index in range(7, len(sequence)):
        sequence[index] = sequence[index - PRBS_TAPS[0]] ^ sequence[index - PRBS_TAPS[1]]
    expected = sequence[np.arange(len(bits)) % PRBS_PERIOD]
    return int(np.count_nonzero(bits[7:] != expected[7:]))


def long_run(link, even_phase, odd_phase_s, thresholds, count, sigma, jitter, seed=1):
    """PRBS7 PAM4 symbols through the model with Gaussian noise and random jitter.

    Each decision takes its own instant error (clipped at 10 sigma) and its own noise.
    The noiseless slicer input of each of the 254 stream positions is tabulated against
    the instant error on a 0.25 ps grid and interpolated. thresholds maps each data
    slicer to its threshold in V.
    """
    if count < PRBS_PERIOD + 7:
        raise ModelError(f"a long run needs at least {PRBS_PERIOD + 7} symbols")
    levels = lane_levels()
    if jitter > 0:
        reach = JITTER_CLIP * jitter
        grid = np.arange(-reach, reach + JITTER_STEP_S / 2, JITTER_STEP_S)
    else:
        grid = np.zeros(1)
    table = pattern_sweep(link, levels, even_phase + grid, odd_phase_s + grid)

    # INSTANTS AND NOISE
    generator = np.random.default_rng(seed)
    position = np.arange(count) % len(levels)
    if jitter > 0:
        error = np.clip(generator.normal(0.0, jitter, count), grid[0], grid[-1])
        place = (error - grid[0]) / JITTER_STEP_S
        lower = np.minimum(np.floor(place).astype(int), len(grid) - 2)
        fraction = place - lower
        received = table[lower, position] * (1 - fraction) + table[lower + 1, position] * fraction
    else:
        received = table[0, position]
    if sigma > 0:
        received = received + generator.normal(0.0, sigma, count)

    # DECISIONS
    even = position % 2 == 0
    decided = {}
    for name in ("up", "mid", "lo"):
        limit = np.where(even, thresholds[f"e_{name}"], thresholds[f"o_{name}"])
        decided[name] = received > limit
    symbols = thermometer_decode(decided["up"], decided["mid"], decided["lo"])

    return {
        "symbols": count,
        "symbol_errors": int(np.count_nonzero(symbols != levels[position])),
        "bit_errors": prbs7_errors(gray_bits(symbols)),
    }
