# ============================================================================
# stateye.py   inner eye, BER bathtub and timing margin
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from measure.prbs import prbs7
from model import decision, slicer, tap_dac
from model.lane import PHASES, check_codes, thresholds
from model.spice import UI

TARGET_BER   = 1e-12
SCAN_STEPS   = 64          # sampling phases a UI in the bathtub
MAX_SWING    = 2.0         # V, beyond any summer output
SELECT       = 2           # index of the select in a mux's (A, B, select)


class EyeError(ValueError):
    """Samples, bits or thresholds that give no eye."""


# ----------------------------------------------------------------------------
# Inner eye about the selected thresholds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class InnerEye:
    """Twice the smaller margin of the sub-eyes, every figure in volts."""
    height: float
    margin_after_one: float
    margin_after_zero: float
    worst_previous_bit: int


def _check(samples, bits, previous):
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise EyeError("samples must be a non-empty 1-D sequence of finite values")
    if np.abs(samples).max() > MAX_SWING:
        raise EyeError("samples must be in volts")
    for name, values in (("bits", bits), ("previous bits", previous)):
        if values.shape != samples.shape or not np.all(np.isin(values, (0, 1))):
            raise EyeError(f"{name} must be 0 or 1, one for each sample")
    return samples, bits.astype(int), previous.astype(int)


def sub_eye_margin(samples, bits, threshold):
    """Smaller distance from the threshold (one value, or one for each sample) to the ones above and zeros below."""
    threshold = np.broadcast_to(threshold, samples.shape)
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise EyeError("a sub-eye needs both ones and zeros")
    return float(min((samples[ones] - threshold[ones]).min(), (threshold[zeros] - samples[zeros]).min()))


def inner_eye(samples, bits, previous, threshold_after_one, threshold_after_zero):
    """Inner eye of a loop-unrolled first tap about the threshold that the previous bit selects."""
    samples, bits, previous = _check(samples, bits, previous)
    limits = []
    for value in (threshold_after_one, threshold_after_zero):
        value = np.asarray(value, dtype=float)
        if value.ndim > 1 or (value.ndim == 1 and value.shape != samples.shape):
            raise EyeError("a threshold is one value or one for each sample")
        if not np.all(np.isfinite(value)) or np.any(np.abs(value) > MAX_SWING):
            raise EyeError(f"threshold {value!r} is not in volts")
        limits.append(np.broadcast_to(value, samples.shape))
    after_one = sub_eye_margin(samples[previous == 1], bits[previous == 1], limits[0][previous == 1])
    after_zero = sub_eye_margin(samples[previous == 0], bits[previous == 0], limits[1][previous == 0])
    worst = 1 if after_one <= after_zero else 0
    return InnerEye(2 * min(after_one, after_zero), after_one, after_zero, worst)


def decided_eye(samples, bits, decided_before, trips, late):
    """Inner eye about the thresholds that the lane's own last decisions selected, less each late overdrive.

    Each margin is the sample's distance past its trip on the side of its
    sent bit, so a wrong decision gives a negative one. A group of decisions
    that never occurs has no margin, and a lane that decides wrongly shows
    it in the other group.
    """
    samples, bits, decided_before = _check(samples, bits, decided_before)
    if not (bits == 1).any() or not (bits == 0).any():
        raise EyeError("an eye needs both ones and zeros")
    margins = (samples - np.asarray(trips, dtype=float)) * (2 * bits - 1) - np.asarray(late, dtype=float)
    groups = [float(margins[decided_before == before].min()) if (decided_before == before).any() else math.inf
              for before in (1, 0)]
    worst = 1 if groups[0] <= groups[1] else 0
    return InnerEye(2 * min(groups), groups[0], groups[1], worst)


# ----------------------------------------------------------------------------
# PRBS-7 samples of the model
# ----------------------------------------------------------------------------

@dataclass
class Samples:
    values: np.ndarray       # summer output at the sampling instants (V)
    slope: np.ndarray        # its time derivative (V/s)
    bits: np.ndarray
    previous: np.ndarray     # the decision that selects each sample's threshold
    phase: np.ndarray        # 0 even, 1 odd
    late: np.ndarray = None  # overdrive (V) that each decision needs to arrive in time
    trip: np.ndarray = None  # the selected slicer's trip at each sample (V), its memory included
    lost: int = 0            # selected decisions that a slicer took after its deadline
    wrong: int = 0           # decisions unlike the sent bits


def pattern():
    """Two PRBS-7 periods, so that every bit falls on both phases."""
    return np.tile(prbs7(127), 2)


def prbs_samples(path, params, codes, latency, h2_on=True):
    """Summer output of each bit of a periodic PRBS-7, the second tap fed by the sent bits.

    The decisions are taken to be right, so the second tap and the mux follow
    the sent bits. That holds wherever the eye is open.
    """
    codes = check_codes(codes)
    bits = pattern()
    levels = 2.0 * bits - 1.0
    table = path.table(latency)
    now, slope = path.summer_samples(path.windows(levels), table)
    phase = np.arange(bits.size) % 2
    before = np.roll(bits, 2)
    h2 = np.zeros(bits.size)
    shift = np.zeros(bits.size)
    for p, name in enumerate(PHASES):
        mine = phase == p
        if h2_on:
            h2[mine] = np.where(before[mine] == 1, tap_dac.h2_shift(params, codes[f"h2_{name}"], 1),
                                tap_dac.h2_shift(params, codes[f"h2_{name}"], 0))
        shift[mine] = tap_dac.offset_shift(params, codes[f"os_{name}"])
    total = now + h2 + shift
    values = path.output(total)
    gain = (path.output(total + 1e-5) - path.output(total - 1e-5)) / 2e-5
    return Samples(values, slope * gain, bits, np.roll(bits, 1), phase)


# ----------------------------------------------------------------------------
# PRBS-7 samples with the decision feedback in time
# ----------------------------------------------------------------------------
# Each phase's second tap follows the model's own decisions. A decision
# reaches the DAC input (H) after its slicer's delay at its overdrive, and the
# mux passes the other candidate first while its DAC select still holds the
# decision of three bits before, until the clock falls. Each turn of H adds
# the DAC's step response at the summer output, the one fitted on turns
# through a candidate or the one fitted on turns through the select, so a
# sample sees the earlier turns still settling. A slicer that resolves past
# its deadline leaves its latch at the last decision.

class Feedback:
    """The fitted decision path of one corner, in the form the sampler uses.

    A hand-built path without a select step takes its candidate step for
    every turn; decision.fit always gives both.
    """

    def __init__(self, params):
        if "feedback" not in params:
            raise EyeError("the model has no fitted decision feedback in time")
        self.fit = params["feedback"]
        self.centre = params["slicer"]["aperture"]["centre"]
        self.deadline = [decision.slicer_deadline(self.fit, p) for p in (0, 1)]
        self.late = [decision.late_overdrive(self.fit, p) for p in (0, 1)]
        self.horizon = self.fit["step_times"][-1]
        self.tables = {False: "step", True: "select_step" if "select_step" in self.fit else "step"}

    def slicer(self, value, overdrive):
        return decision.delay(self.fit["slicer"][decision.direction(value)], self.fit["v0"], overdrive)

    def dac_input(self, value, overdrive):
        return decision.delay(self.fit["dac_input"][decision.direction(value)], self.fit["v0"], overdrive)

    def select(self, value):
        return self.fit["select_to_dac"][decision.direction(value)]

    def step(self, value, elapsed, select=False):
        """Share of a turn of H to value, elapsed s after it; select for a turn that the select caused."""
        return decision.step_value(self.fit, decision.direction(value), elapsed, self.tables[select])


def caused_turns(start, changes):
    """Turns of H as (time, new level, index of the change that caused it) from its state at the clock edge.

    start holds (A, B, select) at the clock edge; each change is (time,
    index into that triple, new value). H is A when the select is one.
    """
    state = list(start)
    level = state[0] if state[SELECT] else state[1]
    turns = []
    for time, index, value in sorted(changes):
        state[index] = value
        now = state[0] if state[SELECT] else state[1]
        if now != level:
            turns.append((time, now, index))
            level = now
    return turns


def timed_samples(path, params, codes, latency, offsets=None, memory=False, passes=2):
    """Summer output of each bit of a periodic PRBS-7, the second tap fed in time by the model's decisions.

    The pattern runs passes times from a rested lane, and the last pass is
    returned. Each data slicer's trip moves with its own last decision when
    memory is set.
    """
    codes = check_codes(codes)
    feedback = Feedback(params)
    bits = pattern()
    count = bits.size
    now, slope = path.summer_samples(path.windows(2.0 * bits - 1.0), path.table(latency))
    limits = thresholds(params, codes, offsets)
    trips = [(limits[name + "a"], limits[name + "b"]) for name in PHASES]
    hysteresis = slicer.hysteresis(params) if memory else 0.0
    shift = [tap_dac.offset_shift(params, codes[f"os_{name}"]) for name in PHASES]
    level = [{1: tap_dac.h2_shift(params, codes[f"h2_{name}"], 1), 0: tap_dac.h2_shift(params, codes[f"h2_{name}"], 0)}
             for name in PHASES]
    output = path.output.scalar

    held = [[0, 0], [0, 0]]        # latched candidates A and B of each phase
    dac = [0, 0]                   # H of each phase after its last turn
    base = [level[0][0], level[1][0]]
    turns = [[], []]               # (time, step, new level, through the select) still settling
    decisions = [0, 0, 0]          # D(k-1), D(k-2), D(k-3)
    values, previous, lost_at = np.zeros(count), np.zeros(count, dtype=int), np.zeros(count, dtype=bool)
    trip_at = np.zeros(count)
    for k in range(passes * count):
        i, p = k % count, k % 2
        clock = k * UI
        instant = clock + feedback.centre
        settling = [turn for turn in turns[p] if instant - turn[0] < feedback.horizon]
        for turn in turns[p]:
            if instant - turn[0] >= feedback.horizon:
                base[p] += turn[1]
        turns[p] = settling
        dac_now = base[p] + sum(step * feedback.step(new, instant - time, select)
                                for time, step, new, select in settling)
        sample = output(now[i] + dac_now + shift[p])

        # each candidate, held when its slicer misses the deadline
        candidates, resolved, lost = [], [], False
        selected = 0 if decisions[0] else 1
        for slot in (0, 1):
            trip = trips[p][slot] + hysteresis * (1 - 2 * held[p][slot])
            if slot == selected:
                trip_at[i] = trip
            new = int(sample > trip)
            overdrive = abs(sample - trip)
            if new != held[p][slot] and feedback.slicer(new, overdrive) > feedback.deadline[p]:
                lost |= slot == selected
                new = held[p][slot]
                overdrive = 0.0
            candidates.append(new)
            resolved.append(clock + feedback.dac_input(new, overdrive) if overdrive > 0 else math.inf)
        chosen = candidates[selected]

        # H from the candidates and the select, turn by turn
        changes = [(resolved[slot], slot, candidates[slot]) for slot in (0, 1)
                   if candidates[slot] != held[p][slot]]
        if decisions[0] != decisions[2]:
            changes.append((clock + feedback.select(decisions[0]), SELECT, decisions[0]))
        for time, new, index in caused_turns((held[p][0], held[p][1], decisions[2]), changes):
            turns[p].append((time, level[p][new] - level[p][dac[p]], new, index == SELECT))
            dac[p] = new
        held[p] = candidates

        values[i], previous[i], lost_at[i] = sample, decisions[0], lost
        decisions = [chosen, decisions[0], decisions[1]]

    phase = np.arange(count) % 2
    gain = (path.output(now + 1e-5) - path.output(now - 1e-5)) / 2e-5
    late = np.where(phase == 0, feedback.late[0], feedback.late[1])
    chosen = np.roll(previous, -1)
    return Samples(values, slope * gain, bits, previous, phase, late, trip_at, int(lost_at.sum()),
                   int(np.count_nonzero(chosen != bits)))


def memory_shift(params, samples):
    """Trip shift of each data slicer from its own decision two bits before, taken as the sent bit."""
    return slicer.hysteresis(params) * (1 - 2 * np.roll(samples.bits, 2).astype(int))


def model_eye(path, params, codes, latency, offsets=None, h2_on=True, memory=False, timed=True):
    """Inner eye of both phases about each phase's own selected thresholds; the worse phase counts.

    With memory, each data slicer's trip also moves with its own last
    decision; without it, the eye is taken about the trips' centres, as the
    transistor lane's eye is. Timed, the second tap follows the model's own
    decisions in time, each sample's threshold is the one that the model's
    last decision selects, and each margin is less the overdrive that a
    decision needs to reach its latch in time.
    """
    codes = check_codes(codes)
    if not h2_on:
        codes = dict(codes, h2_e=0, h2_o=0)
    if timed:
        samples = timed_samples(path, params, codes, latency, offsets, memory)
    else:
        samples = prbs_samples(path, params, codes, latency, h2_on)
    limits = thresholds(params, codes, offsets)
    shift = memory_shift(params, samples) if memory else np.zeros(samples.values.size)
    late = samples.late if timed else np.zeros(samples.values.size)
    eyes = []
    for p, name in enumerate(PHASES):
        mine = samples.phase == p
        if timed:
            eyes.append(decided_eye(samples.values[mine], samples.bits[mine], samples.previous[mine],
                                    samples.trip[mine], late[mine]))
        else:
            eyes.append(inner_eye(samples.values[mine], samples.bits[mine], samples.previous[mine],
                                  limits[name + "a"] + shift[mine], limits[name + "b"] + shift[mine]))
    return min(eyes, key=lambda eye: eye.height), eyes


# ----------------------------------------------------------------------------
# Error rate and timing margin
# ----------------------------------------------------------------------------

_erfc = np.frompyfunc(math.erfc, 1, 1)


def q_function(x):
    return 0.5 * _erfc(np.asarray(x, dtype=float) / math.sqrt(2)).astype(float)


def error_rate(values, slope, bits, threshold, noise, jitter, late=0.0):
    """Mean error rate of samples with Gaussian noise (V rms) and jitter (s rms) through the slope.

    A decision within late (V, one value or one for each sample) of its
    threshold resolves too late, so it counts as an error as well.
    """
    values = np.asarray(values, dtype=float)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), values.shape)
    late = np.broadcast_to(np.asarray(late, dtype=float), values.shape)
    if noise < 0 or jitter < 0:
        raise EyeError("noise and jitter are rms values and can't be negative")
    if np.any(late < 0):
        raise EyeError("the overdrive that a decision needs can't be negative")
    sigma = np.sqrt(noise ** 2 + (np.asarray(slope, dtype=float) * jitter) ** 2)
    if np.any(sigma <= 0):
        raise EyeError("an error rate needs some noise or jitter")
    distance = np.where(np.asarray(bits) == 1, values - threshold, threshold - values) - late
    return float(np.mean(q_function(distance / sigma)))


def phase_error_rate(path, params, codes, latency, noise, jitter, offsets=None, timed=True):
    """Error rate of both phases at one sampling instant, each bit about its selected threshold."""
    if timed:
        samples = timed_samples(path, params, codes, latency, offsets, memory=True)
        return error_rate(samples.values, samples.slope, samples.bits, samples.trip, noise, jitter, samples.late)
    samples = prbs_samples(path, params, codes, latency)
    limits = thresholds(params, check_codes(codes), offsets)
    trip = np.empty(samples.values.size)
    for p, name in enumerate(PHASES):
        mine = samples.phase == p
        trip[mine] = np.where(samples.previous[mine] == 1, limits[name + "a"], limits[name + "b"])
    trip += memory_shift(params, samples)
    return error_rate(samples.values, samples.slope, samples.bits, trip, noise, jitter)


def bathtub(path, params, codes, latency, noise, jitter, offsets=None, span_ui=1.0, timed=True):
    """Error rate against the sampling instant over span_ui about latency."""
    steps = int(round(SCAN_STEPS * span_ui))
    instants = latency + (np.arange(steps + 1) - steps / 2) * UI / SCAN_STEPS
    rates = np.array([phase_error_rate(path, params, codes, t, noise, jitter, offsets, timed) for t in instants])
    return instants, rates


def open_interval(instants, rates, centre, target=TARGET_BER):
    """Width (s) of the contiguous interval about centre where the rate stays at or below target.

    The edges are placed where log10 of the rate crosses the target between scan points.
    """
    instants = np.asarray(instants, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if instants.ndim != 1 or instants.shape != rates.shape or instants.size < 3:
        raise EyeError("a bathtub needs matching instants and rates, at least three")
    if np.any(np.diff(instants) <= 0) or not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise EyeError("instants must rise and rates must be finite and non-negative")
    k = int(np.argmin(np.abs(instants - centre)))
    if rates[k] > target:
        return 0.0, (centre, centre)
    logs = np.log10(np.maximum(rates, 1e-300))
    goal = math.log10(target)

    def edge(step):
        i = k
        while 0 <= i + step < rates.size and rates[i + step] <= target:
            i += step
        if not 0 <= i + step < rates.size:
            raise EyeError("the rate stays below the target to the end of the scan; widen the scan")
        j = i + step
        share = (goal - logs[i]) / (logs[j] - logs[i])
        return instants[i] + share * (instants[j] - instants[i])

    low, high = edge(-1), edge(+1)
    return high - low, (low, high)
