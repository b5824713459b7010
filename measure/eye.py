# ============================================================================
# eye.py   Sampled eye height with a loop-unrolled first tap
# ============================================================================

from dataclasses import dataclass

import numpy as np

MAX_DIFFERENTIAL = 2.0   # V, beyond any swing on a 0.735 V rail


class EyeError(ValueError):
    """Samples or bits that give no eye."""


@dataclass(frozen=True)
class Eye:
    """One eye at one slicer threshold, every figure in mV.

    height is the lowest one minus the highest zero, negative when closed.
    centre_offset is the eye centre minus the threshold. margin is the
    smaller distance from the threshold to the nearest one above and the
    nearest zero below, negative when a sample lies on the wrong side.
    """
    height_mv: float
    lowest_one_mv: float
    highest_zero_mv: float
    threshold_mv: float
    centre_offset_mv: float
    margin_mv: float
    ones: int
    zeros: int


@dataclass(frozen=True)
class InnerEye:
    """Eyes after a previous 1 and a previous 0, and the worse of the two.

    height is twice the smaller margin of the two sub-eyes about their own
    thresholds, so a threshold off a sub-eye's centre lowers it. opening is
    the smaller sub-eye opening wherever its threshold sits.
    """
    height_mv: float
    opening_mv: float
    worst_previous_bit: int
    after_one: Eye
    after_zero: Eye


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise EyeError("samples must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(samples)):
        raise EyeError("NaN or infinite sample")
    if np.abs(samples).max() > MAX_DIFFERENTIAL:
        raise EyeError(
            f"sample of {np.abs(samples).max():.6g} beyond {MAX_DIFFERENTIAL} V: samples must be in volts")
    return samples


def _bits(bits, size, name):
    bits = np.asarray(bits)
    if bits.shape != (size,):
        raise EyeError(f"{name} has shape {bits.shape}, samples ({size},)")
    if bits.dtype.kind not in "biuf" or not np.all(np.isin(bits, (0, 1))):
        raise EyeError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def _threshold(value, name):
    value = float(value)
    if not np.isfinite(value) or abs(value) > MAX_DIFFERENTIAL:
        raise EyeError(f"{name} of {value} is not a threshold in volts")
    return value


# ----------------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------------

def plain_eye(samples, bits, threshold=0.0):
    """Eye of samples (V) against the sent bits at one threshold (V)."""
    samples = _samples(samples)
    bits = _bits(bits, samples.size, "bits")
    threshold = _threshold(threshold, "threshold")
    return _eye(samples, bits, threshold, "")


def _eye(samples, bits, threshold, group):
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise EyeError(f"{group}{ones.size} ones and {zeros.size} zeros: an eye needs both")
    lowest_one = ones.min()
    highest_zero = zeros.max()
    return Eye(
        height_mv=1e3 * (lowest_one - highest_zero),
        lowest_one_mv=1e3 * lowest_one,
        highest_zero_mv=1e3 * highest_zero,
        threshold_mv=1e3 * threshold,
        centre_offset_mv=1e3 * ((lowest_one + highest_zero) / 2 - threshold),
        margin_mv=1e3 * min(lowest_one - threshold, threshold - highest_zero),
        ones=int(ones.size),
        zeros=int(zeros.size),
    )


def inner_eye(samples, bits, prev_bits, threshold_after_one, threshold_after_zero):
    """Inner eye of a loop-unrolled first tap.

    samples are the differential slicer input (V) at each sampling instant,
    bits the sent bits at those instants and prev_bits the bit before each.
    Samples after a 1 are judged at threshold_after_one (+h1), those after
    a 0 at threshold_after_zero (-h1). The inner eye is twice the smaller
    margin of the two sub-eyes about those thresholds.
    """
    samples = _samples(samples)
    bits = _bits(bits, samples.size, "bits")
    prev_bits = _bits(prev_bits, samples.size, "previous bits")
    high = _threshold(threshold_after_one, "threshold after a one")
    low = _threshold(threshold_after_zero, "threshold after a zero")

    after_one = _eye(samples[prev_bits == 1], bits[prev_bits == 1], high, "after a 1: ")
    after_zero = _eye(samples[prev_bits == 0], bits[prev_bits == 0], low, "after a 0: ")
    opening = min(after_one.height_mv, after_zero.height_mv)
    if after_one.margin_mv <= after_zero.margin_mv:
        return InnerEye(2 * after_one.margin_mv, opening, 1, after_one, after_zero)
    return InnerEye(2 * after_zero.margin_mv, opening, 0, after_one, after_zero)


# ----------------------------------------------------------------------------
# First tap
# ----------------------------------------------------------------------------

def first_tap(samples, bits, prev_bits):
    """h1 (V): half the difference of the mean sample after a 1 and after a 0, for the same current bit.

    The halves for a current 1 and a current 0 are averaged, so the main
    cursor cancels in each and neither bit's group outweighs the other.
    """
    samples = _samples(samples)
    bits = _bits(bits, samples.size, "bits")
    prev_bits = _bits(prev_bits, samples.size, "previous bits")
    halves = []
    for bit in (1, 0):
        groups = [samples[(bits == bit) & (prev_bits == before)] for before in (1, 0)]
        if min(group.size for group in groups) == 0:
            raise EyeError(f"no sample of a current {bit} after a {'1' if groups[0].size == 0 else '0'}")
        halves.append((groups[0].mean() - groups[1].mean()) / 2)
    return float(np.mean(halves))
