import numpy as np
import pytest

from meas import MeasurementError
from meas.prbs import LEVEL_OF_PAIR, PERIOD, decode, encode, pattern, prbs7


def recurrence(count):
    bits = [1] * 7
    for _ in range(count):
        bits.append(bits[-6] ^ bits[-7])
    return bits[7:]


def test_matches_recurrence():
    assert list(prbs7(400)) == recurrence(400)


def test_known_prefix():
    prefix = "0000001000001100001010001111001"
    assert "".join(str(bit) for bit in prbs7(len(prefix))) == prefix


def test_period():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.sum(bits[:PERIOD]) == 64
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], bits[shift:shift + PERIOD])


def test_gray_map():
    assert list(encode([0, 0, 0, 1, 1, 1, 1, 0])) == [-3, -1, 1, 3]


def test_gray_neighbours_differ_in_one_bit():
    ordered = sorted(LEVEL_OF_PAIR.items(), key=lambda item: item[1])
    for (low, _), (high, _) in zip(ordered[:-1], ordered[1:]):
        assert sum(a != b for a, b in zip(low, high)) == 1


def test_round_trip():
    bits = prbs7(254)
    symbols = encode(bits)
    assert len(symbols) == 127
    assert np.array_equal(decode(symbols), bits)
    assert np.array_equal(pattern(), symbols)


def test_swapped_order_or_sign_is_caught():
    bits = prbs7(254)
    swapped = encode(np.stack([bits[1::2], bits[0::2]], axis=1).reshape(-1))
    assert not np.array_equal(swapped, pattern())
    assert not np.array_equal(decode(-pattern()), bits)


def test_bad_input():
    with pytest.raises(MeasurementError):
        decode([2])
    with pytest.raises(MeasurementError):
        encode([1, 0, 1])
