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
# Cursors fitted on the sent bits
# ----------------------------------------------------------------------------

PRE_CURSORS          = 1
POST_CURSORS         = 12
SAMPLES_PER_UNKNOWN  = 4      # least samples for each fitted cursor and the offset
MAX_CONDITION        = 3.0    # largest ratio of the bit matrix's singular values


@dataclass(frozen=True)
class Cursors:
    """Cursors of one phase's samples, fitted by least squares on the sent bits, in volts.

    cursors[k] belongs to bit n - k for k from -pre to post, and offset is
    the samples' mean shift. residual_rms is the part of the samples that
    the fit leaves, and condition the ratio of the largest to the smallest
    singular value of the bit matrix.
    """
    cursors: dict
    offset: float
    residual_rms: float
    condition: float
    samples: int

    @property
    def main(self):
        return self.cursors[0]

    @property
    def h1(self):
        return self.cursors[1]

    @property
    def h2(self):
        return self.cursors[2]

    def tail(self, first=3):
        """Signed sum of the post-cursors from first on."""
        return float(sum(value for k, value in self.cursors.items() if k >= first))

    def precursor(self):
        return float(sum(value for k, value in self.cursors.items() if k < 0))


def _sent_samples(samples, sent, index):
    """Samples, sent bits and each sample's index into them, checked."""
    samples = _samples(samples)
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.dtype.kind not in "biuf" or not np.all(np.isin(sent, (0, 1))):
        raise EyeError("sent bits must be a 1-D sequence of 0 and 1")
    index = np.asarray(index)
    if index.shape != samples.shape or index.dtype.kind not in "iu":
        raise EyeError(f"bit indices of shape {index.shape} and kind {index.dtype.kind!r} for {samples.size} samples")
    return samples, sent, index


def fit_cursors(samples, sent, index, pre=PRE_CURSORS, post=POST_CURSORS):
    """Cursors of samples (V) taken at the sent bits index, as levels of +1 and -1 of the sent bits.

    sent holds every sent bit, and each index must have pre bits after it
    and post bits before it in sent. The fit fails on a window with fewer
    than SAMPLES_PER_UNKNOWN samples for each unknown or a bit matrix whose
    condition exceeds MAX_CONDITION.
    """
    samples, sent, index = _sent_samples(samples, sent, index)
    if pre < 0 or post < 2:
        raise EyeError(f"a fit of {pre} pre-cursors and {post} post-cursors holds no h2")
    if index.min() - post < 0 or index.max() + pre >= sent.size:
        raise EyeError(f"bits {index.min() - post} to {index.max() + pre} reach outside the {sent.size} sent bits")

    offsets = np.arange(-pre, post + 1)
    unknowns = offsets.size + 1
    if samples.size < SAMPLES_PER_UNKNOWN * unknowns:
        raise EyeError(f"{samples.size} samples for {unknowns} unknowns: the fit needs "
                       f"{SAMPLES_PER_UNKNOWN * unknowns}")
    levels = 2.0 * sent.astype(float) - 1.0
    matrix = np.column_stack([levels[index - k] for k in offsets] + [np.ones(samples.size)])
    singular = np.linalg.svd(matrix, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else np.inf
    if not condition <= MAX_CONDITION:
        raise EyeError(f"the bits of this window give a condition of {condition:.3g}, over {MAX_CONDITION}")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ solution
    return Cursors(cursors={int(k): float(value) for k, value in zip(offsets, solution[:-1])},
                   offset=float(solution[-1]), residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                   condition=condition, samples=int(samples.size))


# ----------------------------------------------------------------------------
# h1 from the data level after a one and after a zero
# ----------------------------------------------------------------------------

LEAST_LEVEL_SAMPLES = 16     # least samples in each of the two groups of a median


def level_h1(samples, sent, index):
    """Half the difference of the median sample after a one and after a zero, both for a current one (V).

    Sign-sign LMS of the data levels level_11 and level_10 settles at these
    medians, so this is the h1 that the logic reads from a phase's samples.
    """
    samples, sent, index = _sent_samples(samples, sent, index)
    if index.min() < 1 or index.max() >= sent.size:
        raise EyeError(f"bits {index.min() - 1} to {index.max()} reach outside the {sent.size} sent bits")
    current, previous = sent[index] == 1, sent[index - 1] == 1
    groups = [samples[current & previous], samples[current & ~previous]]
    for group, name in zip(groups, ("after a one", "after a zero")):
        if group.size < LEAST_LEVEL_SAMPLES:
            raise EyeError(f"{group.size} samples of a one {name}: the median needs {LEAST_LEVEL_SAMPLES}")
    return float(np.median(groups[0]) - np.median(groups[1])) / 2
