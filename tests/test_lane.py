# ============================================================================
# test_lane.py   word reading and cursors of the lane bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane
import lanelib
from lanelib import UI, SimulationError, code_bits

VDD = 0.7
PERIOD = lane.WORD_BITS * UI


def word_record(words, skew=0.0, level_high=VDD):
    """Levels of DATA0..15 and WCK as the 1:2 stage gives them: words change on WCK falling edges."""
    t = np.arange(0.0, (len(words) + 1) * PERIOD, 1e-12)
    clock = np.where((t % PERIOD) < PERIOD / 2, VDD, 0.0)
    data = {"t": t, "v(wck)": clock}
    index = np.clip(np.floor((t - PERIOD / 2 - skew) / PERIOD).astype(int), 0, len(words) - 1)
    for bit in range(lane.WORD_BITS):
        data[f"v(data{bit})"] = np.where((np.asarray(words)[index] >> bit) & 1, level_high, 0.0)
    return data


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def test_words_known_answer():
    words = [0x0001, 0x8000, 0xA5C3, 0x3C5A, 0xFFFF, 0x0000]
    instants, read = lane.received_words(word_record(words), VDD)
    # the first rising edge comes one period in, and each word is read after it was set
    assert list(read[:len(words) - 1]) == words[:len(words) - 1]
    assert np.allclose(np.diff(instants), PERIOD, rtol=1e-3)


def test_words_bit_order_not_swapped():
    _, read = lane.received_words(word_record([0x0001] * 6), VDD)
    assert read[1] == 0x0001 and read[1] != 0x8000


def test_words_level_between_rails_fails():
    data = word_record([0x1234, 0x4321, 0x1111] * 2, level_high=0.5 * VDD)
    with pytest.raises(SimulationError):
        lane.received_words(data, VDD)


def test_words_without_clock_fails():
    data = word_record([1, 2, 3, 4])
    data["v(wck)"] = np.zeros_like(data["t"])
    with pytest.raises(SimulationError):
        lane.received_words(data, VDD)


def test_words_wrong_clock_period_fails():
    data = word_record([1, 2, 3, 4, 5])
    t = data["t"]
    data["v(wck)"] = np.where((t % (PERIOD / 2)) < PERIOD / 4, VDD, 0.0)
    with pytest.raises(SimulationError):
        lane.received_words(data, VDD)


def test_words_missing_bit_fails():
    data = word_record([1, 2, 3, 4, 5, 6])
    del data["v(data7)"]
    with pytest.raises(KeyError):
        lane.received_words(data, VDD)


# ----------------------------------------------------------------------------
# Codes and agreement
# ----------------------------------------------------------------------------

def test_code_bits_sign_magnitude():
    assert code_bits(5, 7) == [0, 0, 0, 0, 1, 0, 1]
    assert code_bits(-5, 7) == [1, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        code_bits(64, 7)


def test_phase_codes_take_each_phase_its_own():
    codes = {"trim_ea": 5, "trim_eb": -5, "trim_ee": 40, "h2_e": 2, "os_e": -1,
             "trim_oa": 6, "trim_ob": -7, "trim_oe": 41, "h2_o": -3, "os_o": 0}
    even = lane.phase_codes(codes, "even").split()
    odd = lane.phase_codes(codes, "odd").split()
    assert len(even) == len(odd) == 3 * 7 + 2 * 6
    assert even[:7] == lane.levels(5, 7).split() and odd[:7] == lane.levels(6, 7).split()
    assert even[21:27] == lane.levels(2, 6).split() and odd[21:27] == lane.levels(-3, 6).split()
    assert odd[21] == "VDDD" and even[21] == "VSSD"


@pytest.mark.parametrize("model, transistor, expected", [(220.0, 200.0, 10.0), (180.0, 200.0, 10.0),
                                                         (200.0, 100.0, 100.0), (100.0, 200.0, 50.0)])
def test_agreement_known_answer_both_orders(model, transistor, expected):
    assert lane.agreement(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("transistor", [0.0, -20.0, float("nan")])
def test_agreement_closed_transistor_eye_fails(transistor):
    with pytest.raises(SimulationError):
        lane.agreement(100.0, transistor)


# ----------------------------------------------------------------------------
# Clock edge against the sampling instant
# ----------------------------------------------------------------------------

def test_sampling_distance_known_answer():
    instant = 1e-9
    edges = instant + 2 * UI * np.arange(5) + 0.03 * UI
    assert lane.sampling_distance(edges, instant) == pytest.approx(0.03, abs=1e-9)


def test_sampling_distance_sign_and_wrap():
    instant = 1e-9
    early = instant + 2 * UI * np.arange(4) - 0.04 * UI
    assert lane.sampling_distance(early, instant) == pytest.approx(0.04, abs=1e-9)
    # an edge on the other phase is a full UI away, not zero
    assert lane.sampling_distance(early + UI, instant) == pytest.approx(0.96, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_distance_takes_the_worst(order):
    instant = 0.5e-9
    offsets = np.array([0.01, -0.07, 0.02])[::order]
    edges = instant + 2 * UI * np.arange(3) + offsets * UI
    assert lane.sampling_distance(edges, instant) == pytest.approx(0.07, abs=1e-9)


def test_sampling_distance_without_edges_fails():
    with pytest.raises(SimulationError):
        lane.sampling_distance([], 1e-9)


# ----------------------------------------------------------------------------
# Eye windows of the one lane run
# ----------------------------------------------------------------------------

def window_record(levels, arrival, skew_odd=0.0):
    """Slicer inputs that hold levels[k] (V) around the instant of bit k, and the two clocks' edges."""
    count = len(levels)
    t = np.arange(0.0, arrival + (count + 2) * UI, 0.5e-12)
    index = np.clip(np.rint((t - arrival) / UI).astype(int), 0, count - 1)
    signal = np.asarray(levels)[index]
    data = {"t": t, "v(xlane.xeven.sp)": signal / 2, "v(xlane.xeven.sn)": -signal / 2,
            "v(xlane.xodd.sp)": signal / 2, "v(xlane.xodd.sn)": -signal / 2}
    even = arrival + UI * np.arange(0, count, 2)
    odd = arrival + UI * np.arange(1, count, 2) + skew_odd
    clocks = ((even, "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"), (odd, "v(xlane.xodd.sp)", "v(xlane.xodd.sn)"))
    return data, clocks


ZERO_THRESHOLDS = ((0.0, 0.0), (0.0, 0.0))


def test_window_times_known_answer():
    t0, t1 = lane.window_times(1e-9, 2e-9, 10)
    assert t0 == pytest.approx(3e-9 + 10 * UI, abs=1e-15)
    assert t1 - t0 == pytest.approx(lane.WINDOW_BITS * UI, abs=1e-15)


def test_window_eye_known_answer_and_only_its_bits():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    # ones at +100 mV and zeros at -60 mV: margins of 100 and 60 mV about thresholds at 0
    levels = np.where(sent == 1, 0.100, -0.060)
    # a closed bit before the window and one after it must not count
    levels[lane.QUIET_FIRST - 1] = 0.0
    levels[lane.QUIET_FIRST + lane.WINDOW_BITS] = 0.0
    data, clocks = window_record(levels, arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    assert inner.height_mv == pytest.approx(120.0, abs=0.01)
    assert inner.opening_mv == pytest.approx(160.0, abs=0.01)
    # the same closed bit inside the window sits on the threshold
    levels[lane.QUIET_FIRST + 5] = 0.0
    data, clocks = window_record(levels, arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    assert abs(inner.height_mv) < 0.01


def test_window_eye_noisy_window_is_later():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    levels = np.where(sent == 1, 0.100, -0.100)
    levels[lane.NOISY_FIRST:lane.NOISY_FIRST + lane.WINDOW_BITS] *= 0.5
    data, clocks = window_record(levels, arrival)
    quiet = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    loud = lane.window_eye(data, sent, arrival, clocks, lane.NOISY_FIRST, ZERO_THRESHOLDS)
    assert quiet.height_mv == pytest.approx(200.0, abs=0.01)
    assert loud.height_mv == pytest.approx(100.0, abs=0.01)


def test_window_eye_short_record_fails():
    sent = lane.prbs.prbs7(lane.QUIET_FIRST + lane.WINDOW_BITS // 2)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.1, -0.1), arrival)
    with pytest.raises(SimulationError):
        lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)


def test_noisy_window_repeats_the_quiet_bits_at_the_same_phase():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS)
    quiet = sent[lane.QUIET_FIRST:lane.QUIET_FIRST + lane.WINDOW_BITS]
    loud = sent[lane.NOISY_FIRST:lane.NOISY_FIRST + lane.WINDOW_BITS]
    assert np.array_equal(quiet, loud)
    assert (lane.NOISY_FIRST - lane.QUIET_FIRST) % 2 == 0


@pytest.mark.parametrize("even, odd, worst", [
    ((0.030, 0.0), (0.0, 0.0), 0),     # even phase's threshold after a one 30 mV up
    ((0.0, 0.0), (0.030, 0.0), 1),     # the same on the odd phase
])
def test_window_eye_each_phase_about_its_own_thresholds(even, odd, worst):
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.100, -0.100), arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, (even, odd))
    assert inner.phases[worst].height_mv == pytest.approx(140.0, abs=0.01)
    assert inner.phases[1 - worst].height_mv == pytest.approx(200.0, abs=0.01)
    assert inner.height_mv == pytest.approx(140.0, abs=0.01)
    assert inner.opening_mv == pytest.approx(200.0, abs=0.01)


def test_window_eye_needs_a_threshold_pair_for_each_phase():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.1, -0.1), arrival)
    with pytest.raises(SimulationError):
        lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ((0.0, 0.0),))


@pytest.mark.parametrize("late, expected", [(0.0, 1.0), (0.1 * UI, 1.1), (-0.1 * UI, 0.9)])
def test_clock_spacing_known_answer(late, expected):
    ck0 = 1e-9 + 2 * UI * np.arange(20)
    ck180 = ck0 + UI + late
    assert lane.clock_spacing(ck0, ck180) == pytest.approx(expected, abs=1e-9)


def test_clock_spacing_without_edges_fails():
    with pytest.raises(SimulationError):
        lane.clock_spacing([1e-9], [0.5e-9])


# ----------------------------------------------------------------------------
# Bench bodies
# ----------------------------------------------------------------------------

def test_bench_body_drops_title_cells_supply_and_end(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("Title line\n.include \"../build/netlists/ctle.spice\"\n.param vdd=0.70\n"
                     ".param period = 1n\n.include \"data.spice\"\nVdd vdd 0 {vdd}\n.end\n")
    body = lanelib.bench_body(bench).split("\n")
    assert "Title line" not in body and ".end" not in body
    assert not any("netlists" in line or "vdd=0.70" in line for line in body)
    assert ".param period = 1n" in body and "Vdd vdd 0 {vdd}" in body
    assert f'.include "{tmp_path / "data.spice"}"' in body
