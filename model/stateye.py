# ============================================================================
# stateye.py   inner eye, BER bathtub and timing margin
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from measure.prbs import prbs7
from model import slicer, tap_dac
from model.lane import PHASES, check_codes, thresholds
from model.spice import UI

TARGET_BER   = 1e-12
SCAN_STEPS   = 64          # sampling phases a UI in the bathtub
MAX_SWING    = 2.0         # V, beyond any summer output


class EyeError(ValueError):
    """Samples, bits or thresholds that give no eye."""


# ----------------------------------------------------------------------------
# Inner eye about the selected thresholds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class InnerEye:
    """Twice the smaller margin of the sub-eyes, every figure in volts."""
    height: float
    margin_after_one: float
    margin_after_zero: float
    worst_previous_bit: int


def _check(samples, bits, previous):
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise EyeError("samples must be a non-empty 1-D sequence of finite values")
    if np.abs(samples).max() > MAX_SWING:
        raise EyeError("samples must be in volts")
    for name, values in (("bits", bits), ("previous bits", previous)):
        if values.shape != samples.shape or not np.all(np.isin(values, (0, 1))):
            raise EyeError(f"{name} must be 0 or 1, one for each sample")
    return samples, bits.astype(int), previous.astype(int)


def sub_eye_margin(samples, bits, threshold):
    """Smaller distance from the threshold (one value, or one for each sample) to the ones above and zeros below."""
    threshold = np.broadcast_to(threshold, samples.shape)
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise EyeError("a sub-eye needs both ones and zeros")
    return float(min((samples[ones] - threshold[ones]).min(), (threshold[zeros] - samples[zeros]).min()))


def inner_eye(samples, bits, previous, threshold_after_one, threshold_after_zero):
    """Inner eye of a loop-unrolled first tap about the threshold that the previous bit selects."""
    samples, bits, previous = _check(samples, bits, previous)
    limits = []
    for value in (threshold_after_one, threshold_after_zero):
        value = np.asarray(value, dtype=float)
        if value.ndim > 1 or (value.ndim == 1 and value.shape != samples.shape):
            raise EyeError("a threshold is one value or one for each sample")
        if not np.all(np.isfinite(value)) or np.any(np.abs(value) > MAX_SWING):
            raise EyeError(f"threshold {value!r} is not in volts")
        limits.append(np.broadcast_to(value, samples.shape))
    after_one = sub_eye_margin(samples[previous == 1], bits[previous == 1], limits[0][previous == 1])
    after_zero = sub_eye_margin(samples[previous == 0], bits[previous == 0], limits[1][previous == 0])
    worst = 1 if after_one <= after_zero else 0
    return InnerEye(2 * min(after_one, after_zero), after_one, after_zero, worst)


# ----------------------------------------------------------------------------
# PRBS-7 samples of the model
# ----------------------------------------------------------------------------

@dataclass
class Samples:
    values: np.ndarray       # summer output at the sampling instants (V)
    slope: np.ndarray        # its time derivative (V/s)
    bits: np.ndarray
    previous: np.ndarray
    phase: np.ndarray        # 0 even, 1 odd


def pattern():
    """Two PRBS-7 periods, so that every bit falls on both phases."""
    return np.tile(prbs7(127), 2)


def prbs_samples(path, params, codes, latency, h2_on=True):
    """Summer output of each bit of a periodic PRBS-7, the second tap fed by the sent bits.

    The decisions are taken to be right, so the second tap and the mux follow
    the sent bits. That holds wherever the eye is open.
    """
    codes = check_codes(codes)
    bits = pattern()
    levels = 2.0 * bits - 1.0
    table = path.table(latency)
    now, slope = path.summer_samples(path.windows(levels), table)
    phase = np.arange(bits.size) % 2
    before = np.roll(bits, 2)
    h2 = np.zeros(bits.size)
    shift = np.zeros(bits.size)
    for p, name in enumerate(PHASES):
        mine = phase == p
        if h2_on:
            h2[mine] = np.where(before[mine] == 1, tap_dac.h2_shift(params, codes[f"h2_{name}"], 1),
                                tap_dac.h2_shift(params, codes[f"h2_{name}"], 0))
        shift[mine] = tap_dac.offset_shift(params, codes[f"os_{name}"])
    total = now + h2 + shift
    values = path.output(total)
    gain = (path.output(total + 1e-5) - path.output(total - 1e-5)) / 2e-5
    return Samples(values, slope * gain, bits, np.roll(bits, 1), phase)


def memory_shift(params, samples):
    """Trip shift of each data slicer from its own decision two bits before, taken as the sent bit."""
    return slicer.hysteresis(params) * (1 - 2 * np.roll(samples.bits, 2).astype(int))


def model_eye(path, params, codes, latency, offsets=None, h2_on=True, memory=False):
    """Inner eye of both phases about each phase's own selected thresholds; the worse phase counts.

    With memory, each data slicer's trip also moves with its own last
    decision; without it, the eye is taken about the trips' centres, as the
    transistor lane's eye is.
    """
    samples = prbs_samples(path, params, codes, latency, h2_on)
    limits = thresholds(params, check_codes(codes), offsets)
    shift = memory_shift(params, samples) if memory else np.zeros(samples.values.size)
    eyes = []
    for p, name in enumerate(PHASES):
        mine = samples.phase == p
        eyes.append(inner_eye(samples.values[mine], samples.bits[mine], samples.previous[mine],
                              limits[name + "a"] + shift[mine], limits[name + "b"] + shift[mine]))
    return min(eyes, key=lambda eye: eye.height), eyes


# ----------------------------------------------------------------------------
# Error rate and timing margin
# ----------------------------------------------------------------------------

_erfc = np.frompyfunc(math.erfc, 1, 1)


def q_function(x):
    return 0.5 * _erfc(np.asarray(x, dtype=float) / math.sqrt(2)).astype(float)


def error_rate(values, slope, bits, threshold, noise, jitter):
    """Mean error rate of samples with Gaussian noise (V rms) and jitter (s rms) through the slope."""
    values = np.asarray(values, dtype=float)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), values.shape)
    if noise < 0 or jitter < 0:
        raise EyeError("noise and jitter are rms values and can't be negative")
    sigma = np.sqrt(noise ** 2 + (np.asarray(slope, dtype=float) * jitter) ** 2)
    if np.any(sigma <= 0):
        raise EyeError("an error rate needs some noise or jitter")
    distance = np.where(np.asarray(bits) == 1, values - threshold, threshold - values)
    return float(np.mean(q_function(distance / sigma)))


def phase_error_rate(path, params, codes, latency, noise, jitter, offsets=None):
    """Error rate of both phases at one sampling instant, each bit about its selected threshold."""
    samples = prbs_samples(path, params, codes, latency)
    limits = thresholds(params, check_codes(codes), offsets)
    trip = np.empty(samples.values.size)
    for p, name in enumerate(PHASES):
        mine = samples.phase == p
        trip[mine] = np.where(samples.previous[mine] == 1, limits[name + "a"], limits[name + "b"])
    trip += memory_shift(params, samples)
    return error_rate(samples.values, samples.slope, samples.bits, trip, noise, jitter)


def bathtub(path, params, codes, latency, noise, jitter, offsets=None, span_ui=1.0):
    """Error rate against the sampling instant over span_ui about latency."""
    steps = int(round(SCAN_STEPS * span_ui))
    instants = latency + (np.arange(steps + 1) - steps / 2) * UI / SCAN_STEPS
    rates = np.array([phase_error_rate(path, params, codes, t, noise, jitter, offsets) for t in instants])
    return instants, rates


def open_interval(instants, rates, centre, target=TARGET_BER):
    """Width (s) of the contiguous interval about centre where the rate stays at or below target.

    The edges are placed where log10 of the rate crosses the target between scan points.
    """
    instants = np.asarray(instants, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if instants.ndim != 1 or instants.shape != rates.shape or instants.size < 3:
        raise EyeError("a bathtub needs matching instants and rates, at least three")
    if np.any(np.diff(instants) <= 0) or not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise EyeError("instants must rise and rates must be finite and non-negative")
    k = int(np.argmin(np.abs(instants - centre)))
    if rates[k] > target:
        return 0.0, (centre, centre)
    logs = np.log10(np.maximum(rates, 1e-300))
    goal = math.log10(target)

    def edge(step):
        i = k
        while 0 <= i + step < rates.size and rates[i + step] <= target:
            i += step
        if not 0 <= i + step < rates.size:
            raise EyeError("the rate stays below the target to the end of the scan; widen the scan")
        j = i + step
        share = (goal - logs[i]) / (logs[j] - logs[i])
        return instants[i] + share * (instants[j] - instants[i])

    low, high = edge(-1), edge(+1)
    return high - low, (low, high)
