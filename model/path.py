# ============================================================================
# path.py   chained blocks from driver level to summer output
# ============================================================================

import numpy as np

from measure.channel import pulse_from_response
from model import channel, ctle, summer
from model.channel import DRIVER_EDGE
from model.spice import UI, FitError

OVERSAMPLE   = 32          # points a UI between the CTLE output and the summer output
KERNEL_UI    = 3           # summer load memory, covers its slow pole-zero pair
PRE_CURSORS  = 3
POST_CURSORS = 100
FINE_STEP    = 0.25e-12
NOISE_BAND   = 0.5 / UI    # input noise is white up to half the bit rate


class Path:
    """Linear channel, pads and CTLE, the CTLE's output curve, the summer pair, load and output curve."""

    def __init__(self, params):
        self.params = params
        self.dt = UI / OVERSAMPLE
        f = channel.frequencies()
        self.f = f
        self.pad = channel.pad_response(params["channel"], params["termination"])
        self.ctle_linear = ctle.linear(params)
        self.ctle_curve = ctle.compression(params)
        self.pair = summer.pair(params)
        self.output = summer.output(params)
        self.load = summer.dynamics(params)

        # pulse of one unit level at the linear CTLE output, launched at t = 0
        self.t, self.ctle_pulse = pulse_from_response(f, self.pad * self.ctle_linear(f), width=UI, edge=DRIVER_EDGE,
                                                      step=FINE_STEP)
        self.kernel = load_kernel(self.load, self.dt, KERNEL_UI * OVERSAMPLE)
        self.summer_gain = float(self.pair.slope(0.0) * self.output.slope(0.0))

        # linear path to the summer output, for cursors and the DC gain
        linear = self.pad * self.ctle_linear(f) * self.load(f) * self.summer_gain
        _, self.linear_pulse = pulse_from_response(f, linear, width=UI, edge=DRIVER_EDGE, step=FINE_STEP)
        self.dc_gain = float(abs(self.pad[0] * self.ctle_linear(np.array([0.0]))[0]) * self.summer_gain)
        band = f <= NOISE_BAND
        self.noise_gain = float(np.sqrt(np.mean(np.abs(self.ctle_linear(f[band]) * self.load(f[band])) ** 2))
                                * self.summer_gain)
        self.offsets = np.arange(-PRE_CURSORS, POST_CURSORS + 1)

    # ------------------------------------------------------------------------
    # Tables at a sampling instant
    # ------------------------------------------------------------------------

    def table(self, latency):
        """CTLE output per level of bit n - m at latency - j dt (rows m, columns j = -1 .. kernel end)."""
        columns = np.arange(-1, len(self.kernel))
        times = latency + self.offsets[:, None] * UI - columns[None, :] * self.dt
        return np.interp(times, self.t, self.ctle_pulse, left=0.0, right=0.0)

    def stage(self, ctle_linear):
        """Summer pair current, in output volts, from the linear CTLE output."""
        return self.pair(self.ctle_curve(ctle_linear))

    def summer_samples(self, windows, table):
        """Summer output before its output curve at the instant and one step later.

        windows holds one row for each bit n, with the level of bit n - m in
        the column of each offset m of self.offsets.
        """
        drive = self.stage(windows @ table)
        now = drive[:, 1:] @ self.kernel
        later = drive[:, :-1] @ self.kernel
        return now, (later - now) / self.dt

    def windows(self, levels):
        """Rows of levels around each bit of a periodic sequence, in the table's row order."""
        levels = np.asarray(levels, dtype=float)
        index = np.arange(levels.size)[:, None] - self.offsets[None, :]
        return levels[index % levels.size]

    def cursors(self, latency):
        """Linear pulse at the summer output sampled at latency + k UI, k over self.offsets."""
        return np.interp(latency + self.offsets * UI, self.t, self.linear_pulse)

    def peak_latency(self):
        return float(self.t[int(np.argmax(self.linear_pulse))])


def load_kernel(load, dt, taps):
    """Weights of the summer load on samples dt apart, linear between samples.

    Each weight integrates the impulse response against a triangle of
    width 2 dt, from the ramp response r(t): w_j = (r(t+dt) - 2 r(t) + r(t-dt)) / dt,
    with r(t) = sum of R_i (exp(p_i t) - 1 - p_i t) / p_i^2 over the poles p_i
    and their residues R_i.
    """
    sigma = [2 * np.pi * p for p in load.poles]
    if len(load.zeros) >= len(load.poles):
        raise FitError("the summer load fit must have more poles than zeros")
    dc = load.gain
    residues = []
    for i, pole in enumerate(sigma):
        value = load.gain * np.prod([1 - pole / (2 * np.pi * z) for z in load.zeros])
        value /= np.prod([1 - pole / other for k, other in enumerate(sigma) if k != i])
        residues.append(-pole * value)

    def ramp(t):
        t = np.maximum(t, 0.0)
        total = np.zeros_like(t, dtype=complex)
        for pole, residue in zip(sigma, residues):
            total = total + residue * (np.exp(pole * t) - 1 - pole * t) / pole ** 2
        return np.real(total)

    t = np.arange(taps) * dt
    weights = (ramp(t + dt) - 2 * ramp(t) + ramp(t - dt)) / dt
    return weights * dc / weights.sum()
