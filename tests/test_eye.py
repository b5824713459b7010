# ============================================================================
# test_eye.py   Tests of the sampled and inner eye heights
# ============================================================================

import numpy as np
import pytest

from measure import eye
from measure.eye import EyeError, inner_eye, plain_eye

H1 = 0.030


def groups(after_one, after_zero):
    """Samples, bits and previous bits from {bit: [volts]} per previous bit."""
    samples, bits, previous = [], [], []
    for prev, group in ((1, after_one), (0, after_zero)):
        for bit in (1, 0):
            for value in group[bit]:
                samples.append(value)
                bits.append(bit)
                previous.append(prev)

    # interleave so that group order carries no meaning
    order = np.random.default_rng(1).permutation(len(samples))
    return np.array(samples)[order], np.array(bits)[order], np.array(previous)[order]


WIDE   = {1: [0.150, 0.090, 0.120], 0: [-0.010, -0.040, -0.030]}    # 100 mV about +h1
NARROW = {1: [0.020, 0.060, 0.045], 0: [-0.050, -0.090, -0.120]}   # 70 mV about -h1


# ----------------------------------------------------------------------------
# Plain eye
# ----------------------------------------------------------------------------

def test_plain_eye_known_answer():
    samples = [0.100, -0.090, 0.080, 0.120, -0.110]
    bits = [1, 0, 1, 1, 0]

    eye = plain_eye(samples, bits)
    assert eye.height_mv == pytest.approx(170.0)
    assert eye.lowest_one_mv == pytest.approx(80.0)
    assert eye.highest_zero_mv == pytest.approx(-90.0)
    assert eye.centre_offset_mv == pytest.approx(-5.0)
    assert eye.margin_mv == pytest.approx(80.0)
    assert (eye.ones, eye.zeros) == (3, 2)

    shifted = plain_eye(samples, bits, threshold=0.010)
    assert shifted.height_mv == pytest.approx(170.0)
    assert shifted.centre_offset_mv == pytest.approx(-15.0)
    assert shifted.margin_mv == pytest.approx(70.0)


def test_plain_eye_closed_is_negative():
    eye = plain_eye([0.010, 0.050, -0.020, 0.030], [1, 1, 0, 0])
    assert eye.height_mv == pytest.approx(-20.0)
    assert eye.margin_mv == pytest.approx(-30.0)


# ----------------------------------------------------------------------------
# Inner eye
# ----------------------------------------------------------------------------

def test_inner_eye_worse_after_zero():
    eye = inner_eye(*groups(WIDE, NARROW), H1, -H1)
    assert eye.after_one.height_mv == pytest.approx(100.0)
    assert eye.after_zero.height_mv == pytest.approx(70.0)
    # margins: after a 1, 60 and 40 mV about +30; after a 0, 50 and 20 mV about -30
    assert eye.after_one.margin_mv == pytest.approx(40.0)
    assert eye.after_zero.margin_mv == pytest.approx(20.0)
    assert eye.height_mv == pytest.approx(40.0)
    assert eye.opening_mv == pytest.approx(70.0)
    assert eye.worst_previous_bit == 0

    # centres at +40 and -15 mV against thresholds of +30 and -30 mV
    assert eye.after_one.centre_offset_mv == pytest.approx(10.0)
    assert eye.after_zero.centre_offset_mv == pytest.approx(15.0)
    assert eye.after_one.threshold_mv == pytest.approx(30.0)
    assert eye.after_zero.threshold_mv == pytest.approx(-30.0)


def test_inner_eye_worse_after_one():
    shift = 2 * H1
    after_one = {bit: [v + shift for v in values] for bit, values in NARROW.items()}
    after_zero = {bit: [v - shift for v in values] for bit, values in WIDE.items()}
    eye = inner_eye(*groups(after_one, after_zero), H1, -H1)
    assert eye.after_one.height_mv == pytest.approx(70.0)
    assert eye.after_zero.height_mv == pytest.approx(100.0)
    # margins: after a 1, 50 and 20 mV about +30; after a 0, 60 and 40 mV about -30
    assert eye.after_one.margin_mv == pytest.approx(20.0)
    assert eye.after_zero.margin_mv == pytest.approx(40.0)
    assert eye.height_mv == pytest.approx(40.0)
    assert eye.opening_mv == pytest.approx(70.0)
    assert eye.worst_previous_bit == 1


def test_inner_eye_centred_thresholds_give_the_opening():
    eye = inner_eye(*groups(WIDE, NARROW), 0.040, -0.015)
    assert eye.height_mv == pytest.approx(70.0)
    assert eye.opening_mv == pytest.approx(70.0)
    assert eye.worst_previous_bit == 0


@pytest.mark.parametrize("high, low, expected, worst", [
    (0.010, -0.010, 200.0, 1),     # thresholds at the sub-eye centres
    (0.090, -0.090, 40.0, 1),      # both 80 mV off centre: 20 mV margins
    (0.100, -0.010, 20.0, 1),      # only the threshold after a 1 off centre
    (0.010, -0.100, 20.0, 0),      # only the threshold after a 0, the other order
])
def test_inner_eye_off_centre_threshold_lowers_the_height(high, low, expected, worst):
    # both sub-eyes 200 mV wide, centred at +10 mV after a 1 and -10 mV after a 0
    after_one = {1: [0.110, 0.150], 0: [-0.090, -0.120]}
    after_zero = {1: [0.090, 0.120], 0: [-0.110, -0.150]}
    eye = inner_eye(*groups(after_one, after_zero), high, low)
    assert eye.opening_mv == pytest.approx(200.0)
    assert eye.height_mv == pytest.approx(expected, abs=0.01)
    assert eye.worst_previous_bit == worst


def test_inner_eye_closed_group():
    closed = {1: [0.020, 0.060], 0: [0.035, -0.050]}
    eye = inner_eye(*groups(WIDE, closed), H1, -H1)
    assert eye.opening_mv == pytest.approx(-15.0)
    assert eye.height_mv == pytest.approx(-130.0)
    assert eye.worst_previous_bit == 0


def test_inner_eye_is_not_the_plain_eye():
    samples, bits, previous = groups(WIDE, NARROW)
    assert plain_eye(samples, bits).height_mv == pytest.approx(30.0)
    assert inner_eye(samples, bits, previous, H1, -H1).opening_mv == pytest.approx(70.0)


@pytest.mark.parametrize("after_one, after_zero, message", [
    ({1: [],      0: [-0.01]}, NARROW,                   "after a 1: 0 ones"),
    ({1: [0.1],   0: []},      NARROW,                   "after a 1: 1 ones and 0 zeros"),
    (WIDE,                     {1: [], 0: [-0.05]},      "after a 0: 0 ones"),
    (WIDE,                     {1: [0.02], 0: []},       "after a 0: 1 ones and 0 zeros"),
    (WIDE,                     {1: [], 0: []},           "after a 0: 0 ones and 0 zeros"),
])
def test_inner_eye_missing_ones_or_zeros(after_one, after_zero, message):
    with pytest.raises(EyeError, match=message):
        inner_eye(*groups(after_one, after_zero), H1, -H1)


def test_plain_eye_missing_zeros():
    with pytest.raises(EyeError, match="zeros"):
        plain_eye([0.1, 0.2], [1, 1])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, bits, previous", [
    ([0.1, -0.1, 0.1],             [1, 0],       [1, 0, 1]),
    ([0.1, -0.1, 0.1, -0.1],       [1, 0, 1, 0], [1, 0, 1]),
    ([0.1, -0.1, 0.1, -0.1],       [1, 0, 2, 0], [1, 1, 0, 0]),
    ([0.1, -0.1, 0.1, -0.1],       [1, 0, 1, 0], [1, 1, 0, -1]),
    ([0.1, float("nan"), 0.1, -0.1], [1, 0, 1, 0], [1, 1, 0, 0]),
    ([100.0, -90.0, 80.0, -110.0], [1, 0, 1, 0], [1, 1, 0, 0]),
    ([],                           [],           []),
    ([[0.1, -0.1], [0.1, -0.1]],   [1, 0],       [1, 0]),
])
def test_inner_eye_garbled(samples, bits, previous):
    with pytest.raises(EyeError):
        inner_eye(samples, bits, previous, H1, -H1)


@pytest.mark.parametrize("high, low", [(float("nan"), -H1), (H1, 30.0)])
def test_inner_eye_bad_thresholds(high, low):
    samples, bits, previous = groups(WIDE, NARROW)
    with pytest.raises(EyeError, match="threshold"):
        inner_eye(samples, bits, previous, high, low)


# ----------------------------------------------------------------------------
# First tap
# ----------------------------------------------------------------------------

def pulse_samples(h0, h1, h2, count=64, seed=3):
    bits = np.random.default_rng(seed).integers(0, 2, count)
    symbols = 2.0 * bits - 1
    samples = h0 * symbols + h1 * np.roll(symbols, 1) + h2 * np.roll(symbols, 2)
    return samples[2:], bits[2:], np.roll(bits, 1)[2:]


def test_first_tap_of_a_known_pulse():
    samples, bits, previous = pulse_samples(0.12, 0.030, 0.0)
    assert eye.first_tap(samples, bits, previous) == pytest.approx(0.030)


def test_first_tap_keeps_its_sign_and_ignores_the_main_cursor():
    samples, bits, previous = pulse_samples(0.20, -0.015, 0.0)
    assert eye.first_tap(samples, bits, previous) == pytest.approx(-0.015)


def test_first_tap_with_a_second_tap_stays_near_h1():
    samples, bits, previous = pulse_samples(0.12, 0.030, 0.010, count=4096)
    assert eye.first_tap(samples, bits, previous) == pytest.approx(0.030, abs=0.002)


def test_first_tap_without_a_group_fails():
    samples = np.array([0.1, 0.12, -0.1, -0.08])
    with pytest.raises(eye.EyeError):
        eye.first_tap(samples, [1, 1, 0, 0], [1, 1, 1, 1])
    with pytest.raises(eye.EyeError):
        eye.first_tap(samples, [1, 1, 0, 2], [1, 0, 1, 0])
