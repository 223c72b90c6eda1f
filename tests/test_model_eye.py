import numpy as np
import pytest
from meas.eye import eye_heights as lane_eye_heights
from meas.stimulus import Sent, build
from synthetic_char import UI, duty_curve, linear_transfer, record, triangle_pulse

from model import ModelError
from model.clocking import decision_instant, launch_delay, odd_phase, phase_of_launch
from model.eye import (choose_phase, eye_heights, find_launch, lane_levels, pattern_sweep, sent_eye,
                       timing_margins)
from model.pulse import Link, compress, expand, periodic_samples
from model.record import parse_char

PEAK = 3.2e-9
FIRST_INSTANT = 1.028e-9 + 0.704e-9 + 30e-12


def link_of(pulse, **options):
    return Link(parse_char(record(pulse, **options)))


# SUPERPOSITION AND COMPRESSION

def test_one_post_cursor_eye_by_hand():
    # a = -1 over a = -3 with the worst neighbours: (2 h0 - 6 |h1|) / 3 = (480 - 144) / 3 mV
    for h1 in (0.024, -0.024):
        link = link_of(triangle_pulse(PEAK, 0.24, tail=[(UI, h1)]))
        levels = lane_levels()
        samples = pattern_sweep(link, levels, [PEAK], [PEAK])[0]
        heights = eye_heights(samples, levels)
        assert heights == pytest.approx([0.112] * 3, abs=1e-9)
        assert lane_eye_heights(samples, levels) == pytest.approx(heights, abs=1e-12)


def test_isolated_pulse_is_reproduced_through_compression():
    transfer = (np.linspace(-0.7, 0.7, 141), 0.5 * np.tanh(0.4 * np.linspace(-0.7, 0.7, 141) / 0.5))
    pulse = triangle_pulse(PEAK, 0.25)
    link = link_of(pulse, transfer=transfer)
    levels = np.zeros(254)
    levels[0] = 3
    assert periodic_samples(link, levels, PEAK)[0] == pytest.approx(0.25, abs=1e-6)
    assert link.pulse.max() > 0.25
    assert expand(link, compress(link, [0.1, -0.2])) == pytest.approx([0.1, -0.2], abs=1e-12)


@pytest.mark.parametrize("mirror", [1, -1])
def test_compression_on_one_side_closes_that_eye(mirror):
    level = np.linspace(-0.7, 0.7, 141)
    output = 0.4 * level
    squeezed = mirror * level > 0
    output[squeezed] = mirror * 0.2 * np.tanh(2 * np.abs(level[squeezed]))
    link = link_of(triangle_pulse(PEAK, 0.24), transfer=(level, output))
    levels = lane_levels()
    heights = eye_heights(pattern_sweep(link, levels, [PEAK], [PEAK])[0], levels)
    worst = 2 if mirror > 0 else 0
    assert np.argmin(heights) == worst
    assert heights[worst] < heights[1] - 0.01


# DECISION INSTANTS AND LAUNCH

def test_symmetric_pulse_is_sampled_at_its_peak():
    link = link_of(triangle_pulse(PEAK, 0.24), duty=duty_curve(centre=50.0))
    launch = find_launch(link, 32)
    assert launch.phase == pytest.approx(PEAK, abs=1e-12)
    assert launch.delay == pytest.approx(np.mod(FIRST_INSTANT - PEAK, 1e-9), abs=1e-15)
    assert launch.delay == pytest.approx(0.562e-9, abs=1e-15)
    assert launch.odd_phase == pytest.approx(PEAK, abs=1e-15)
    assert launch.eye_min == pytest.approx(0.16, abs=1e-9)


def test_launch_delay_mapping_both_ways():
    for phase, delay in ((1.5e-9, 0.262e-9), (2.0e-9, 0.762e-9), (1.762e-9, 0.0), (9.904e-9, 0.858e-9)):
        assert launch_delay(FIRST_INSTANT, phase) == pytest.approx(delay, abs=1e-15)
        assert phase_of_launch(FIRST_INSTANT, delay, near=phase + 0.3e-9) == pytest.approx(phase, abs=1e-15)
        assert phase_of_launch(FIRST_INSTANT, delay, near=phase - 0.3e-9) == pytest.approx(phase, abs=1e-15)


def test_odd_instant_follows_the_duty_of_the_code_in_use():
    duty = duty_curve()
    char = parse_char(record(triangle_pulse(PEAK, 0.24), duty=duty))
    for code in (0, 32, 63):
        spacing = decision_instant(char, code, "odd") - decision_instant(char, code, "even")
        assert spacing == pytest.approx(duty[code] / 100 * 1e-9, abs=1e-15)
        assert odd_phase(char, code, PEAK) == pytest.approx(PEAK + duty[code] / 100 * 1e-9 - UI, abs=1e-15)
    delays = {slicer: 30e-12 for slicer in ("e_up", "e_mid", "e_lo", "e_err")}
    delays.update({slicer: 45e-12 for slicer in ("o_up", "o_mid", "o_lo")})
    char = parse_char(record(triangle_pulse(PEAK, 0.24), duty=duty, decision_delay=delays))
    assert odd_phase(char, 32, PEAK) == pytest.approx(PEAK + duty[32] / 100 * 1e-9 - UI + 15e-12, abs=1e-15)


@pytest.mark.parametrize("mirror", [1, -1])
def test_wide_plateau_beats_a_sharp_peak(mirror):
    phases = np.arange(-300, 301) * 1e-12
    opening = np.where(np.abs(phases - mirror * 100e-12) < 150e-12, 0.08, -0.05)
    spike = np.abs(phases + mirror * 80e-12) < 20e-12
    opening[spike] = 0.1
    chosen = choose_phase(phases, opening)
    assert chosen == pytest.approx(mirror * 100e-12, abs=2e-12)


@pytest.mark.parametrize("mirror", [1, -1])
def test_timing_margins_keep_their_sides(mirror):
    phases = np.arange(-400, 401) * 1e-12
    opening = 0.1 - np.abs(phases - mirror * 50e-12) * 0.1 / 200e-12 + 0.0
    left, right, left_closed, right_closed = timing_margins(phases, opening, 0.0)
    assert (left, right) == pytest.approx((150e-12, 250e-12)[::mirror], abs=1e-15)
    assert left_closed and right_closed


def test_margin_reaching_the_sweep_end_is_flagged():
    phases = np.arange(0, 101) * 1e-12
    opening = 0.1 - phases * 1e9
    left, right, left_closed, right_closed = timing_margins(phases, opening, 20e-12)
    assert left == pytest.approx(20e-12) and not left_closed
    assert right == pytest.approx(80e-12, abs=1e-15) and right_closed


# SENT RECORD

def test_sent_eye_matches_the_periodic_stream_once_history_is_full():
    link = link_of(triangle_pulse(PEAK, 0.24, tail=[(UI, 0.03), (2 * UI, -0.01), (-UI, 0.005)]))
    sent = Sent(build(preamble=20, symbols=127, flush=5, launch_delay=0.3e-9))
    indices = np.arange(20, 147)
    _, samples = sent_eye(link, sent, indices, np.full(len(indices), PEAK + 7e-12))
    cycle = lane_levels()
    expected = periodic_samples(link, cycle, PEAK + 7e-12)
    assert samples == pytest.approx(expected[:127], abs=1e-12)


def test_sent_eye_rejects_an_index_outside_the_record():
    link = link_of(triangle_pulse(PEAK, 0.24))
    sent = Sent(build(preamble=4, symbols=127, flush=2, launch_delay=0.0))
    with pytest.raises(ModelError):
        sent_eye(link, sent, [0, 133], [PEAK, PEAK])


def test_linear_transfer_leaves_the_pulse_alone():
    link = link_of(triangle_pulse(PEAK, 0.24), transfer=linear_transfer(0.45))
    assert link.gain == pytest.approx(0.45)
    assert link.pulse.max() == pytest.approx(0.24)
