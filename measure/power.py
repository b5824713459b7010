# ============================================================================
# power.py   Supply energy per bit and rail ripple
# ============================================================================

import numpy as np

from measure.wave import WaveformError, peak_to_peak, window


def supply_energy(t, current, voltage, t0, t1, into_positive=True):
    """Energy (J) that one supply delivers over t0..t1.

    With into_positive the current is the one into the source's + terminal,
    as ngspice reports it, so a supply that delivers power shows a negative
    current and its power is -v*i. Otherwise the current is the one that
    the source drives out of its + terminal and the power is v*i. voltage
    is an array on t or one value for an ideal source.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim and voltage.shape != current.shape:
        raise WaveformError(f"voltage has shape {voltage.shape}, current {current.shape}")
    sign = -1.0 if into_positive else 1.0
    times, power = window(t, sign * voltage * current, t0, t1)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)))


def energy_per_bit(t, current, voltage, t0, t1, bits, into_positive=True):
    """Energy per bit (pJ) of one supply over t0..t1 carrying bits bits.

    A supply that absorbs energy over the window raises, because that is a
    current sign taken the wrong way round.
    """
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise WaveformError(f"bit count must be a positive integer, not {bits!r}")
    energy = supply_energy(t, current, voltage, t0, t1, into_positive)
    if energy <= 0:
        raise WaveformError(
            f"supply absorbs {energy:.4g} J over the window: check the current sign (into_positive)")
    return 1e12 * energy / bits


def ripple_mvpp(t, rail, t0, t1):
    """Peak-to-peak (mV) of a rail voltage (V) over t0..t1."""
    return 1e3 * peak_to_peak(t, rail, t0, t1)
