import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import input_delay  # noqa: E402
from input_delay import Q_NAMES, q_delays, window  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.wave import Wave  # noqa: E402

STEP = 10e-12
PERIOD = 4e-9
CLOCK_EDGE = 50e-12
Q_EDGE = 200e-12


def ramp(time, centre, width, vdd, rising=True):
    """0 to vdd (or back) along a linear edge of the given width, crossing vdd/2 at centre."""
    share = np.clip((time - centre) / width + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


def lane_wave(vdd, delays, stop=80e-9, first_edge=1e-9, stray=None):
    """ck250 rising every 4 ns, and each q line toggling once a cycle, delays[k] after the edge,
    both at mid-supply. A stray pulse of q_e_up0 can be added at a given time."""
    time = np.arange(0, stop, STEP)
    edges = np.arange(first_edge, stop, PERIOD)
    ck250 = np.zeros_like(time)
    for edge in edges:
        ck250 = np.where(time >= edge - PERIOD / 4, ramp(time, edge, CLOCK_EDGE, vdd), ck250)
        ck250 = np.where(time >= edge + PERIOD / 4, ramp(time, edge + PERIOD / 2, CLOCK_EDGE, vdd, False), ck250)
    columns = {"time": time, "ck250": ck250}
    for index, name in enumerate(Q_NAMES):
        delay = delays[index % len(delays)]
        level = np.zeros_like(time)
        high = False
        for edge in edges:
            centre = edge + delay
            if centre + Q_EDGE >= stop:
                break
            level = np.where(time >= centre - Q_EDGE, ramp(time, centre, Q_EDGE, vdd, not high), level)
            high = not high
        columns[name] = level
    if stray is not None:
        inside = (time > stray) & (time < stray + 0.3e-9)
        columns[Q_NAMES[0]] = np.where(inside, vdd - columns[Q_NAMES[0]], columns[Q_NAMES[0]])
    names = list(columns)
    return Wave(names, np.column_stack([columns[name] for name in names]), source="synthetic")


def test_known_delays():
    wave = lane_wave(1.8, [1.5e-9, 2.4e-9])
    delays = q_delays(wave, 1.8)
    assert min(delays) == pytest.approx(1.5e-9, abs=2e-12)
    assert max(delays) == pytest.approx(2.4e-9, abs=2e-12)


def test_rising_clock_edge_is_the_reference():
    # measured from the falling edge the figures would be 2 ns shorter
    wave = lane_wave(1.71, [2.2e-9])
    delays = q_delays(wave, 1.71)
    assert np.allclose(delays, 2.2e-9, atol=2e-12)


def test_start_up_is_left_out():
    wave = lane_wave(1.8, [1.5e-9], stray=9.5e-9)
    assert min(q_delays(wave, 1.8, start_up_s=0.0)) < 1e-9
    assert min(q_delays(wave, 1.8)) == pytest.approx(1.5e-9, abs=2e-12)


def test_worst_over_corners_in_both_orders():
    fast = (lane_wave(1.89, [1.4e-9, 1.9e-9]), 1.89)
    slow = (lane_wave(1.71, [2.0e-9, 2.6e-9]), 1.71)
    for waves in ({"ff_cold": fast, "ss_hot": slow}, {"ss_hot": slow, "ff_cold": fast}):
        (low, low_corner), (high, high_corner) = window(waves)
        assert low == pytest.approx(1.4e-9, abs=2e-12) and low_corner == "ff_cold"
        assert high == pytest.approx(2.6e-9, abs=2e-12) and high_corner == "ss_hot"


def test_mid_supply_of_each_corner():
    # at a quarter of the supply the slower q edges cross 50 ps early (rising) or late (falling)
    wave = lane_wave(1.89, [1.6e-9])
    assert min(q_delays(wave, 1.89)) == pytest.approx(1.6e-9, abs=2e-12)
    assert min(q_delays(wave, 1.89 / 2)) == pytest.approx(1.6e-9 - 37.5e-12, abs=2e-12)


def test_missing_q_line():
    wave = lane_wave(1.8, [1.5e-9])
    names = [name for name in wave.names if name != "q_o_lo3"]
    reduced = Wave(names, np.column_stack([wave[name] for name in names]), source="reduced")
    with pytest.raises(MeasurementError, match="q_o_lo3"):
        q_delays(reduced, 1.8)


def test_clock_that_never_rises():
    wave = lane_wave(1.8, [1.5e-9])
    data = wave.data.copy()
    data[:, wave.names.index("ck250")] = 0.0
    with pytest.raises(MeasurementError, match="ck250 never rises"):
        q_delays(Wave(wave.names, data, source="flat"), 1.8)


def test_no_transition_after_start_up():
    wave = lane_wave(1.8, [1.5e-9], stop=25e-9)
    with pytest.raises(MeasurementError, match="no q transition"):
        q_delays(wave, 1.8)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "lane.txt"
    wave = lane_wave(1.8, [1.4537e-9, 2.5504e-9])
    np.savetxt(path, wave.data, fmt="%.8e", header=" ".join(wave.names), comments="")
    assert input_delay.main([f"tt={path}"]) == 0
    out = capsys.readouterr().out
    assert "q_min_input_delay_ns = 1.453" in out
    assert "q_max_input_delay_ns = 2.551" in out


@pytest.mark.parametrize("argument, message", [
    ("tt", "not CORNER=PATH"),
    ("nokit=lane.txt", "not CORNER=PATH"),
    ("tt=no_such_lane.txt", "no such file"),
])
def test_command_line_errors(argument, message, capsys):
    assert input_delay.main([argument]) == 1
    assert message in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "lane.txt"
    wave = lane_wave(1.8, [1.5e-9], stop=40e-9)
    np.savetxt(path, wave.data, fmt="%.8e", header=" ".join(wave.names), comments="")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert input_delay.main([f"tt={path}"]) == 1
    assert "not numeric" in capsys.readouterr().err
