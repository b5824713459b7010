# ============================================================================
# stimulus.py   PWL bit patterns for the bench driver
# ============================================================================

from pathlib import Path

import numpy as np

from measure.prbs import prbs7

EDGE = 20e-12


class StimulusError(ValueError):
    """A pattern that can't be written as a PWL source."""


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def pattern_points(levels, bit_rate, start, edge=EDGE, initial=0.0):
    """PWL (time, value) points of an NRZ pattern of levels.

    The source holds initial from time zero until start. Each change of
    level ramps linearly over edge, starting on its bit boundary, so its
    50% point lies edge/2 after the boundary. The last level holds.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise StimulusError("levels must be a non-empty 1-D sequence of finite numbers")
    if not np.isfinite(bit_rate) or bit_rate <= 0:
        raise StimulusError(f"bit rate must be positive, not {bit_rate!r}")
    unit = 1.0 / bit_rate
    if not np.isfinite(start) or start < 0:
        raise StimulusError(f"start must be zero or later, not {start!r}")
    if not np.isfinite(edge) or not 0 < edge < unit:
        raise StimulusError(f"edge must lie between zero and one bit ({unit:.4g} s), not {edge!r}")

    points = [(0.0, float(initial))]
    previous = float(initial)
    for index, level in enumerate(levels):
        if level == previous:
            continue
        boundary = start + index * unit
        if boundary > points[-1][0]:
            points.append((boundary, previous))
        points.append((boundary + edge, float(level)))
        previous = float(level)
    return points


def nrz_levels(bits):
    """Differential levels of bits: +1 for a one, -1 for a zero."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise StimulusError("bits must be a 1-D sequence of 0 and 1")
    return np.where(bits == 1, 1.0, -1.0)


# ----------------------------------------------------------------------------
# Source cards
# ----------------------------------------------------------------------------

def pwl_card(points, name="vbits", node="bits", reference="0", ac=None):
    """Text of a PWL voltage source card for the given points."""
    times = np.array([t for t, _ in points], dtype=float)
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise StimulusError("PWL times must be strictly increasing")
    head = f"{name} {node} {reference} dc {points[0][1]:.6g}"
    if ac is not None:
        head += f" ac {ac:.6g}"
    lines = [head + " pwl("]
    lines += [f"+ {t:.9e} {v: .6g}" for t, v in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_prbs7_pwl(path, bit_rate, start, count=127, edge=EDGE, seed_state=0x7F,
                    name="vbits", node="bits"):
    """Write a PRBS-7 pattern as a PWL source card for the driver's BITS.

    The card holds differential zero until start, then count bits at
    bit_rate with edge ramps. Returns the bits sent, in order.
    """
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise StimulusError(f"bit count must be a positive integer, not {count!r}")
    bits = prbs7(count, seed_state=seed_state)
    points = pattern_points(nrz_levels(bits), bit_rate, start, edge)
    Path(path).write_text(pwl_card(points, name=name, node=node))
    return bits
