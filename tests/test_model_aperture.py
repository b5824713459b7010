# ============================================================================
# test_model_aperture.py   slicer sensitivity window from step decisions
# ============================================================================

import numpy as np
import pytest

from model import aperture
from model.slicer import PERIOD
from model.spice import FitError

VDD = 0.7


# ----------------------------------------------------------------------------
# Flip of the decisions
# ----------------------------------------------------------------------------

def test_flip_lies_midway_between_the_last_zero_and_the_first_one():
    steps = np.arange(-3, 4) * 1e-12
    assert aperture.flip_time(steps, [0, 0, 0, 0, 1, 1, 1], "x") == pytest.approx(0.5e-12)
    assert aperture.flip_time(steps, [0, 1, 1, 1, 1, 1, 1], "x") == pytest.approx(-2.5e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1]])
def test_decisions_that_do_not_flip_once_from_zero_to_one_fail(decisions):
    with pytest.raises(FitError):
        aperture.flip_time(np.arange(4) * 1e-12, decisions, "x")


def test_steps_out_of_order_or_short_fail():
    with pytest.raises(FitError):
        aperture.flip_time([2e-12, 1e-12, 3e-12], [0, 1, 1], "x")
    with pytest.raises(FitError):
        aperture.flip_time([1e-12, 2e-12], [0, 1, 1], "x")


# ----------------------------------------------------------------------------
# Input steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.05, 0.5, 0.95])
def test_step_flips_where_the_weight_before_it_is_the_fraction(fraction):
    high, low = aperture.amplitudes(fraction)
    assert high - low == pytest.approx(aperture.SWING)
    # a decision of sign(high * W + low * (1 - W)) changes sign at W = fraction
    assert high * fraction + low * (1 - fraction) == pytest.approx(0.0, abs=1e-15)


def test_step_source_puts_each_step_at_its_offset():
    crossings = aperture.predicted_crossings(30e-12)
    line = aperture.step_source("start", 0.05, crossings)
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    falls = times[1:][np.diff(levels) < 0]
    expected = crossings + aperture.offsets() + aperture.STEP_EDGE / 2
    assert falls == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Window from a run's vectors
# ----------------------------------------------------------------------------

def synthetic_run(window_points, delay=32e-12):
    """CK0 and latch outputs of a slicer whose window has the given start, centre and end (s after CK0)."""
    crossings = aperture.predicted_crossings(delay)
    actual = crossings + 0.7e-12      # the run's CK0 lies off the prediction
    t = np.arange(0, actual[-1] + 2 * PERIOD, 0.25e-12)
    phase = np.mod(t - actual[0], PERIOD)
    ck0 = np.where(phase < PERIOD / 2, VDD, 0.0)
    data = {"t": t, "v(ck0)": ck0}
    for name, point in window_points.items():
        q = np.zeros_like(t)
        for crossing, offset, predicted in zip(actual, aperture.offsets(), crossings):
            step = predicted + offset - crossing
            if step > point:
                q[(t > crossing + 40e-12) & (t < crossing + PERIOD + 40e-12)] = VDD
        data[f"v(q_{name})"] = q
    return data, crossings


def test_window_points_are_read_about_the_measured_crossing():
    points = {"start": -2.3e-12, "centre": 4.2e-12, "end": 11.6e-12}
    data, crossings = synthetic_run(points)
    found = aperture.read_aperture(data, VDD, crossings)
    for name, value in points.items():
        assert found[name] == pytest.approx(value, abs=0.5e-12)


def test_lead_is_the_start_before_the_crossing():
    early = aperture.window({"start": -2e-12, "centre": 4e-12, "end": 11e-12})
    late = aperture.window({"start": 1.5e-12, "centre": 5e-12, "end": 8.5e-12})
    assert early["lead"] == pytest.approx(2e-12) and early["width"] == pytest.approx(13e-12)
    assert late["lead"] == pytest.approx(-1.5e-12) and late["width"] == pytest.approx(7e-12)


def test_points_out_of_order_fail():
    with pytest.raises(FitError):
        aperture.window({"start": 5e-12, "centre": 4e-12, "end": 11e-12})


def test_a_latch_output_missing_or_a_clock_far_from_its_prediction_fails():
    data, crossings = synthetic_run({"start": -2e-12, "centre": 4e-12, "end": 11e-12})
    del data["v(q_end)"]
    with pytest.raises(KeyError):
        aperture.read_aperture(data, VDD, crossings)
    data, crossings = synthetic_run({"start": -2e-12, "centre": 4e-12, "end": 11e-12})
    with pytest.raises(FitError):
        aperture.read_aperture(data, VDD, crossings + PERIOD / 2)
