# ============================================================================
# lane.py   word-level model of the lane for the control logic
# ============================================================================

import numpy as np

from model import slicer, tap_dac
from model.path import Path

WORD_BITS   = 16
CODE_NAMES  = ("trim_ea", "trim_eb", "trim_ee", "trim_oa", "trim_ob", "trim_oe", "h2_e", "h2_o", "os_e", "os_o",
               "fp", "fm")
CODE_LIMITS = {"trim": 63, "h2": 31, "os": 31, "fp": 1, "fm": 1}
OFFSET_NAMES = ("summer_e", "summer_o", "slicer_ea", "slicer_eb", "slicer_ee", "slicer_oa", "slicer_ob", "slicer_oe")
PHASES      = ("e", "o")
DRAW_WORDS  = 1024


class LaneError(ValueError):
    """Codes, offsets or bits that the lane can't take."""


def check_codes(codes):
    """Every code present, an integer and within its range."""
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise LaneError(f"codes missing: {', '.join(missing)}")
    checked = {}
    for name in CODE_NAMES:
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise LaneError(f"code {name} = {value!r} is not an integer")
        limit = CODE_LIMITS[name.split("_")[0]]
        low = 0 if name in ("fp", "fm") else -limit
        if not low <= value <= limit:
            raise LaneError(f"code {name} = {value} lies outside {low}..{limit}")
        checked[name] = int(value)
    return checked


def check_offsets(offsets):
    offsets = dict(offsets or {})
    unknown = [name for name in offsets if name not in OFFSET_NAMES]
    if unknown:
        raise LaneError(f"unknown offsets: {', '.join(unknown)}")
    values = {name: float(offsets.get(name, 0.0)) for name in OFFSET_NAMES}
    if not all(np.isfinite(value) and abs(value) < 0.5 for value in values.values()):
        raise LaneError("offsets must be finite and in volts")
    return values


def thresholds(params, codes, offsets=None):
    """Trip points of each slicer referred to the summer output (V), offsets included.

    An offset at the summer output raises every sample of its phase, and an
    offset at a slicer input adds to that slicer's sample, so each lowers the
    trip point seen at the summer output by its own value.
    """
    offsets = check_offsets(offsets)
    result = {}
    for phase in PHASES:
        for slot, error in (("a", False), ("b", False), ("e", True)):
            name = phase + slot
            result[name] = (slicer.threshold(params, codes[f"trim_{name}"], error)
                            - offsets[f"slicer_{name}"] - offsets[f"summer_{phase}"])
    return result


class ModelLane:
    """Decisions of both phases from the summer output at the sampling instant.

    phase is the sampling instant after a bit's launch (s). The input noise
    (mV rms at the pads, white to half the bit rate) reaches the slicers
    through the small-signal gain of CTLE and summer, and the clock jitter
    moves each sample along the summer output's own slope.
    """

    def __init__(self, params, seed, offsets=None, noise_mv=1.0, jitter_ps=0.5, phase=None, path=None):
        self.params = params
        self.path = path if path is not None else Path(params)
        if phase is None:
            phase = params.get("sampling", {}).get("latency")
        if phase is None:
            phase = self.path.peak_latency()
        self.latency = float(phase)
        self.table = self.path.table(self.latency)
        self.offsets = check_offsets(offsets)
        self.noise = noise_mv * 1e-3 * self.path.noise_gain
        self.jitter = jitter_ps * 1e-12
        self.random = np.random.default_rng(seed)
        offsets = np.asarray(self.path.offsets)
        self.history = int(max(offsets.max(), 0))
        self.line = np.zeros(self.history + WORD_BITS + int(max(-offsets.min(), 0)))
        self.index = self.history + np.arange(WORD_BITS)[:, None] - offsets[None, :]
        self.draws = iter(())
        self.decisions = [0, 0]
        self.slicer_state = [[0, 0, 0], [0, 0, 0]]
        self.set_codes({name: 0 for name in CODE_NAMES})

    def set_codes(self, codes):
        self.codes = check_codes(codes)
        limits = thresholds(self.params, self.codes, self.offsets)
        self.trip = [[limits[phase + slot] for slot in "abe"] for phase in PHASES]
        data, error = slicer.hysteresis(self.params), slicer.hysteresis(self.params, error=True)
        self.memory = [data, data, error]
        self.shift = [tap_dac.offset_shift(self.params, self.codes[f"os_{name}"]) for name in PHASES]
        self.h2_high = [tap_dac.h2_shift(self.params, self.codes[f"h2_{name}"], 1) for name in PHASES]
        self.h2_low = [tap_dac.h2_shift(self.params, self.codes[f"h2_{name}"], 0) for name in PHASES]

    def run_word(self, bits):
        """Data and error words for 16 line bits (index 0 earliest), or an idle line for None."""
        if bits is None:
            levels = np.zeros(WORD_BITS)
        else:
            bits = np.asarray(bits)
            if bits.shape != (WORD_BITS,) or not np.all((bits == 0) | (bits == 1)):
                raise LaneError(f"a word is {WORD_BITS} bits of 0 and 1")
            levels = 2.0 * bits - 1.0
        # The next word's first bits are not known yet, so their pre-cursors are
        # left out of this word's last samples (an idle level).
        kept = self.history
        self.line[:kept] = self.line[WORD_BITS:WORD_BITS + kept].copy()
        self.line[kept:kept + WORD_BITS] = levels
        now, slope = self.path.summer_samples(self.line[self.index], self.table)
        jitter, noise = self._draw()
        now = (now + slope * jitter).tolist()

        data = error = 0
        fp, fm = self.codes["fp"], self.codes["fm"]
        output = self.path.output.scalar
        for k in range(WORD_BITS):
            phase = k & 1
            previous, before = self.decisions
            h2 = self.h2_high[phase] if before else self.h2_low[phase]
            sample = output(now[k] + h2 + self.shift[phase]) + noise[k]
            # each slicer's trip moves with its own last decision
            state = self.slicer_state[phase]
            a, b, e = (int(sample > trip + memory * (1 - 2 * last))
                       for trip, memory, last in zip(self.trip[phase], self.memory, state))
            self.slicer_state[phase] = [a, b, e]
            # forced muxes: FP wins when both are set, as in sel_mux
            decision = a if fp or (not fm and previous) else b
            data |= decision << k
            error |= e << k
            self.decisions = [decision, previous]
        return data, error

    def _draw(self):
        """Clock jitter (s) and noise (V) for one word, drawn a block of words at a time."""
        try:
            return next(self.draws)
        except StopIteration:
            jitter = self.random.normal(0.0, 1.0, (DRAW_WORDS, WORD_BITS)) * self.jitter
            noise = (self.random.normal(0.0, 1.0, (DRAW_WORDS, WORD_BITS)) * self.noise).tolist()
            self.draws = zip(jitter, noise)
            return next(self.draws)
