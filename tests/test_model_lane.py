# ============================================================================
# test_model_lane.py   word-level lane model on hand-built paths
# ============================================================================

import numpy as np
import pytest

from measure.prbs import prbs7, words_to_bits
from model.lane import LaneError, ModelLane
from model_cases import CursorPath, codes, parameters

WORDS = 64


def lane_on(cursors, params=None, **code_values):
    lane = ModelLane(params or parameters(), seed=1, noise_mv=0.0, jitter_ps=0.0, phase=0.0,
                     path=CursorPath(cursors))
    lane.set_codes(codes(**code_values))
    return lane


def run_prbs(lane, words=WORDS):
    bits = prbs7(16 * words)
    data, error = zip(*(lane.run_word(bits[16 * k:16 * k + 16]) for k in range(words)))
    return bits, words_to_bits(np.array(data)), words_to_bits(np.array(error))


TRIMS = dict(trim_ea=30, trim_eb=-30, trim_oa=30, trim_ob=-30)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_open_eye_gives_the_sent_bits():
    bits, data, _ = run_prbs(lane_on([0.10, 0.03], **TRIMS))
    assert np.array_equal(data, bits)


def test_error_slicer_at_the_data_level():
    # ones sit at 130 or 70 mV: a level of 100 mV splits them by the previous bit
    bits, _, error = run_prbs(lane_on([0.10, 0.03], trim_ee=50, trim_oe=50, **TRIMS))
    previous = np.roll(bits, 1)
    assert np.array_equal(error[1:], (bits & previous)[1:])


def test_idle_line_and_trim_sign():
    # a positive trim raises the threshold above the idle line's zero
    lane = lane_on([0.10, 0.03], trim_ea=5, trim_eb=5, trim_oa=5, trim_ob=5)
    assert lane.run_word(None) == (0, 0)
    lane.set_codes(codes(trim_ea=-5, trim_eb=-5, trim_oa=-5, trim_ob=-5))
    assert lane.run_word(None)[0] == 0xFFFF


def test_even_and_odd_phases_keep_their_codes():
    # only the odd phase's slicers sit below the idle line
    lane = lane_on([0.10, 0.03], trim_ea=5, trim_eb=5, trim_oa=-5, trim_ob=-5)
    assert lane.run_word(None)[0] == 0xAAAA


def test_summer_offset_moves_one_phase():
    lane = ModelLane(parameters(), seed=1, noise_mv=0.0, jitter_ps=0.0, phase=0.0, path=CursorPath([0.1, 0.03]),
                     offsets={"summer_e": 0.004})
    lane.set_codes(codes(trim_ea=2, trim_eb=2, trim_oa=2, trim_ob=2))
    assert lane.run_word(None)[0] == 0x5555


def test_offset_dac_lowers_the_output():
    # a positive offset code lowers the summer output by 2 mV a step
    lane = lane_on([0.10, 0.03], os_e=-2, os_o=-2, trim_ea=3, trim_eb=3, trim_oa=3, trim_ob=3)
    assert lane.run_word(None)[0] == 0xFFFF
    lane.set_codes(codes(os_e=2, os_o=2, trim_ea=-3, trim_eb=-3, trim_oa=-3, trim_ob=-3))
    assert lane.run_word(None)[0] == 0


# ----------------------------------------------------------------------------
# Feedback and forcing
# ----------------------------------------------------------------------------

def test_second_tap_from_own_decisions():
    cursors = [0.10, 0.03, 0.12]
    params = parameters(h2_lsb=4e-3)
    bits, data, _ = run_prbs(lane_on(cursors, params, h2_e=30, h2_o=30, **TRIMS))
    # the first bit's DAC is driven by the reset decisions, not by the idle line
    assert np.array_equal(data[2:], bits[2:])
    _, data, _ = run_prbs(lane_on(cursors, params, **TRIMS))
    assert np.count_nonzero(data != bits) > 0


def test_backwards_second_tap_makes_errors():
    # the same code with a negative step adds the cursor a second time
    params = parameters(h2_lsb=-4e-3)
    bits, data, _ = run_prbs(lane_on([0.10, 0.03, 0.12], params, h2_e=30, h2_o=30, **TRIMS))
    assert np.count_nonzero(data != bits) > 0


def test_forced_muxes():
    cursors = [0.10, 0.08]
    params = parameters(data_step=2e-3)
    trims = dict(trim_ea=40, trim_eb=-40, trim_oa=40, trim_ob=-40)
    bits, data, _ = run_prbs(lane_on(cursors, params, **trims))
    assert np.array_equal(data, bits)
    for force in (dict(fp=1), dict(fm=1), dict(fp=1, fm=1)):
        _, data, _ = run_prbs(lane_on(cursors, params, **force, **trims))
        assert np.count_nonzero(data != bits) > 0
    # FP wins over FM: every decision then comes from slicer A
    _, both, _ = run_prbs(lane_on(cursors, params, fp=1, fm=1, **trims))
    _, plus, _ = run_prbs(lane_on(cursors, params, fp=1, **trims))
    assert np.array_equal(both, plus)


def test_slicer_memory_follows_its_own_decision():
    # 4 mV of memory: the idle line's zero sits 3 mV above a 1 mV trip, so a slicer that
    # last said 0 trips at 5 mV and stays at 0, and one that last said 1 trips at -3 mV
    params = parameters(data_zero=0.001)
    params["slicer"]["data_hysteresis"] = 0.004
    lane = ModelLane(params, seed=1, noise_mv=0.0, jitter_ps=0.0, phase=0.0, path=CursorPath([0.1, 0.0]))
    lane.set_codes(codes())
    assert lane.run_word(None)[0] == 0
    lane.run_word(np.ones(16, dtype=int))
    assert lane.run_word(None)[0] == 0xFFFF


def test_noise_is_seeded():
    params = parameters()
    first = ModelLane(params, seed=7, noise_mv=20.0, jitter_ps=0.0, phase=0.0, path=CursorPath([0.01, 0.0]))
    second = ModelLane(params, seed=7, noise_mv=20.0, jitter_ps=0.0, phase=0.0, path=CursorPath([0.01, 0.0]))
    third = ModelLane(params, seed=8, noise_mv=20.0, jitter_ps=0.0, phase=0.0, path=CursorPath([0.01, 0.0]))
    words = [lane.run_word(None)[0] for lane in (first, second, third)]
    assert words[0] == words[1] and words[0] != words[2]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_bad_codes_fail():
    lane = lane_on([0.1, 0.03])
    with pytest.raises(LaneError):
        lane.set_codes({"trim_ea": 1})
    with pytest.raises(LaneError):
        lane.set_codes(codes(trim_ea=64))
    with pytest.raises(LaneError):
        lane.set_codes(codes(h2_e=-32))
    with pytest.raises(LaneError):
        lane.set_codes(codes(fp=2))
    with pytest.raises(LaneError):
        lane.set_codes(codes(trim_ea=1.5))


def test_bad_bits_and_offsets_fail():
    lane = lane_on([0.1, 0.03])
    with pytest.raises(LaneError):
        lane.run_word(np.zeros(15, dtype=int))
    with pytest.raises(LaneError):
        lane.run_word(np.full(16, 2))
    with pytest.raises(LaneError):
        ModelLane(parameters(), seed=1, phase=0.0, path=CursorPath([0.1]), offsets={"summer_x": 0.01})
    with pytest.raises(LaneError):
        ModelLane(parameters(), seed=1, phase=0.0, path=CursorPath([0.1]), offsets={"summer_e": 5.0})
