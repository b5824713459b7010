# ============================================================================
# linear.py   rational fits of small-signal block responses
# ============================================================================

import numpy as np

SCALE = 10e9   # Hz, keeps the polynomial columns of one order of size


class RationalFit:
    """H(f) = gain * prod(1 + s/wz) / prod(1 + s/wp), roots in Hz (complex ones in pairs)."""

    def __init__(self, gain, zeros, poles, delay=0.0):
        self.gain = float(gain)
        self.zeros = [complex(z) for z in zeros]
        self.poles = [complex(p) for p in poles]
        self.delay = float(delay)

    def __call__(self, f):
        s = 1j * np.asarray(f, dtype=float)
        h = np.full(s.shape, self.gain, dtype=complex)
        for z in self.zeros:
            h *= 1 - s / z
        for p in self.poles:
            h /= 1 - s / p
        return h * np.exp(-2j * np.pi * np.asarray(f) * self.delay)

    def as_dict(self):
        return {"gain": self.gain, "delay": self.delay,
                "zeros_hz": [[z.real, z.imag] for z in self.zeros],
                "poles_hz": [[p.real, p.imag] for p in self.poles]}

    @classmethod
    def from_dict(cls, values):
        return cls(values["gain"], [complex(*z) for z in values["zeros_hz"]],
                   [complex(*p) for p in values["poles_hz"]], values.get("delay", 0.0))


def rational_fit(f, h, zeros, poles, fmax, iterations=12):
    """Least-squares rational fit (Sanathanan-Koerner) up to fmax; roots are s/(2 pi) in Hz.

    A stable fit needs poles in the left half plane, so an unstable root is
    reflected, and the fit is then judged on its error, not taken on trust.
    """
    keep = (f > 0) & (f <= fmax)
    f, h = f[keep], h[keep]
    s = 1j * f / SCALE
    weight = np.ones_like(f)
    numerator = denominator = None
    for _ in range(iterations):
        # H * D(s) = N(s), with D(0) = 1
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        rhs = h / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
    zero_roots = np.roots(numerator[::-1]) * SCALE if zeros else np.array([])
    pole_roots = np.roots(denominator[::-1]) * SCALE
    pole_roots = np.where(pole_roots.real > 0, -pole_roots.conj(), pole_roots)
    fit = RationalFit(numerator[0], zero_roots, pole_roots)
    return fit, fit_error(fit, f, h)


def fit_error(fit, f, h):
    """Worst complex error of the fit over f, as a share of the largest response."""
    return float(np.max(np.abs(fit(f) - h)) / np.max(np.abs(h)))
