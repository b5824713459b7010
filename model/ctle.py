# ============================================================================
# ctle.py   CTLE zero, poles and large-signal transfer
# ============================================================================

import numpy as np

from model.compress import OddCurve, fit_odd
from model.linear import RationalFit, rational_fit
from model.spice import UI, FitError

ZEROS    = 2
POLES    = 3
FIT_SPAN = 30e9
NYQUIST  = 0.5 / UI       # peaking is read at half the bit rate


def fit(ac, dc):
    """Linear CTLE from pad to output, then the static curve that a long run meets at its output."""
    response = ac["ctle"] / ac["pad"]
    linear, error = rational_fit(ac["f"], response, ZEROS, POLES, FIT_SPAN)

    # DC gain from the sweep's slope at zero, so the curve starts at unit slope
    x, y = dc["pad"], dc["ctle"]
    centre = np.argsort(np.abs(x))[:5]
    slope = float(np.polyfit(x[centre], y[centre], 1)[0])
    if not 0.1 < slope < 2:
        raise FitError(f"CTLE DC gain {slope:.3f} from the sweep is not a CTLE's")
    linear.gain = slope
    curve, curve_error = fit_odd(slope * x, y)

    gain_db = 20 * np.log10(np.abs(linear(np.array([1e6, NYQUIST]))))
    return {"linear": linear.as_dict(), "fit_error": error,
            "compression": curve.as_dict(), "compression_error": curve_error,
            "peaking_db": float(gain_db[1] - gain_db[0]), "dc_gain_db": float(gain_db[0]),
            "zero_hz": float(min(abs(z) for z in linear.zeros)),
            "first_pole_hz": float(min(abs(p) for p in linear.poles)),
            "output_cm": float(np.interp(0.0, x, dc["ctle_cm"])),
            "tail_gm": dc["tail_gm"], "tail_current": dc["tail_ids"]}


def linear(params):
    return RationalFit.from_dict(params["ctle"]["linear"])


def compression(params):
    return OddCurve.from_dict(params["ctle"]["compression"])
