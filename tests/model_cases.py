# ============================================================================
# model_cases.py   hand-built paths and parameters for the model tests
# ============================================================================

import numpy as np

from model.compress import IDENTITY


class CursorPath:
    """A linear path of given cursors (V per level), offsets 0, 1, 2 ... behind the sampled bit."""

    def __init__(self, cursors, slope=0.0):
        self.cursors_v = np.asarray(cursors, dtype=float)
        self.offsets = np.arange(len(self.cursors_v))
        self.output = IDENTITY
        self.noise_gain = 1.0
        self.slope = slope

    def table(self, latency):
        return self.cursors_v[:, None]

    def windows(self, levels):
        levels = np.asarray(levels, dtype=float)
        index = np.arange(levels.size)[:, None] - self.offsets[None, :]
        return levels[index % levels.size]

    def summer_samples(self, windows, table):
        now = (windows @ table)[:, 0]
        return now, np.full(now.shape, self.slope)

    def peak_latency(self):
        return 0.0


def parameters(h2_lsb=1e-3, data_step=1e-3, error_step=2e-3, data_zero=0.0):
    return {"rfac": 1.0,
            "tap_dac": {"h2_lsb": h2_lsb, "h2_lsb_d_low": h2_lsb, "offset_lsb": 2e-3},
            "slicer": {"data_step": data_step, "error_step": error_step, "data_zero": data_zero,
                       "error_zero": data_zero, "noise": 0.0},
            "ctle": {"dc_gain_db": -6.0206, "tail_gm": 14e-3},
            "summer": {"gain": 2.0}}


def codes(**values):
    result = {name: 0 for name in ("trim_ea", "trim_eb", "trim_ee", "trim_oa", "trim_ob", "trim_oe",
                                   "h2_e", "h2_o", "os_e", "os_o", "fp", "fm")}
    result.update(values)
    return result
