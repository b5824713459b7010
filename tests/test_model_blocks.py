# ============================================================================
# test_model_blocks.py   block fits of the model on known answers
# ============================================================================

import numpy as np
import pytest

from model import channel, clock, mismatch, slicer, tap_dac
from model.compress import OddCurve, fit_odd
from model.linear import RationalFit, rational_fit
from model.path import load_kernel
from model.spice import FitError
from model_cases import parameters


# ----------------------------------------------------------------------------
# Channel and pads
# ----------------------------------------------------------------------------

def line_channel(delay, loss_per_ns=0.0):
    """Z-parameters of a uniform 50 ohm line with a little loss, on the model's grid."""
    f = channel.frequencies()
    gamma = loss_per_ns * delay / 1e-9 + 2j * np.pi * f * delay
    z11 = 50 / np.tanh(gamma)
    z21 = 50 / np.sinh(gamma)
    return {name: [list(value.real), list(value.imag)] for name, value in
            (("z11", z11), ("z21", z21), ("z22", z11))}


def test_matched_line_gives_half_the_swing(monkeypatch):
    # 0.5 V open circuit into 50 ohm on a matched line: 250 mV differential at the far end
    monkeypatch.setattr(channel, "DRIVER_PAD", 0.0)
    f = channel.frequencies()
    response = channel.pad_response(line_channel(1.013e-9, 0.001), {"ohm": 50.0, "farad": 0.0})
    assert abs(response[0]) == pytest.approx(0.25, rel=2e-3)
    low = f < 2e9
    phase = np.unwrap(np.angle(response[low]))
    slope = np.polyfit(f[low], phase, 1)[0]
    assert -slope / (2 * np.pi) == pytest.approx(1.013e-9, rel=1e-3)


def test_open_line_doubles(monkeypatch):
    monkeypatch.setattr(channel, "DRIVER_PAD", 0.0)
    response = channel.pad_response(line_channel(1.013e-9, 0.001), {"ohm": 1e9, "farad": 0.0})
    assert abs(response[0]) == pytest.approx(0.5, rel=5e-3)


# ----------------------------------------------------------------------------
# Linear fits and the summer load
# ----------------------------------------------------------------------------

def test_rational_fit_recovers_roots():
    truth = RationalFit(2.0, [-1e9], [-5e9, -20e9])
    f = np.arange(1, 2001) * 20e6
    fit, error = rational_fit(f, truth(f), 1, 2, 30e9)
    assert error < 1e-6
    assert fit.gain == pytest.approx(2.0, rel=1e-6)
    assert sorted(abs(p) for p in fit.poles) == pytest.approx([5e9, 20e9], rel=1e-4)
    assert abs(fit.zeros[0]) == pytest.approx(1e9, rel=1e-4)


def test_rational_fit_roundtrip_through_dict():
    fit = RationalFit(0.5, [-2e9], [-7e9, complex(-30e9, 10e9), complex(-30e9, -10e9)])
    again = RationalFit.from_dict(fit.as_dict())
    f = np.array([1e8, 7e9, 20e9])
    assert np.allclose(again(f), fit(f))


def test_load_kernel_on_a_ramp():
    # a ramp is exact under linear interpolation, so the output is t - tau (1 - exp(-t/tau))
    tau = 10e-12
    load = RationalFit(1.0, [], [-1 / (2 * np.pi * tau)])
    dt = 2e-12
    kernel = load_kernel(load, dt, 200)
    t = np.arange(400) * dt
    output = np.convolve(t, kernel)[:400]
    exact = t - tau * (1 - np.exp(-t / tau))
    assert np.max(np.abs(output[250:] - exact[250:])) < 1e-3 * dt
    assert kernel.sum() == pytest.approx(1.0)


def test_load_kernel_needs_a_proper_load():
    with pytest.raises(FitError):
        load_kernel(RationalFit(1.0, [-1e9], [-2e9]), 1e-12, 10)


# ----------------------------------------------------------------------------
# Static curves
# ----------------------------------------------------------------------------

def test_odd_fit_of_tanh():
    x = np.linspace(-0.15, 0.15, 61)
    y = 0.15 * np.tanh(x / 0.1)
    curve, error = fit_odd(x, y)
    assert error < 1e-4
    assert curve(np.array([0.1]))[0] == pytest.approx(0.15 * np.tanh(1.0), abs=1e-4)
    assert curve.scalar(-0.1) == pytest.approx(-0.15 * np.tanh(1.0), abs=1e-4)
    assert curve.inverse(curve(np.array([0.05])))[0] == pytest.approx(0.05, abs=1e-4)


def test_odd_fit_drops_the_offset_and_keeps_the_sign():
    x = np.linspace(-0.2, 0.2, 41)
    curve, _ = fit_odd(x, 1.8 * x + 0.01)
    assert curve(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-9)
    assert curve.slope(0.0) == pytest.approx(1.8, rel=1e-6)


def test_odd_fit_of_a_falling_curve_fails():
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(FitError):
        fit_odd(x, -1.8 * x)


def test_curve_is_straight_beyond_its_span():
    curve = OddCurve([2.0, -10.0], 0.1)
    edge = curve(np.array([0.1]))[0]
    assert curve(np.array([0.3]))[0] == pytest.approx(edge + 0.2 * curve.edge_slope)
    assert curve.scalar(0.3) == pytest.approx(curve(np.array([0.3]))[0])


# ----------------------------------------------------------------------------
# DAC and slicer steps
# ----------------------------------------------------------------------------

SHIFTS = {"h2_up": -0.0465, "h2_down": 0.0465, "h2_up_dlow": 0.0465, "os_up": -0.093, "os_down": 0.093}


def test_tap_dac_steps_known_answer():
    steps = tap_dac.fit(SHIFTS)
    assert steps["h2_lsb"] == pytest.approx(1.5e-3)
    assert steps["h2_lsb_d_low"] == pytest.approx(1.5e-3)
    assert steps["offset_lsb"] == pytest.approx(3e-3)


def test_backwards_tap_dac_keeps_its_sign():
    backwards = dict(SHIFTS, h2_up=0.0465, h2_down=-0.0465, h2_up_dlow=-0.0465)
    steps = tap_dac.fit(backwards)
    assert steps["h2_lsb"] == pytest.approx(-1.5e-3)
    params = {"tap_dac": steps}
    assert tap_dac.h2_shift(params, 10, 1) == pytest.approx(0.015)
    assert tap_dac.h2_shift(params, 10, 0) == pytest.approx(-0.015)


def test_tap_dac_without_a_step_fails():
    with pytest.raises(FitError):
        tap_dac.fit(dict(SHIFTS, h2_up=0.0, h2_down=0.0))


def ramp_trips(data_up=0.0213, data_down=-0.0193, error_up=0.0220, error_down=-0.0200, memory=0.005):
    """Trips after zeros (rising ramp) and after ones (falling ramp) about the given centres."""
    return {"data_up_rise": data_up + memory, "data_up_fall": data_up - memory,
            "data_down_rise": data_down + memory, "data_down_fall": data_down - memory,
            "error_up_rise": error_up + memory, "error_down_fall": error_down - memory}


def test_slicer_takes_the_steps_of_the_9_kohm_trim_dac_and_refuses_no_step_or_a_wild_one():
    # 3.43 mV data and 6.8 mV error steps, as at ss
    fitted = slicer.fit(ramp_trips(data_up=0.0412, data_down=-0.0412, error_up=0.0408, error_down=-0.0408))
    assert fitted["data_step"] == pytest.approx(0.0824 / 24)
    assert fitted["error_step"] == pytest.approx(0.0816 / 12)
    with pytest.raises(FitError):
        slicer.fit(ramp_trips(data_up=0.001, data_down=0.001))
    with pytest.raises(FitError):
        slicer.fit(ramp_trips(data_up=0.12, data_down=-0.12))
    with pytest.raises(FitError):
        slicer.fit(ramp_trips(error_up=0.1, error_down=-0.1))


def test_slicer_steps_and_sign():
    fitted = slicer.fit(ramp_trips())
    assert fitted["data_step"] == pytest.approx(0.0406 / 24)
    assert fitted["error_step"] == pytest.approx(0.042 / 12)
    assert fitted["data_zero"] == pytest.approx(0.001)
    assert fitted["data_hysteresis"] == pytest.approx(0.005)
    params = {"slicer": fitted}
    assert slicer.threshold(params, 10) == pytest.approx(0.001 + 10 * 0.0406 / 24)
    assert slicer.threshold(params, -10) == pytest.approx(0.001 - 10 * 0.0406 / 24)
    assert slicer.threshold(params, 10, error=True) == pytest.approx(0.001 + 10 * 0.042 / 12)
    swapped = slicer.fit(ramp_trips(data_up=-0.0193, data_down=0.0213))
    assert swapped["data_step"] < 0
    assert slicer.fit(ramp_trips(memory=-0.002))["data_hysteresis"] == pytest.approx(-0.002)


def test_slicer_without_a_step_fails():
    with pytest.raises(FitError):
        slicer.fit(ramp_trips(data_up=0.001, data_down=0.001))
    with pytest.raises(KeyError):
        slicer.fit({"data_up_rise": 0.02})


def test_clock_delay_range():
    assert clock.check(26e-12)["insertion_delay"] == pytest.approx(26e-12)
    with pytest.raises(FitError):
        clock.check(-5e-12)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch_draws_follow_their_rule():
    params = parameters()
    draws = [mismatch.draw(params, seed) for seed in range(3000)]
    expected = mismatch.spread(params)
    summer = np.array([d["summer_e"] for d in draws])
    other = np.array([d["summer_o"] for d in draws])
    slicer_values = np.array([d["slicer_ob"] for d in draws])
    assert np.std(summer) == pytest.approx(expected["summer"], rel=0.06)
    assert np.std(slicer_values) == pytest.approx(expected["slicer"], rel=0.06)
    # one CTLE feeds both summers
    assert np.corrcoef(summer, other)[0, 1] > 0.3
    assert set(draws[0]) == {"summer_e", "summer_o", "slicer_ea", "slicer_eb", "slicer_ee",
                             "slicer_oa", "slicer_ob", "slicer_oe"}


def test_mismatch_is_seeded_and_scales():
    params = parameters()
    assert mismatch.draw(params, 5) == mismatch.draw(params, 5)
    double = mismatch.draw(params, 5, sigma_device=20e-3)
    single = mismatch.draw(params, 5)
    assert double["slicer_ea"] == pytest.approx(2 * single["slicer_ea"])
