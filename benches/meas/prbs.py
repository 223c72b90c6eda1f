import numpy as np

from . import MeasurementError

PERIOD = 127

# Gray map, first bit of the pair is the MSB
LEVEL_OF_PAIR = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
PAIR_OF_LEVEL = {level: pair for pair, level in LEVEL_OF_PAIR.items()}
LEVELS = (-3, -1, 1, 3)


def prbs7(count):
    """Bits of x^7 + x^6 + 1 from the all-ones seed, b[n] = b[n-6] ^ b[n-7]."""
    state = 0x7F
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def encode(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 2:
        raise MeasurementError(f"need an even number of bits, got {len(bits)}")
    return np.array([LEVEL_OF_PAIR[(int(bits[2 * k]), int(bits[2 * k + 1]))]
                     for k in range(len(bits) // 2)], dtype=np.int8)


def decode(symbols):
    bits = []
    for symbol in symbols:
        if int(symbol) not in PAIR_OF_LEVEL:
            raise MeasurementError(f"{symbol} is not a PAM4 level")
        bits.extend(PAIR_OF_LEVEL[int(symbol)])
    return np.array(bits, dtype=np.int8)


def pattern():
    """One period of the symbol stream: 127 symbols carry two periods of the bits."""
    return encode(prbs7(2 * PERIOD))
