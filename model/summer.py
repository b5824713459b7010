# ============================================================================
# summer.py   summer pair, load pole and output compression
# ============================================================================

import numpy as np

from model.compress import IDENTITY, OddCurve, fit_odd
from model.linear import RationalFit, rational_fit
from model.spice import FitError

ZEROS    = 1
POLES    = 2
FIT_SPAN = 30e9
ROUNDS   = 4


def fit(ac, dc, cases):
    """Pair curve at the input, linear load dynamics, and the output's own compression.

    The pair steers its tail as a static curve of the CTLE output, the loads
    filter that current, and a DAC current shifts the output before a second,
    milder curve that comes from the pair running out of headroom. The DAC
    cases of the sweep separate the two curves.
    """
    response = ac["sum"] / ac["ctle"]
    dynamics, error = rational_fit(ac["f"], response, ZEROS, POLES, FIT_SPAN)
    dc_gain = abs(dynamics(np.array([1e6]))[0])
    dynamics.gain /= dc_gain

    c = dc["ctle"]
    output = IDENTITY
    for _ in range(ROUNDS):
        pair, pair_error = fit_odd(c, output.inverse(dc["zero"]))
        shifts = {name: float(output.inverse(np.interp(0.0, c, dc[name]))) for name, *_ in cases}
        inputs = np.concatenate([pair(c) + shifts[name] for name, *_ in cases])
        outputs = np.concatenate([dc[name] for name, *_ in cases])
        output, output_error = fit_odd(inputs, outputs, degree=3)

    slope = float(pair.slope(0.0))
    if not 0.5 < slope < 5:
        raise FitError(f"summer gain {slope:.3f} is not a summer's")
    return {"dynamics": dynamics.as_dict(), "fit_error": error, "ac_gain": float(dc_gain),
            "pair": pair.as_dict(), "pair_error": pair_error,
            "output": output.as_dict(), "output_error": output_error,
            "gain": slope, "shifts": shifts,
            "output_cm": float(np.interp(0.0, c, dc["zero_cm"])),
            "output_cm_dacs_on": float(np.interp(0.0, c, dc["os_up_cm"]))}


def dynamics(params):
    return RationalFit.from_dict(params["summer"]["dynamics"])


def pair(params):
    return OddCurve.from_dict(params["summer"]["pair"])


def output(params):
    return OddCurve.from_dict(params["summer"]["output"])


def large_signal_gain(params, ctle_level, shift=0.0):
    """Summer output over input for a long run at ctle_level, with a DAC shift at the output."""
    base = output(params)(pair(params)(0.0) + shift)
    return float((output(params)(pair(params)(ctle_level) + shift) - base) / ctle_level)
