import numpy as np
import pytest

from meas import MeasurementError
from meas.compare import INVALID, compare, thermometer
from meas.stimulus import Sent
from synthetic_lane import VDD, make_record, to_wave


@pytest.fixture(scope="module")
def ideal():
    columns, record = make_record()
    return columns, Sent(record)


def run(columns, sent, **options):
    result, _ = compare(to_wave(columns), sent, VDD, **options)
    return result


def test_thermometer():
    lo, mid, up = np.array([[0, 1, 1, 1, 0, 1], [0, 0, 1, 1, 1, 0], [0, 0, 0, 1, 0, 1]])
    assert list(thermometer(lo, mid, up)) == [-3, -1, 1, 3, INVALID, INVALID]


def test_ideal_record(ideal):
    result = run(*ideal)
    assert (result.bit_errors, result.bits_checked, result.symbol_errors) == (0, 254, 0)
    assert result.complete


@pytest.mark.parametrize("position, level, errors", [(10, -1, 2), (10, 1, 1), (126, 3, 1), (0, -1, 1)])
def test_flipped_decision(position, level, errors):
    columns, record = make_record(flip=(position, level))
    result = run(columns, Sent(record))
    assert (result.bit_errors, result.bits_checked, result.symbol_errors) == (errors, 254, 1)


def test_swapped_halves(ideal):
    columns, sent = ideal
    swapped = dict(columns)
    for name in columns:
        if name.startswith("q_e_"):
            other = "q_o_" + name[4:]
            swapped[name], swapped[other] = columns[other], columns[name]
    assert run(swapped, sent).bit_errors > 50


def test_reversed_register_order(ideal):
    columns, sent = ideal
    reversed_columns = dict(columns)
    for name in columns:
        if name.startswith("q_"):
            reversed_columns[name] = columns[name[:-1] + str(3 - int(name[-1]))]
    assert run(reversed_columns, sent).bit_errors > 50


def test_decisions_one_symbol_late():
    columns, record = make_record(shift=1)
    assert run(columns, Sent(record)).bit_errors > 50


def test_shifted_window(ideal):
    columns, sent = ideal
    best = run(columns, sent)
    assert run(columns, sent, lag=best.lag + 2).bit_errors > 50


def test_inconsistent_thermometer(ideal):
    columns, sent = ideal
    broken = dict(columns)
    broken["q_o_up1"] = np.full_like(columns["q_o_up1"], VDD)
    result = run(broken, sent)
    assert result.bit_errors > 0 and result.bits_checked == 254


def test_truncated_record(ideal):
    columns, sent = ideal
    keep = columns["time"] < sent.launch[sent.first + 100]
    result = run({name: values[keep] for name, values in columns.items()}, sent)
    assert result.bits_checked < 254 and not result.complete

    keep = columns["time"] < sent.launch[sent.first]
    with pytest.raises(MeasurementError):
        run({name: values[keep] for name, values in columns.items()}, sent)


def test_start_up_glitch_on_load_clock(ideal):
    columns, sent = ideal
    glitch = dict(columns)
    early = (columns["time"] > 1.5e-9) & (columns["time"] < 2.5e-9)
    glitch["ld_even"] = np.where(early, VDD, columns["ld_even"])
    assert run(glitch, sent).bit_errors == 0


def test_load_clock_missing_an_edge(ideal):
    columns, sent = ideal
    broken = dict(columns)
    middle = (columns["time"] > 40e-9) & (columns["time"] < 44e-9)
    broken["ld_even"] = np.where(middle, 0.0, columns["ld_even"])
    with pytest.raises(MeasurementError, match="ld_even edges"):
        run(broken, sent)


def test_missing_load_clock(ideal):
    columns, sent = ideal
    flat = dict(columns)
    flat["ld_even"] = np.zeros_like(columns["ld_even"])
    with pytest.raises(MeasurementError, match="ld_even"):
        run(flat, sent)
