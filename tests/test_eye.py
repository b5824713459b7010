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
# Cursors fitted on the sent bits
# ----------------------------------------------------------------------------

MAIN = 0.168
TAIL = {3: 6e-3, 4: 4.5e-3, 5: 3.5e-3, 6: 2.5e-3, 7: 2.0e-3, 8: 1.5e-3, 9: 1.0e-3, 10: 0.8e-3}


def pulse(h1, h2=0.0, pre=0.0):
    return {-1: pre, 0: MAIN, 1: h1, 2: h2, **TAIL}


def linear_samples(sent, index, cursors, offset=0.0):
    levels = 2.0 * np.asarray(sent, dtype=float) - 1
    return offset + sum(value * levels[index - k] for k, value in cursors.items())


def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_fit_reads_back_every_cursor_and_the_offset():
    sent = random_bits(400)
    index = np.arange(20, 380)
    cursors = pulse(0.0074, -0.002, 0.004)
    found = eye.fit_cursors(linear_samples(sent, index, cursors, offset=0.003), sent, index)
    for k, value in cursors.items():
        assert found.cursors[k] == pytest.approx(value, abs=1e-9)
    assert found.main == pytest.approx(MAIN) and found.h1 == pytest.approx(0.0074)
    assert found.h2 == pytest.approx(-0.002) and found.precursor() == pytest.approx(0.004)
    assert found.tail() == pytest.approx(sum(TAIL.values()))
    assert found.offset == pytest.approx(0.003) and found.residual_rms < 1e-9
    assert found.cursors[11] == pytest.approx(0.0, abs=1e-9) and found.samples == index.size


def test_fit_keeps_the_sign_of_h1_and_tells_it_from_the_precursor():
    sent = random_bits(400, seed=5)
    index = np.arange(20, 380)
    found = eye.fit_cursors(linear_samples(sent, index, pulse(-0.015, pre=0.006)), sent, index)
    assert found.h1 == pytest.approx(-0.015) and found.cursors[-1] == pytest.approx(0.006)


def test_fit_needs_enough_samples_for_its_unknowns():
    sent = random_bits(400)
    index = np.arange(20, 20 + 2 * 59, 2)    # 59 samples for 15 unknowns
    with pytest.raises(eye.EyeError, match="unknowns"):
        eye.fit_cursors(linear_samples(sent, index, pulse(0.0074)), sent, index)
    index = np.arange(20, 20 + 2 * 60, 2)
    assert eye.fit_cursors(linear_samples(sent, index, pulse(0.0074)), sent, index).h1 == pytest.approx(0.0074)


def test_fit_fails_on_bits_that_do_not_tell_the_cursors_apart():
    sent = np.tile([1, 1, 0, 0], 100)
    index = np.arange(20, 380)
    with pytest.raises(eye.EyeError, match="condition"):
        eye.fit_cursors(linear_samples(sent, index, pulse(0.0074)), sent, index)


@pytest.mark.parametrize("first, last", [(5, 200), (20, 400)])
def test_fit_fails_where_its_bits_leave_the_sent_ones(first, last):
    sent = random_bits(400)
    index = np.arange(first, last)
    samples = np.zeros(index.size)
    with pytest.raises(eye.EyeError, match="outside"):
        eye.fit_cursors(samples, sent, index)


def test_fit_fails_on_garbled_input():
    sent = random_bits(400)
    index = np.arange(20, 380)
    samples = linear_samples(sent, index, pulse(0.0074))
    with pytest.raises(eye.EyeError):
        eye.fit_cursors(samples[:-1], sent, index)
    with pytest.raises(eye.EyeError):
        eye.fit_cursors(samples, np.where(sent == 1, 2, 0), index)
    with pytest.raises(eye.EyeError):
        eye.fit_cursors(samples, sent, index.astype(float))
    with pytest.raises(eye.EyeError):
        eye.fit_cursors(np.where(index == 100, np.nan, samples), sent, index)
    with pytest.raises(eye.EyeError, match="volts"):
        eye.fit_cursors(samples * 1e3, sent, index)


# ----------------------------------------------------------------------------
# h1 from the data levels
# ----------------------------------------------------------------------------

def level_case(after_one, after_zero, zeros=(-0.5,)):
    """Samples of a one after a one, of a one after a zero and of zeros, each group from its own list."""
    groups = [(1, 1, after_one), (0, 1, after_zero), (1, 0, zeros), (0, 0, zeros)]
    sent, samples, index = [0], [], []
    for previous, current, values in groups:
        for value in values * 20:
            sent += [previous, current]
            samples.append(value)
            index.append(len(sent) - 1)
    return np.array(samples), np.array(sent), np.array(index)


def test_level_h1_is_half_the_median_difference():
    samples, sent, index = level_case([0.170, 0.175, 0.300], [0.160, 0.161, 0.100])
    assert eye.level_h1(samples, sent, index) == pytest.approx((0.175 - 0.160) / 2)


def test_level_h1_keeps_its_sign_in_both_orders():
    for high, low, expected in (([0.180], [0.160], 0.010), ([0.160], [0.180], -0.010)):
        samples, sent, index = level_case(high, low)
        assert eye.level_h1(samples, sent, index) == pytest.approx(expected)


def test_level_h1_reads_the_median_not_the_mean():
    # a linear pulse with a tail: the medians of a short window differ from the fitted h1
    sent = random_bits(400, seed=7)
    index = np.arange(20, 380)
    samples = linear_samples(sent, index, pulse(0.0074))
    ones = sent[index] == 1
    after = sent[index - 1] == 1
    expected = (np.median(samples[ones & after]) - np.median(samples[ones & ~after])) / 2
    assert eye.level_h1(samples, sent, index) == pytest.approx(expected)
    assert eye.level_h1(samples + 0.5 * (~ones), sent, index) == pytest.approx(expected)


def test_level_h1_needs_both_groups():
    samples, sent, index = level_case([0.170], [0.160])
    keep = ~((sent[index] == 1) & (sent[index - 1] == 0))
    keep[np.flatnonzero(~keep)[:5]] = True
    with pytest.raises(eye.EyeError, match="after a zero"):
        eye.level_h1(samples[keep], sent, index[keep])


def test_level_h1_fails_on_garbled_input():
    samples, sent, index = level_case([0.170], [0.160])
    with pytest.raises(eye.EyeError):
        eye.level_h1(samples[:-1], sent, index)
    with pytest.raises(eye.EyeError):
        eye.level_h1(samples, np.where(sent == 1, 2, 0), index)
    with pytest.raises(eye.EyeError, match="outside"):
        eye.level_h1(samples, sent, index - index.min())
    with pytest.raises(eye.EyeError):
        eye.level_h1(np.where(index == index[3], np.nan, samples), sent, index)
    with pytest.raises(eye.EyeError, match="volts"):
        eye.level_h1(samples * 1e3, sent, index)
