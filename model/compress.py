# ============================================================================
# compress.py   odd static transfer curves of the large-signal path
# ============================================================================

import numpy as np

from model.spice import FitError

DEGREE = 7


class OddCurve:
    """y = x * (a1 + a3 x^2 + a5 x^4 + a7 x^6) within |x| <= span, straight beyond it."""

    def __init__(self, coefficients, span):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.span = float(span)
        self._reversed = [float(a) for a in self.coefficients[::-1]]
        self.edge = self._inside(np.array([self.span]))[0]
        self.edge_slope = self.slope(self.span)

    def _inside(self, x):
        square = x * x
        total = np.zeros_like(x)
        for a in self.coefficients[::-1]:
            total = total * square + a
        return x * total

    def slope(self, x):
        return sum((2 * k + 1) * a * x ** (2 * k) for k, a in enumerate(self.coefficients))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        clipped = np.clip(x, -self.span, self.span)
        return self._inside(clipped) + (x - clipped) * self.edge_slope

    def scalar(self, x):
        """The curve at one float, without numpy's overhead."""
        clipped = min(max(x, -self.span), self.span)
        square = clipped * clipped
        total = 0.0
        for a in self._reversed:
            total = total * square + a
        return clipped * total + (x - clipped) * self.edge_slope

    def inverse(self, y):
        grid = np.linspace(-2 * self.span, 2 * self.span, 4001)
        return np.interp(y, self(grid), grid)

    def as_dict(self):
        return {"coefficients": [float(a) for a in self.coefficients], "span": self.span}

    @classmethod
    def from_dict(cls, values):
        return cls(values["coefficients"], values["span"])


IDENTITY = OddCurve([1.0], 10.0)


def fit_odd(x, y, degree=DEGREE):
    """Odd polynomial through (x, y), symmetrised about the origin, that rises everywhere within span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    span = float(np.max(np.abs(x)))
    order = np.argsort(x)
    x, y = x[order], y[order]
    # odd part only: the even part is the block's offset, which the mismatch draws carry
    y_odd = (y - np.interp(-x, x, y)) / 2
    columns = np.array([x ** (2 * k + 1) for k in range(degree // 2 + 1)]).T
    coefficients, *_ = np.linalg.lstsq(columns, y_odd, rcond=None)
    curve = OddCurve(coefficients, span)
    grid = np.linspace(-span, span, 801)
    if np.any(np.diff(curve(grid)) <= 0) or curve.edge_slope <= 0:
        raise FitError("the fitted transfer curve does not rise everywhere")
    error = float(np.max(np.abs(curve(x) - y_odd)))
    return curve, error
