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


def law(t0, tau=1e-15):
    return {"t0": t0, "tau": tau, "trip_error": 0.0, "residual": 0.0}


def feedback(slicer=None, dac_input=None, step_times=(-20e-12, 0.0, 140e-12), step=(0.0, 1.0, 1.0), reset=70e-12,
             capture=40e-12, select=20e-12):
    """A decision path whose decisions reach the DAC 10 ps after the clock and settle at once, by default."""
    slicer = slicer or {way: law(1e-12) for way in ("rise", "fall")}
    dac_input = dac_input or {way: law(10e-12) for way in ("rise", "fall")}
    return {"v0": 60e-3, "slicer": slicer, "dac_input": dac_input, "latch": 5e-12, "reset": reset,
            "capture": capture, "select_to_dac": {"rise": select, "fall": select},
            "release": {"rise": 75e-12, "fall": 75e-12}, "latch_to_y": {"rise": 5e-12, "fall": 5e-12},
            "step_times": list(step_times), "step": {"rise": list(step), "fall": list(step)},
            "settle": {"rise": 0.0, "fall": 0.0}, "points": []}


def parameters(h2_lsb=1e-3, data_step=1e-3, error_step=2e-3, data_zero=0.0, decisions=None):
    return {"rfac": 1.0,
            "tap_dac": {"h2_lsb": h2_lsb, "h2_lsb_d_low": h2_lsb, "offset_lsb": 2e-3},
            "slicer": {"data_step": data_step, "error_step": error_step, "data_zero": data_zero,
                       "error_zero": data_zero, "noise": 0.0, "aperture": {"centre": 0.0}},
            "ctle": {"dc_gain_db": -6.0206, "tail_gm": 14e-3},
            "summer": {"gain": 2.0},
            "feedback": decisions or feedback()}


def codes(**values):
    result = {name: 0 for name in ("trim_ea", "trim_eb", "trim_ee", "trim_oa", "trim_ob", "trim_oe",
                                   "h2_e", "h2_o", "os_e", "os_o", "fp", "fm")}
    result.update(values)
    return result
