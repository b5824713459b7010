# ============================================================================
# channel.py   Channel pulse response from S21 and its check
# ============================================================================

from dataclasses import dataclass

import numpy as np

from measure.wave import WaveformError, read_wrdata

UNIT = 1 / 14e9
EDGE = 20e-12


class ChannelError(ValueError):
    """A channel response or pulse that can't be compared."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_response(path):
    """Frequency and complex response from wrdata of real(h) and imag(h).

    The file is written under wr_singlescale, so it has three columns:
    frequency, real part and imaginary part.
    """
    try:
        data = read_wrdata(path, ["re", "im"], layout="single")
    except (WaveformError, OSError) as error:
        raise ChannelError(f"frequency response: {error}") from None
    f = data["t"]
    h = data["re"] + 1j * data["im"]
    _check_grid(f)
    return f, h


def read_pulse(path):
    """Time and voltage of a transient pulse written by wrdata."""
    try:
        data = read_wrdata(path, ["v"], layout="single")
    except (WaveformError, OSError) as error:
        raise ChannelError(f"pulse: {error}") from None
    return data["t"], data["v"]


def _check_grid(f):
    """Raise unless f is the grid k*df for k = 1, 2, ... that an FFT needs."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 16:
        raise ChannelError("frequency grid needs at least 16 points")
    if not np.all(np.isfinite(f)):
        raise ChannelError("NaN or infinite frequency")
    spacing = np.diff(f)
    df = spacing.mean()
    if df <= 0 or np.any(np.abs(spacing - df) > 1e-6 * df):
        raise ChannelError("frequency grid is not uniform and increasing")
    if abs(f[0] - df) > 1e-3 * df:
        raise ChannelError(f"first frequency {f[0]:.6g} Hz is not the grid step {df:.6g} Hz")
    return df


# ----------------------------------------------------------------------------
# Reference pulse from S21
# ----------------------------------------------------------------------------

def pulse_spectrum(f, width=UNIT, edge=EDGE, start=0.0):
    """Fourier transform of a unit trapezoid pulse.

    The pulse ramps up linearly over edge from start, holds, and ramps down
    over edge from start + width, so it is width wide at half height.
    """
    f = np.asarray(f, dtype=float)
    centre = start + edge / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_from_response(f, h, width=UNIT, edge=EDGE, start=0.0, step=0.25e-12):
    """Pulse response of h to the trapezoid pulse, by inverse FFT.

    f must be the grid k*df from k = 1 up. The DC bin takes the magnitude of
    the first point, and the spectrum is padded with zeros above the last
    point for a time step of at most step. The result spans 1/df.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape:
        raise ChannelError(f"response has shape {h.shape}, frequency grid {f.shape}")
    if not np.all(np.isfinite(h)):
        raise ChannelError("NaN or infinite response")
    df = _check_grid(f)

    spectrum = np.zeros(f.size + 1, dtype=complex)
    spectrum[0] = np.abs(h[0]) * np.sign(h[0].real) * width
    spectrum[1:] = h * pulse_spectrum(f, width, edge, start)

    count = max(int(np.ceil(1 / (df * step))), 2 * f.size)
    count += count % 2
    y = np.fft.irfft(spectrum, count) * count * df
    t = np.arange(count) / (count * df)
    return t, y


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PulseComparison:
    """Simulated pulse against the pulse computed from S21.

    Cursors are sampled on both waveforms at the reference peak time plus
    k unit intervals, k running from -pre to post, so index pre is the main
    cursor. Errors are simulated minus reference.
    """
    peak_time: float
    peak_value: float
    reference_peak_time: float
    reference_peak_value: float
    cursor_offsets: tuple
    cursors: tuple
    reference_cursors: tuple

    @property
    def peak_time_error(self):
        return self.peak_time - self.reference_peak_time

    @property
    def peak_value_error(self):
        return self.peak_value - self.reference_peak_value

    @property
    def worst_cursor_error(self):
        errors = np.subtract(self.cursors, self.reference_cursors)
        return float(errors[np.argmax(np.abs(errors))])

    def agrees(self, time_tolerance=1e-12, share=0.01):
        """True when the peak time is within time_tolerance and the peak
        and every cursor within share of the reference peak."""
        scale = share * abs(self.reference_peak_value)
        return (abs(self.peak_time_error) <= time_tolerance
                and abs(self.peak_value_error) <= scale
                and abs(self.worst_cursor_error) <= scale)


def _peak(t, y):
    """Time and value of the largest sample, refined by a parabola."""
    index = int(np.argmax(y))
    if index == 0 or index == y.size - 1:
        raise ChannelError("pulse peaks at the edge of its window")
    left, middle, right = y[index - 1:index + 2]
    curvature = left - 2 * middle + right
    shift = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    dt = t[index + 1] - t[index]
    return t[index] + shift * dt, middle - 0.25 * (left - right) * shift


def compare_pulse(f, h, t, v, width=UNIT, edge=EDGE, start=0.0, unit=UNIT, pre=1, post=4):
    """Compare a simulated pulse (t, v) with the pulse computed from h."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ChannelError("pulse needs matching 1-D time and voltage of at least 16 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ChannelError("NaN or infinite pulse sample")
    if np.any(np.diff(t) < 0):
        raise ChannelError("pulse time goes backwards")
    if not isinstance(pre, int) or not isinstance(post, int) or pre < 0 or post < 0:
        raise ChannelError("pre and post must be non-negative integers")

    reference_t, reference = pulse_from_response(f, h, width, edge, start)
    if t[-1] >= reference_t[-1]:
        raise ChannelError(f"pulse runs to {t[-1]:.4g} s, past the FFT window of {reference_t[-1]:.4g} s")
    inside = reference_t <= t[-1]
    reference_t, reference = reference_t[inside], reference[inside]
    simulated = np.interp(reference_t, t, v)

    reference_peak_time, reference_peak_value = _peak(reference_t, reference)
    peak_time, peak_value = _peak(reference_t, simulated)

    offsets = tuple(range(-pre, post + 1))
    instants = reference_peak_time + np.array(offsets) * unit
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ChannelError("cursors fall outside the simulated pulse")
    return PulseComparison(
        peak_time=float(peak_time),
        peak_value=float(peak_value),
        reference_peak_time=float(reference_peak_time),
        reference_peak_value=float(reference_peak_value),
        cursor_offsets=offsets,
        cursors=tuple(float(x) for x in np.interp(instants, t, v)),
        reference_cursors=tuple(float(x) for x in np.interp(instants, reference_t, reference)),
    )
