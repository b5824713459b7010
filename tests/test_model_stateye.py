# ============================================================================
# test_model_stateye.py   inner eye, error rate and timing margin
# ============================================================================

import math

import numpy as np
import pytest

from model import stateye
from model.spice import UI
from model_cases import CursorPath, codes, parameters


# ----------------------------------------------------------------------------
# Inner eye about the selected thresholds
# ----------------------------------------------------------------------------

SAMPLES  = np.array([0.10, 0.12, -0.05, -0.02, 0.06, 0.08, -0.10, -0.12])
BITS     = np.array([1, 1, 0, 0, 1, 1, 0, 0])
PREVIOUS = np.array([1, 1, 1, 1, 0, 0, 0, 0])


def test_inner_eye_known_answer():
    eye = stateye.inner_eye(SAMPLES, BITS, PREVIOUS, 0.03, -0.03)
    # after a one: 0.10 - 0.03 and 0.03 + 0.02; after a zero: 0.06 + 0.03 and 0.12 - 0.03 - 0.02
    assert eye.margin_after_one == pytest.approx(0.05)
    assert eye.margin_after_zero == pytest.approx(0.07)
    assert eye.height == pytest.approx(0.10)
    assert eye.worst_previous_bit == 1


def test_inner_eye_worse_after_a_zero():
    eye = stateye.inner_eye(-SAMPLES[::-1], 1 - BITS[::-1], 1 - PREVIOUS[::-1], 0.03, -0.03)
    assert eye.height == pytest.approx(0.10)
    assert eye.worst_previous_bit == 0


def test_inner_eye_off_centre_threshold():
    # the same samples about +90 mV leave 10 mV, about 3 mV they leave 50 mV
    assert stateye.inner_eye(SAMPLES, BITS, PREVIOUS, 0.09, -0.03).height == pytest.approx(0.02)
    assert stateye.inner_eye(SAMPLES, BITS, PREVIOUS, -0.03, 0.09).height < 0


def test_inner_eye_garbled_input():
    with pytest.raises(stateye.EyeError):
        stateye.inner_eye(SAMPLES * 1e3, BITS, PREVIOUS, 30, -30)
    with pytest.raises(stateye.EyeError):
        stateye.inner_eye(SAMPLES, BITS[:-1], PREVIOUS, 0.03, -0.03)
    with pytest.raises(stateye.EyeError):
        stateye.inner_eye(SAMPLES, BITS * 2, PREVIOUS, 0.03, -0.03)
    with pytest.raises(stateye.EyeError):
        stateye.inner_eye(SAMPLES, BITS, np.ones(8, dtype=int), 0.03, -0.03)
    with pytest.raises(stateye.EyeError):
        stateye.inner_eye([], [], [], 0.03, -0.03)


# ----------------------------------------------------------------------------
# Model eye on a hand-built pulse
# ----------------------------------------------------------------------------

def test_two_cursor_pulse_eye():
    # main 100 mV and h1 30 mV, slicers at +-30 mV: every sub-eye is 100 mV from its threshold
    path = CursorPath([0.10, 0.03])
    eye, _ = stateye.model_eye(path, parameters(), codes(trim_ea=30, trim_eb=-30, trim_oa=30, trim_ob=-30), 0.0)
    assert eye.height == pytest.approx(0.20)


def test_two_cursor_pulse_eye_taps_zero():
    path = CursorPath([0.10, 0.03])
    eye, _ = stateye.model_eye(path, parameters(), codes(), 0.0)
    assert eye.height == pytest.approx(0.14)


def test_worse_phase_counts():
    path = CursorPath([0.10, 0.03])
    eye, eyes = stateye.model_eye(path, parameters(), codes(trim_ea=30, trim_eb=-30, trim_oa=50, trim_ob=-30), 0.0)
    assert eyes[0].height == pytest.approx(0.20) and eyes[1].height == pytest.approx(0.16)
    assert eye.height == pytest.approx(0.16)
    eye, _ = stateye.model_eye(path, parameters(), codes(trim_ea=50, trim_eb=-30, trim_oa=30, trim_ob=-30), 0.0)
    assert eye.height == pytest.approx(0.16)


def test_second_tap_cancels_its_cursor():
    path = CursorPath([0.10, 0.03, 0.01])
    trims = dict(trim_ea=30, trim_eb=-30, trim_oa=30, trim_ob=-30)
    assert stateye.model_eye(path, parameters(), codes(**trims), 0.0)[0].height == pytest.approx(0.18)
    assert stateye.model_eye(path, parameters(), codes(h2_e=10, h2_o=10, **trims), 0.0)[0].height == \
        pytest.approx(0.20)


def test_backwards_dac_doubles_the_cursor():
    # a DAC wired backwards has a negative step, so code 10 adds 10 mV to the 10 mV cursor
    path = CursorPath([0.10, 0.03, 0.01])
    trims = dict(trim_ea=30, trim_eb=-30, trim_oa=30, trim_ob=-30)
    eye, _ = stateye.model_eye(path, parameters(h2_lsb=-1e-3), codes(h2_e=10, h2_o=10, **trims), 0.0)
    assert eye.height == pytest.approx(0.16)


# ----------------------------------------------------------------------------
# Error rate and bathtub
# ----------------------------------------------------------------------------

def test_error_rate_known_answer():
    # 7.034 sigma from the threshold is 1e-12
    rate = stateye.error_rate([0.007034], [0.0], [1], 0.0, 1e-3, 0.0)
    assert rate == pytest.approx(1e-12, rel=0.02)
    assert stateye.error_rate([0.007034], [0.0], [0], 0.0, 1e-3, 0.0) == pytest.approx(1.0)


def test_error_rate_jitter_through_slope():
    # 1 mV of noise and 1 mV of jitter (2 mV/ps at 0.5 ps) add as sqrt(2) mV
    rate = stateye.error_rate([0.007034 * math.sqrt(2)], [2e9], [1], 0.0, 1e-3, 0.5e-12)
    assert rate == pytest.approx(1e-12, rel=0.02)


def test_error_rate_needs_a_spread():
    with pytest.raises(stateye.EyeError):
        stateye.error_rate([0.01], [0.0], [1], 0.0, 0.0, 0.0)
    with pytest.raises(stateye.EyeError):
        stateye.error_rate([0.01], [0.0], [1], 0.0, -1e-3, 0.0)


def bathtub_case(left, right):
    """log10 BER falls to -24 at the centre, reaching -12 at left and right UI from it."""
    instants = np.linspace(-0.5, 0.5, 65) * UI
    logs = np.where(instants < 0, -24 + 12 * (-instants / UI) / left, -24 + 12 * (instants / UI) / right)
    return instants, 10.0 ** np.minimum(logs, 0)


def test_open_interval_known_answer():
    width, (low, high) = stateye.open_interval(*bathtub_case(0.25, 0.25), 0.0)
    assert width / UI == pytest.approx(0.5, abs=1e-3)
    assert low / UI == pytest.approx(-0.25, abs=1e-3)


def test_open_interval_unequal_sides_both_orders():
    width, (low, high) = stateye.open_interval(*bathtub_case(0.10, 0.30), 0.0)
    assert width / UI == pytest.approx(0.40, abs=1e-3) and low / UI == pytest.approx(-0.10, abs=1e-3)
    width, (low, high) = stateye.open_interval(*bathtub_case(0.30, 0.10), 0.0)
    assert width / UI == pytest.approx(0.40, abs=1e-3) and high / UI == pytest.approx(0.10, abs=1e-3)


def test_open_interval_closed_at_centre():
    instants, rates = bathtub_case(0.25, 0.25)
    assert stateye.open_interval(instants, rates, 0.4 * UI)[0] == 0.0


def test_open_interval_garbled():
    instants, rates = bathtub_case(0.25, 0.25)
    with pytest.raises(stateye.EyeError):
        stateye.open_interval(instants[::-1], rates, 0.0)
    with pytest.raises(stateye.EyeError):
        stateye.open_interval(instants, rates[:-1], 0.0)
    with pytest.raises(stateye.EyeError):
        stateye.open_interval(instants, np.full(instants.shape, 1e-30), 0.0)


# ----------------------------------------------------------------------------
# Sequence through the model, as the front-end check takes it
# ----------------------------------------------------------------------------

def test_model_sequence_starts_idle():
    from model.bench import model_sequence
    levels = np.array([1.0, -1.0, -1.0, 1.0])
    values = model_sequence(CursorPath([0.10, 0.03]), levels, 0.0)
    assert values == pytest.approx([0.10, -0.10 + 0.03, -0.10 - 0.03, 0.10 - 0.03])
