# ============================================================================
# test_model_decision.py   decision path in time and its timed eye
# ============================================================================

import math

import numpy as np
import pytest

from model import decision, stateye
from model.spice import UI, FitError
from model_cases import CursorPath, codes, feedback, law, parameters

TRIMS = dict(trim_ea=30, trim_eb=-30, trim_oa=30, trim_ob=-30)


# ----------------------------------------------------------------------------
# Delay law and settling
# ----------------------------------------------------------------------------

OVERDRIVES = np.array([1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 60e-3])


def test_delay_law_known_answer():
    delays = 30e-12 + 5e-12 * np.log(60e-3 / OVERDRIVES)
    fitted = decision.delay_law(OVERDRIVES, delays)
    assert fitted["t0"] == pytest.approx(30e-12, abs=0.05e-12)
    assert fitted["tau"] == pytest.approx(5e-12, rel=0.01)
    assert fitted["trip_error"] == pytest.approx(0.0, abs=0.02e-3)


def test_delay_law_takes_up_a_trip_error():
    # the bench's trip 0.4 mV nearer each input than the fit's
    delays = 30e-12 + 3e-12 * np.log(60e-3 / (OVERDRIVES - 0.4e-3))
    fitted = decision.delay_law(OVERDRIVES, delays)
    assert fitted["trip_error"] == pytest.approx(-0.4e-3, abs=0.02e-3)
    assert fitted["tau"] == pytest.approx(3e-12, rel=0.02)
    assert fitted["residual"] < 0.05e-12


def test_delay_law_needs_three_overdrives_and_a_growing_delay():
    with pytest.raises(FitError):
        decision.delay_law([1e-3, 1e-3, 60e-3], [40e-12, 40e-12, 30e-12])
    with pytest.raises(FitError):
        decision.delay_law(OVERDRIVES, 30e-12 - 5e-12 * np.log(60e-3 / OVERDRIVES))


def test_settle_time_of_an_exponential():
    shape = np.where(decision.STEP_TIMES < 0, 0.0, 1 - np.exp(-np.maximum(decision.STEP_TIMES, 0) / 5e-12))
    # 5% left after 5 ps ln 20 = 14.98 ps, the next grid point
    assert decision.settle_time(shape) == pytest.approx(15e-12)
    slow = np.where(decision.STEP_TIMES < 0, 0.0, 1 - np.exp(-np.maximum(decision.STEP_TIMES, 0) / 50e-12))
    with pytest.raises(FitError):
        decision.settle_time(slow)


def test_step_value_bounds():
    fit = feedback(step_times=(-10e-12, 0.0, 20e-12), step=(0.0, 0.2, 0.8))
    assert decision.step_value(fit, "rise", -30e-12) == 0.0
    assert decision.step_value(fit, "rise", 10e-12) == pytest.approx(0.5)
    assert decision.step_value(fit, "fall", 25e-12) == 1.0


# ----------------------------------------------------------------------------
# Deadlines
# ----------------------------------------------------------------------------

def test_deadline_is_the_reset_when_the_capture_is_far():
    fit = feedback(reset=70e-12, capture=40e-12)
    # Y behind the slicer: 5 ps of latch and 5 ps to Y; odd capture UI + 40 ps
    assert decision.slicer_deadline(fit, 0) == pytest.approx(70e-12)
    assert decision.slicer_deadline(fit, 1) == pytest.approx(70e-12)


def test_odd_capture_binds_when_near_its_release():
    fit = feedback(reset=70e-12, capture=20e-12)
    fit["latch_to_y"] = {"rise": 10e-12, "fall": 25e-12}
    # odd: UI + 20 ps less 5 ps and the slower 25 ps to Y
    assert decision.slicer_deadline(fit, 1) == pytest.approx(UI + 20e-12 - 30e-12)
    assert decision.slicer_deadline(fit, 0) == pytest.approx(70e-12)
    fit["latch_to_y"] = {"rise": 25e-12, "fall": 10e-12}
    assert decision.slicer_deadline(fit, 1) == pytest.approx(UI + 20e-12 - 30e-12)


def test_odd_capture_after_release_takes_the_next_edge():
    fit = feedback(capture=2e-12)
    assert decision.capture_deadline(fit, 1) == pytest.approx(3 * UI + 2e-12)
    assert decision.capture_deadline(fit, 0) == pytest.approx(2 * UI + 2e-12)


def test_late_overdrive_from_the_slower_law_both_orders():
    slow, fast = law(40e-12, 10e-12), law(40e-12, 5e-12)
    for rise, fall in ((slow, fast), (fast, slow)):
        fit = feedback(slicer={"rise": rise, "fall": fall}, reset=70e-12)
        assert decision.late_overdrive(fit, 0) == pytest.approx(60e-3 * math.exp(-3))


def test_delay_of_zero_overdrive_is_infinite():
    assert decision.delay(law(40e-12, 10e-12), 60e-3, 0.0) == math.inf
    assert decision.delay(law(40e-12, 10e-12), 60e-3, -6e-3) == pytest.approx(40e-12 + 10e-12 * math.log(10))


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def ramp(t, times, first, vdd, edge=2e-12):
    """A logic waveform from first that toggles at each time (mid-edge) over edge."""
    v = np.full(t.shape, first * vdd, dtype=float)
    level = first
    for time in times:
        level = 1 - level
        share = np.clip((t - time) / edge + 0.5, 0, 1)
        v = np.where(t >= time - edge / 2, (1 - level) * vdd + (2 * level - 1) * vdd * share, v)
    return v


def chain_run(q_delay, a_delay, h_delay, vdd=0.7, swap_at=None):
    """A clock and one chain whose decisions alternate, 1 in even cycles, at known delays."""
    t = np.arange(0, decision.source_rise(decision.CYCLES) + decision.PERIOD, 0.05e-12)
    rises = np.array([decision.source_rise(k) + 15e-12 for k in range(decision.CYCLES)])
    clock_edges = np.sort(np.concatenate([rises, rises + UI]))
    data = {"t": t, "v(ck0)": ramp(t, clock_edges, 0, vdd)}
    wants = [1 if k % 2 == 0 else 0 for k in range(decision.CYCLES)]
    if swap_at is not None:
        wants[swap_at] = 1 - wants[swap_at]
    a_times = [rises[k] + a_delay for k in range(decision.CYCLES) if wants[k] != (wants[k - 1] if k else 0)]
    h_times = [rises[k] + h_delay for k in range(decision.CYCLES) if wants[k] != (wants[k - 1] if k else 0)]
    data["v(a_x)"] = ramp(t, a_times, 0, vdd)
    data["v(ab_x)"] = ramp(t, a_times, 1, vdd)
    data["v(h_x)"] = ramp(t, h_times, 0, vdd)
    data["v(hb_x)"] = ramp(t, h_times, 1, vdd)
    for name, decided in (("v(qn_x)", 1), ("v(qp_x)", 0)):
        dips = []
        for k in range(decision.CYCLES):
            if wants[k] == decided:
                dips += [rises[k] + q_delay, rises[k] + UI]
        data[name] = ramp(t, dips, 1, vdd)
    return data, rises


def test_read_chain_known_delays():
    data, rises = chain_run(30e-12, 45e-12, 80e-12)
    clock, falls = decision.clock_rises(data, 0.7)
    assert clock == pytest.approx(rises, abs=0.1e-12)
    found, unresolved = decision.read_chain(data, 0.7, clock, falls, "x", decision.alternating())
    assert unresolved == 0
    for way in decision.DIRECTIONS:
        assert found[way]["slicer"] == pytest.approx([30e-12] * len(found[way]["slicer"]), abs=0.1e-12)
        assert found[way]["latch"] == pytest.approx([45e-12] * len(found[way]["latch"]), abs=0.1e-12)
        assert found[way]["dac_input"] == pytest.approx([80e-12] * len(found[way]["dac_input"]), abs=0.1e-12)
    assert len(found["rise"]["slicer"]) == 4 and len(found["fall"]["slicer"]) == 3


def test_read_chain_counts_a_decision_the_latch_did_not_take():
    data, rises = chain_run(30e-12, 45e-12, 80e-12, swap_at=4)
    clock, falls = decision.clock_rises(data, 0.7)
    _, unresolved = decision.read_chain(data, 0.7, clock, falls, "x", decision.alternating())
    assert unresolved >= 1


def test_read_chain_missing_clock_fails():
    data, _ = chain_run(30e-12, 45e-12, 80e-12)
    data["v(ck0)"] = np.zeros(data["t"].shape)
    with pytest.raises(FitError):
        decision.clock_rises(data, 0.7)


def test_read_step_scales_each_turn():
    vdd = 0.7
    t = np.arange(0, decision.source_rise(decision.CYCLES) + decision.PERIOD, 0.05e-12)
    rises = np.array([decision.source_rise(k) + 15e-12 for k in range(decision.CYCLES)])
    signs = [1 if (k // 2) % 2 == 0 else -1 for k in range(decision.CYCLES)]
    turns = [rises[k] + 90e-12 for k in range(1, decision.CYCLES) if signs[k] != signs[k - 1]]
    data = {"t": t, "v(h_t)": ramp(t, turns, 1, vdd), "v(hb_t)": ramp(t, turns, 0, vdd)}
    # the DAC lowers the output for D high: -10 mV settled, exponential of 5 ps
    output = np.full(t.shape, -0.010)
    level = -0.010
    for time in turns:
        new = -level
        output = np.where(t >= time, new + (level - new) * np.exp(-(t - time) / 5e-12), output)
        level = new
    data["v(sop)"], data["v(son)"] = output / 2, -output / 2
    step = decision.read_step(data, vdd, rises, signs)
    for way in decision.DIRECTIONS:
        assert decision.settle_time(step[way]) == pytest.approx(15e-12)
    data["v(sop)"] = data["v(son)"] = np.zeros(t.shape)
    with pytest.raises(FitError):
        decision.read_step(data, vdd, rises, signs)


def step_run(candidate_tau, select_tau, vdd=0.7, selects=decision.STEP_SELECTS, flat_select=False):
    """The timing deck's step chain: H turns 90 ps after its clock, the summer output follows each turn
    with a time constant of its cause; flat_select leaves the output still at the select's turns."""
    t = np.arange(0, decision.source_rise(decision.TIMING_CYCLES) + decision.PERIOD, 0.05e-12)
    rises = np.array([decision.source_rise(k) + 15e-12 for k in range(decision.TIMING_CYCLES)])
    levels = decision.step_levels()
    turns = [(rises[k] + 90e-12, selects[k] != selects[k - 1])
             for k in range(1, decision.TIMING_CYCLES) if levels[k] != levels[k - 1]]
    data = {"t": t, "v(h_t)": ramp(t, [time for time, _ in turns], 1, vdd),
            "v(hb_t)": ramp(t, [time for time, _ in turns], 0, vdd)}
    # the DAC lowers the output for H high: -10 mV settled
    output = np.full(t.shape, -0.010)
    level = -0.010
    for time, by_select in turns:
        if by_select and flat_select:
            continue
        tau = select_tau if by_select else candidate_tau
        new = -level
        output = np.where(t >= time, new + (level - new) * np.exp(-(t - time) / tau), output)
        level = new
    data["v(sop)"], data["v(son)"] = output / 2, -output / 2
    return data, rises, levels


def test_timing_deck_holds_the_lane_phase_summer_node():
    text, end = decision.timing_deck(0.035, 0.002, 0.45)
    lines = text.splitlines()
    on_node = [line.split()[-1] for line in lines if line.split()[1:3] == ["SOP", "SON"]]
    assert sorted(on_node) == ["slicer"] * 3 + ["tap_dac"] * 3
    trims = sorted(line.split()[-1] for line in lines if line.startswith("Xnt"))
    assert trims == ["trim_dac", "trim_dac", "trim_dac_err"]
    assert not any(line.startswith(("Csop", "Cson", "Xidle")) for line in lines)
    # the step chain's mux takes B low and its select from the driver
    mux = next(line for line in lines if line.startswith("Xm_t "))
    assert mux.split()[1:6] == ["A_t", "AB_t", "VSSD", "VDDD", "SEL_t"]
    assert end == pytest.approx(decision.source_rise(decision.TIMING_CYCLES) + decision.PERIOD)


def test_step_levels_turn_through_candidate_then_select():
    assert decision.step_levels() == [1, 1, 0, 0, 1, 1, 0, 0, 1, 1]


def test_read_step_by_cause_both_orders():
    # 5 ps leaves 5% after 15 ps on the grid, 10 ps after 30 ps
    for candidate_tau, select_tau, candidate_settle, select_settle in ((5e-12, 10e-12, 15e-12, 30e-12),
                                                                       (10e-12, 5e-12, 30e-12, 15e-12)):
        data, rises, levels = step_run(candidate_tau, select_tau)
        candidate = decision.read_step(data, 0.7, rises, levels, decision.STEP_SELECTS)
        select = decision.read_step(data, 0.7, rises, levels, decision.STEP_SELECTS, "select")
        for way in decision.DIRECTIONS:
            assert decision.settle_time(candidate[way]) == pytest.approx(candidate_settle)
            assert decision.settle_time(select[way]) == pytest.approx(select_settle)
        # the known answer at 10 ps after the crossing
        k = int(np.argmin(np.abs(decision.STEP_TIMES - 10e-12)))
        assert select["rise"][k] == pytest.approx(1 - math.exp(-10e-12 / select_tau), abs=0.01)


def test_select_step_missing_or_still_fails():
    data, rises, levels = step_run(5e-12, 10e-12)
    with pytest.raises(FitError):
        decision.read_step(data, 0.7, rises, levels, [1] * decision.TIMING_CYCLES, "select")
    with pytest.raises(FitError):
        decision.read_step(data, 0.7, rises, levels, None, "select")
    still, rises, levels = step_run(5e-12, 10e-12, flat_select=True)
    with pytest.raises(FitError):
        decision.read_step(still, 0.7, rises, levels, decision.STEP_SELECTS, "select")
    # H that does not turn where the select moves
    data["v(h_t)"], data["v(hb_t)"] = np.full(data["t"].shape, 0.7), np.zeros(data["t"].shape)
    with pytest.raises(FitError):
        decision.read_step(data, 0.7, rises, levels, decision.STEP_SELECTS, "select")
    with pytest.raises(ValueError):
        decision.read_step(data, 0.7, rises, levels, decision.STEP_SELECTS, "clock")


def test_read_select_takes_only_the_select_turns():
    vdd = 0.7
    data, rises, levels = step_run(5e-12, 10e-12)
    moved = [k for k in range(1, decision.TIMING_CYCLES) if decision.STEP_SELECTS[k] != decision.STEP_SELECTS[k - 1]]
    # Y follows H, 80 ps after the clock through the candidates and 75 ps through the select
    changes = [k for k in range(1, decision.TIMING_CYCLES) if levels[k] != levels[k - 1]]
    y_times = [rises[k] + (75e-12 if k in moved else 80e-12) for k in changes]
    data["v(y_t)"] = ramp(data["t"], y_times, 1, vdd)
    found = decision.read_select(data, vdd, rises)
    for way in decision.DIRECTIONS:
        assert found[way]["select_to_dac"] == pytest.approx([90e-12], abs=0.1e-12)
        assert found[way]["release"] == pytest.approx([75e-12], abs=0.1e-12)
    data["v(y_t)"] = np.full(data["t"].shape, vdd)
    with pytest.raises(FitError):
        decision.read_select(data, vdd, rises)


# ----------------------------------------------------------------------------
# H from candidates and select
# ----------------------------------------------------------------------------

def test_caused_turns_without_a_change():
    assert stateye.caused_turns((1, 1, 1), []) == []


def test_caused_turns_name_their_cause():
    # H starts on B (select 0); A turns first but is not selected, B falls, then the select moves to A
    changes = [(30e-12, 2, 1), (10e-12, 0, 1), (20e-12, 1, 0)]
    assert stateye.caused_turns((0, 1, 0), changes) == [(20e-12, 0, 1), (30e-12, 1, 2)]
    # the select first: B to A, then A falls
    changes = [(10e-12, 2, 1), (20e-12, 0, 0)]
    assert stateye.caused_turns((1, 0, 0), changes) == [(10e-12, 1, 2), (20e-12, 0, 0)]


# ----------------------------------------------------------------------------
# Timed eye
# ----------------------------------------------------------------------------

def test_settled_feedback_gives_the_instant_eye():
    path = CursorPath([0.10, 0.03, 0.01])
    chosen = codes(h2_e=10, h2_o=10, **TRIMS)
    timed, _ = stateye.model_eye(path, parameters(), chosen, 0.0)
    instant, _ = stateye.model_eye(path, parameters(), chosen, 0.0, timed=False)
    assert timed.height == pytest.approx(instant.height) == pytest.approx(0.20)


def test_half_settled_dac_leaves_half_the_second_tap():
    # the DAC turns 10 ps after each clock and is half settled two UI later
    fit = feedback(step_times=(-20e-12, 99.9e-12, 100e-12, 140e-12), step=(0.0, 0.0, 0.5, 0.5))
    path = CursorPath([0.10, 0.03, 0.01])
    samples = stateye.timed_samples(path, parameters(decisions=fit), codes(h2_e=10, h2_o=10, **TRIMS), 0.0)
    d = 2 * samples.bits.astype(int) - 1
    expected = 0.10 * d + 0.03 * np.roll(d, 1) + 0.005 * np.roll(d, 2) - 0.005 * np.roll(d, 4)
    assert samples.values == pytest.approx(expected, abs=1e-12)
    eye, _ = stateye.model_eye(path, parameters(decisions=fit), codes(h2_e=10, h2_o=10, **TRIMS), 0.0)
    assert eye.height == pytest.approx(0.18)


def split_turns(candidate, select):
    """A path whose A and B disagree after a change of bit, so that H turns through both.

    Main 100 mV and h1 80 mV about thresholds of +-80 mV: A takes d(k) and
    d(k-1), B either. Candidates reach H 10 ps after the clock and the
    select 20 ps after it, so the next sample sees them 2 UI less 10 and
    20 ps later, where each step holds the given share.
    """
    fit = feedback(step_times=(-20e-12, 0.0, 140e-12), step=(0.0, candidate, candidate))
    fit["select_step"] = {way: [0.0, select, select] for way in ("rise", "fall")}
    params = parameters(data_step=2e-3, decisions=fit)
    chosen = codes(h2_e=10, h2_o=10, trim_ea=40, trim_eb=-40, trim_oa=40, trim_ob=-40)
    return stateye.timed_samples(CursorPath([0.10, 0.08]), params, chosen, 0.0)


def split_expected(bits, candidate, select):
    """Each sample from H two bits before: its old level, the level that the stale select passes, and its new one."""
    d = bits.astype(int)
    level = np.where(d == 1, -0.010, 0.010)
    old, new = np.roll(level, 4), np.roll(level, 2)
    before, stale = np.roll(d, 3), np.roll(d, 5)
    both, either = np.roll(d, 2) & before, np.roll(d, 2) | before
    middle = np.where(stale == 1, np.where(both == 1, -0.010, 0.010), np.where(either == 1, -0.010, 0.010))
    return 0.10 * (2 * d - 1) + 0.08 * np.roll(2 * d - 1, 1) + old + candidate * (middle - old) + \
        select * (new - middle)


def test_select_turns_take_the_select_step_both_orders():
    for candidate, select in ((1.0, 0.5), (0.5, 1.0)):
        samples = split_turns(candidate, select)
        assert samples.wrong == 0 and samples.lost == 0
        assert samples.values == pytest.approx(split_expected(samples.bits, candidate, select), abs=1e-12)
        # the swap is caught
        assert samples.values != pytest.approx(split_expected(samples.bits, select, candidate), abs=1e-4)


def test_slow_decisions_narrow_the_eye_by_their_late_overdrive():
    fit = feedback(slicer={way: law(40e-12, 10e-12) for way in ("rise", "fall")}, reset=70e-12)
    path = CursorPath([0.10, 0.03])
    eye, _ = stateye.model_eye(path, parameters(decisions=fit), codes(**TRIMS), 0.0)
    assert eye.height == pytest.approx(0.20 - 2 * 60e-3 * math.exp(-3))


def test_decisions_past_the_deadline_are_lost():
    # every slicer needs 80 ps, past its 70 ps reset, so its latch keeps the first decision
    fit = feedback(slicer={way: law(80e-12) for way in ("rise", "fall")})
    path = CursorPath([0.10, 0.03])
    samples = stateye.timed_samples(path, parameters(decisions=fit), codes(**TRIMS), 0.0)
    assert samples.lost > 0 and samples.wrong > 0
    eye, _ = stateye.model_eye(path, parameters(decisions=fit), codes(**TRIMS), 0.0)
    assert eye.height < 0


def test_timed_eye_needs_a_fitted_feedback():
    params = parameters()
    del params["feedback"]
    with pytest.raises(stateye.EyeError):
        stateye.model_eye(CursorPath([0.10, 0.03]), params, codes(**TRIMS), 0.0)


def test_error_rate_counts_a_late_decision():
    assert stateye.error_rate([0.007034 + 2e-3], [0.0], [1], 0.0, 1e-3, 0.0, late=2e-3) == \
        pytest.approx(1e-12, rel=0.02)
    assert stateye.error_rate([2e-3], [0.0], [1], 0.0, 1e-3, 0.0, late=2e-3) == pytest.approx(0.5)
    with pytest.raises(stateye.EyeError):
        stateye.error_rate([0.01], [0.0], [1], 0.0, 1e-3, 0.0, late=-1e-3)


def test_decided_eye_known_answer_both_orders():
    samples = np.array([0.10, 0.12, -0.05, -0.02, 0.06, 0.08, -0.10, -0.12])
    bits = np.array([1, 1, 0, 0, 1, 1, 0, 0])
    before = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    trips = np.where(before == 1, 0.03, -0.03)
    eye = stateye.decided_eye(samples, bits, before, trips, np.zeros(8))
    assert (eye.margin_after_one, eye.margin_after_zero, eye.height) == pytest.approx((0.05, 0.07, 0.10))
    assert eye.worst_previous_bit == 1
    eye = stateye.decided_eye(-samples[::-1], 1 - bits[::-1], 1 - before[::-1], -trips[::-1], np.full(8, 0.01))
    assert (eye.margin_after_one, eye.margin_after_zero, eye.height) == pytest.approx((0.06, 0.04, 0.08))
    assert eye.worst_previous_bit == 0
    with pytest.raises(stateye.EyeError):
        stateye.decided_eye(samples, np.ones(8, dtype=int), before, trips, np.zeros(8))
