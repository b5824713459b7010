# ============================================================================
# search.py   stand-in codes and sampling instant from the model
# ============================================================================

import numpy as np

from model import slicer as slicer_model
from model import stateye
from model.lane import CODE_NAMES, PHASES
from model.spice import UI

PHASE_STEPS = 32          # candidate sampling instants a UI
ROUNDS      = 3


def _code(value, step, limit):
    return int(np.clip(round(value / step), -limit, limit))


def direct_codes(path, params, latency):
    """Codes that centre each sub-eye at one sampling instant, with h2 from a regression.

    The second tap is the regression coefficient of the summer output on the
    bit two before, each data slicer sits at the middle of its sub-eye, and
    the error slicer at the mean level of the ones. The offset DACs stay at 0.
    """
    dac = params["tap_dac"]
    codes = {name: 0 for name in CODE_NAMES}
    for _ in range(ROUNDS):
        samples = stateye.prbs_samples(path, params, codes, latency)
        for p, name in enumerate(PHASES):
            mine = samples.phase == p
            values, bits, previous = samples.values[mine], samples.bits[mine], samples.previous[mine]
            before = np.roll(samples.bits, 2)[mine]
            if codes[f"h2_{name}"] == 0:
                levels = np.column_stack([np.ones(values.size), 2.0 * bits - 1, 2.0 * previous - 1, 2.0 * before - 1])
                h2 = np.linalg.lstsq(levels, values, rcond=None)[0][3]
                codes[f"h2_{name}"] = _code(h2, dac["h2_lsb"], 31)
            for slot, after in (("a", 1), ("b", 0)):
                group = previous == after
                ones, zeros = values[group & (bits == 1)], values[group & (bits == 0)]
                middle = (ones.min() + zeros.max()) / 2
                codes[f"trim_{name}{slot}"] = slicer_model.code_for(params, middle)
            level = values[bits == 1].mean()
            codes[f"trim_{name}e"] = slicer_model.code_for(params, level, error=True)
    return codes


def choose_latency(path, params):
    """Sampling instant with the widest model inner eye, each candidate on its own stand-in codes."""
    peak = path.peak_latency()
    best = None
    for latency in peak + (np.arange(PHASE_STEPS + 1) / PHASE_STEPS - 0.5) * UI:
        codes = direct_codes(path, params, latency)
        eye, _ = stateye.model_eye(path, params, codes, latency)
        if best is None or eye.height > best[0]:
            best = (eye.height, float(latency), codes)
    return best[1], best[2]
