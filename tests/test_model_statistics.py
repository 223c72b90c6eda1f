import numpy as np
import pytest
from meas.prbs import decode, prbs7
from scipy.special import erfc
from synthetic_char import UI, duty_curve, record, triangle_pulse

from model import ModelError
from model.eye import find_launch
from model.longrun import gray_bits, long_run, prbs7_errors, thermometer_decode
from model.pulse import Link
from model.record import parse_char
from model.statistical import (bathtub, bathtub_margins, error_log_probability, isi_distribution, jitter_kernel,
                               symbol_error_log, with_jitter)

PEAK = 3.2e-9
SIGMA = 2e-3


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2))


def clean_link(height=0.03, tail=None):
    # zero ISI at the peak: the triangle's half-width is exactly one UI
    return Link(parse_char(record(triangle_pulse(PEAK, height, tail=tail), duty=duty_curve(centre=50.0))))


def midpoints(height):
    thresholds = (-2 * height / 3, 0.0, 2 * height / 3)
    return {"even": thresholds, "odd": thresholds}


# KNOWN ANSWERS

def test_gaussian_level_pair_against_erfc():
    level, threshold = 0.012, 0.002
    above = error_log_probability([level], [1.0], SIGMA, lower=threshold)
    below = error_log_probability([-level], [1.0], SIGMA, upper=threshold)
    assert np.exp(above) == pytest.approx(0.5 * erfc((level - threshold) / (SIGMA * np.sqrt(2))), rel=1e-9)
    assert np.exp(below) == pytest.approx(0.5 * erfc((level + threshold) / (SIGMA * np.sqrt(2))), rel=1e-9)
    pair = np.logaddexp(above, below) - np.log(2)
    assert np.exp(pair) == pytest.approx(0.5 * (q_function(5.0) + q_function(7.0)), rel=1e-9)


def test_pam4_without_isi_is_one_and_a_half_q():
    # inner levels err on both sides and outer levels on one: SER = 6/4 Q(h0 / 3 sigma)
    link = clean_link(0.03)
    log_ser = symbol_error_log(link, PEAK, PEAK, midpoints(0.03), SIGMA)
    assert np.exp(log_ser) == pytest.approx(1.5 * q_function(5.0), rel=1e-9)


def test_isi_distribution_of_two_cursors():
    values, probabilities = isi_distribution([0.03, -0.006], bin_v=1e-4)
    assert len(values) == 16
    assert probabilities == pytest.approx(np.full(16, 1 / 16))
    expected = sorted(a * 0.01 - b * 0.002 for a in (-3, -1, 1, 3) for b in (-3, -1, 1, 3))
    assert values == pytest.approx(expected, abs=1e-12)


def test_one_cursor_of_isi_lowers_the_eye_as_expected():
    # h1 = 3 mV moves each level by -3, -1, +1 or +3 mV with equal chance
    height, h1 = 0.03, 0.003
    link = clean_link(height, tail=[(UI, h1)])
    log_ser = symbol_error_log(link, PEAK, PEAK, midpoints(height), SIGMA)
    expected = 1.5 * np.mean([q_function((height / 3 + shift * h1 / 3) / SIGMA) for shift in (-3, -1, 1, 3)])
    assert np.exp(log_ser) == pytest.approx(expected, rel=1e-6)


def test_jitter_convolution_of_an_exponential():
    # SER0 = exp(a t) convolved with a Gaussian of sigma s is SER0 exp(a^2 s^2 / 2)
    step, sigma, slope = 0.25e-12, 4e-12, 2e11
    phases = np.arange(-200, 201) * step
    smooth = with_jitter(slope * phases, jitter_kernel(step, sigma))
    reach = (len(jitter_kernel(step, sigma)) - 1) // 2
    expected = slope * phases[reach:len(phases) - reach] + (slope * sigma) ** 2 / 2
    assert smooth == pytest.approx(expected, abs=1e-3)


def test_thresholds_out_of_order_fail():
    with pytest.raises(ModelError):
        symbol_error_log(clean_link(), PEAK, PEAK, {"even": (0.02, 0.0, -0.02), "odd": (-0.02, 0.0, 0.02)})


# BATHTUB

@pytest.mark.parametrize("mirror", [1, -1])
def test_bathtub_margins_keep_their_sides(mirror):
    phases = np.arange(-300, 301) * 1e-12
    log10_ser = -20 + np.abs(phases - mirror * 40e-12) * 1e11
    left, right, _, _ = bathtub_margins(phases, log10_ser, 0.0, -12.0)
    assert (left, right) == pytest.approx((40e-12, 120e-12)[::mirror], abs=1e-15)


def test_bathtub_of_a_triangle_is_centred_and_jitter_narrows_it():
    link = clean_link(0.24)
    launch = find_launch(link, 32)
    thresholds = midpoints(0.24)
    phases, quiet = bathtub(link, 32, [PEAK - UI, PEAK + UI], thresholds, jitter=0.0)
    _, jittered = bathtub(link, 32, [PEAK - UI, PEAK + UI], thresholds)
    assert launch.phase == pytest.approx(PEAK, abs=1e-12)
    quiet_margins = bathtub_margins(phases, quiet, PEAK, -12.0)
    margins = bathtub_margins(phases, jittered, PEAK, -12.0)
    assert quiet_margins[0] == pytest.approx(quiet_margins[1], abs=0.5e-12)
    assert margins[0] == pytest.approx(margins[1], abs=0.5e-12)
    assert 4e-12 < quiet_margins[0] - margins[0] < 32e-12


# LONG RUN

def test_thermometer_decode_follows_the_rule():
    up = [0, 0, 0, 1, 0, 1]
    mid = [0, 0, 1, 1, 1, 0]
    lo = [0, 1, 1, 1, 0, 0]
    assert list(thermometer_decode(up, mid, lo)) == [-3, -1, 1, 3, 1, 3]


def test_gray_bits_and_checker():
    bits = prbs7(1016)
    levels = [-3, -1, 1, 3, 3, 1]
    assert list(gray_bits(levels)) == list(decode(levels))
    assert prbs7_errors(bits) == 0
    broken = bits.copy()
    broken[500] ^= 1
    broken[900] ^= 1
    assert prbs7_errors(broken) == 2
    with pytest.raises(ModelError):
        prbs7_errors(np.zeros(300, dtype=np.int8))


def thresholds_of(levels):
    lo, mid, up = levels
    return {"e_up": up, "e_mid": mid, "e_lo": lo, "o_up": up, "o_mid": mid, "o_lo": lo}


def test_quiet_long_run_is_error_free():
    link = clean_link(0.24, tail=[(UI, 0.02)])
    run = long_run(link, PEAK, PEAK, thresholds_of((-0.16, 0.0, 0.16)), 20000, 0.0, 0.0)
    assert run == {"symbols": 20000, "symbol_errors": 0, "bit_errors": 0}


def test_threshold_on_a_level_gives_errors():
    link = clean_link(0.24)
    thresholds = thresholds_of((-0.16, 0.0, 0.16))
    thresholds["e_up"] = 0.24
    run = long_run(link, PEAK, PEAK, thresholds, 20000, SIGMA, 0.0)
    # half of the 2500 even +3 symbols read as +1, and each costs one bit
    assert 0.4 * 2500 < run["bit_errors"] < 0.6 * 2500
    assert run["bit_errors"] == run["symbol_errors"]


def test_long_run_agrees_with_the_estimate():
    # no ISI and sigma = h0 / 6: SER = 1.5 Q(2) = 3.4 %, so 20000 symbols give about 682 errors
    link = clean_link(0.03)
    sigma = 0.005
    expected = 1.5 * q_function(2.0) * 20000
    run = long_run(link, PEAK, PEAK, thresholds_of((-0.02, 0.0, 0.02)), 20000, sigma, 0.0, seed=3)
    assert abs(run["symbol_errors"] - expected) < 5 * np.sqrt(expected)
    assert np.exp(symbol_error_log(link, PEAK, PEAK, midpoints(0.03), sigma)) * 20000 == pytest.approx(expected)
