# ============================================================================
# test_mux_hold.py   trim code search and verdict of the mux hold bench
# ============================================================================

import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import mux_hold  # noqa: E402
from lanelib import SimulationError  # noqa: E402


def linear(step, offset=0.0, codes=range(64)):
    return {m: offset + step * m for m in codes}


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def test_first_run_tries_the_first_code():
    assert mux_hold.next_codes({}, 32.0) == [mux_hold.FIRST_CODE]


def test_second_run_aims_at_the_target_from_the_first_trip():
    assert mux_hold.next_codes({16: 24.0}, 32.0) == [20, 21, 22]


def test_a_bracket_of_neighbours_ends_the_search():
    trips = {16: 24.0, 20: 30.0, 21: 31.5, 22: 33.0}
    assert mux_hold.next_codes(trips, 32.0) == []
    assert mux_hold.nearest_code(trips, 32.0) == 21


def test_search_converges_on_the_nearest_code_of_a_steeper_dac():
    table = linear(3.0, offset=0.4)
    trips = {}
    for _ in range(mux_hold.MAX_SEARCHES):
        wanted = mux_hold.next_codes(trips, 32.0)
        if not wanted:
            break
        trips.update({m: table[m] for m in wanted})
    assert mux_hold.nearest_code(trips, 32.0) == 11


def test_the_minus_side_is_negated_before_the_search():
    trips = {20: -30.2, 21: -31.6, 22: -33.1}
    assert mux_hold.nearest_code(mux_hold.rising("minus", trips), 32.0) == 21
    with pytest.raises(SimulationError):
        mux_hold.nearest_code(mux_hold.rising("plus", trips), 32.0)


def test_a_range_short_of_the_target_fails():
    with pytest.raises(SimulationError):
        mux_hold.next_codes({62: 29.0, 63: 30.0}, 32.0)


def test_trips_that_fall_with_the_code_fail():
    with pytest.raises(SimulationError):
        mux_hold.next_codes({16: 40.0, 20: 35.0}, 32.0)


def test_sides_are_paired_into_runs():
    assert mux_hold.pair_up([20, 21, 22], [19]) == [(20, 19), (21, 19), (22, 19)]
    assert mux_hold.pair_up([], [5, 6]) == [(5, 5), (5, 6)]
    assert mux_hold.pair_up([], []) == []


# ----------------------------------------------------------------------------
# Trip deck and log
# ----------------------------------------------------------------------------

def test_code_pins_of_a_pair():
    lines = mux_hold.code_alters(22, 5, 0.7).split("\n")
    assert [line for line in lines if line.startswith("alter vp") and line.endswith("0.7")] == [
        "alter vp1 dc = 0.7", "alter vp2 dc = 0.7", "alter vp4 dc = 0.7"]
    assert [line for line in lines if line.startswith("alter vm") and line.endswith("0.7")] == [
        "alter vm0 dc = 0.7", "alter vm2 dc = 0.7"]
    with pytest.raises(ValueError):
        mux_hold.code_alters(64, 0, 0.7)


LOG = """\
trip_plus_mv_c16 = 24.1035
trip_minus_mv_c16 = -23.8809
trip_plus_mv_c21 = 31.6162
trip_minus_mv_c21 = -31.4453
"""


SEARCHES = mux_hold.plan([(16, 16)], {"plus": {}, "minus": {}}) + \
    mux_hold.plan([(21, 21)], {"plus": {16: 24.1035}, "minus": {16: -23.8809}})


def test_the_first_search_spans_the_whole_range_and_later_ones_the_predicted_trip():
    first, later = SEARCHES
    assert (first.span_plus, first.span_minus, first.steps) == (
        mux_hold.LEVEL_SPAN["plus"], mux_hold.LEVEL_SPAN["minus"], mux_hold.BISECTIONS)
    assert later.span_plus[0] == pytest.approx(24.1035e-3 * 21 / 16 - mux_hold.NEAR_SPAN)
    assert later.span_minus[1] == pytest.approx(-23.8809e-3 * 21 / 16 + mux_hold.NEAR_SPAN)


def test_prediction_through_two_trips():
    assert mux_hold.predicted({16: 24.0, 20: 30.0}, 22) == pytest.approx(33.0)
    assert mux_hold.predicted({}, 22) is None


def test_trips_read_from_a_log():
    found = mux_hold.read_trips(LOG, SEARCHES)
    assert found == {"plus": {16: 24.1035, 21: 31.6162}, "minus": {16: -23.8809, 21: -31.4453}}


def test_a_garbled_or_missing_trip_fails():
    with pytest.raises(SimulationError):
        mux_hold.read_trips(LOG.replace("31.6162", "nan"), SEARCHES)
    with pytest.raises(SimulationError):
        mux_hold.read_trips("\n".join(line for line in LOG.split("\n") if "minus" not in line), SEARCHES)
    with pytest.raises(SimulationError):
        mux_hold.read_trips(LOG.replace("_c21", "_c22"), SEARCHES)


def test_a_trip_at_its_search_limit_fails():
    near_top = f"{24.1035 * 21 / 16 + 7.99:.4f}"
    with pytest.raises(SimulationError):
        mux_hold.read_trips(LOG.replace("31.6162", near_top), SEARCHES)


# ----------------------------------------------------------------------------
# Deck and verdict
# ----------------------------------------------------------------------------

def test_an_operating_point_failed_with_either_exit_runs_again_on_the_sparse_solver(monkeypatch, tmp_path):
    from lanelib import OP_FAILED, SOLVER
    for fails_with_exit in (True, False):
        calls = []

        def run(folder, name, text):
            calls.append((name, text))
            (folder / f"{name}.log").write_text(f"Error: {OP_FAILED}, timestep too small\n" if len(calls) == 1
                                                else "solved\n")
            if len(calls) == 1 and fails_with_exit:
                raise SimulationError("ngspice exit code 1")
            return (folder / f"{name}.log").read_text()

        monkeypatch.setattr(mux_hold, "ngspice", run)
        text = f"* t\n.option rshunt=1e+12 {SOLVER}\n.end\n"
        assert mux_hold.solved(tmp_path, "summer_dac", text) == "solved\n"
        assert [name for name, _ in calls] == ["summer_dac", "summer_dac_sparse"]
        assert " sparse\n" in calls[1][1] and f" {SOLVER}\n" not in calls[1][1]


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    from lanelib import SOLVER
    calls = []

    def run(folder, name, text):
        calls.append(name)
        (folder / f"{name}.log").write_text("Error: measure tx failed\n")
        raise SimulationError("ngspice exit code 1")

    monkeypatch.setattr(mux_hold, "ngspice", run)
    with pytest.raises(SimulationError):
        mux_hold.solved(tmp_path, "mux_hold", f"* t\n.option rshunt=1e+12 {SOLVER}\n.end\n")
    assert calls == ["mux_hold"]
    calls.clear()
    monkeypatch.setattr(mux_hold, "ngspice", lambda folder, name, text: calls.append(name) or "all fine\n")
    assert mux_hold.solved(tmp_path, "mux_hold", "* t\n") == "all fine\n" and calls == ["mux_hold"]


def test_the_deck_takes_its_codes_from_the_driver():
    text = mux_hold.BENCH.read_text()
    assert ".param code_plus" not in text and ".param trip_plus" not in text
    for name in ("overdrive_misses", "stress_decision_errors", "overdrive_stress_a_mv"):
        assert name in text


MUX = {"h_valid_after_sample_ps": 93.1, "h_valid_rise_after_sample_ps": 90.0, "stress_a_h_valid_ps": 95.5,
       "stress_b_h_valid_ps": 94.0, "hb_valid_rise_after_sample_ps": 95.0, "hb_valid_fall_after_sample_ps": 92.0,
       "stress_a_hb_valid_ps": 94.5, "stress_b_hb_valid_ps": 93.0, "dac_settled_after_sample_ps": 120.0,
       "overdrive_misses": 0, "stress_decision_errors": 0, "even_decision_errors": 0, "odd_decision_errors": 0}
SUMMER = {f"h2_settle_{way}_code{code}_ps": value for (way, code), value in
          zip([("up", 31), ("down", 31), ("up", 10), ("down", 10)], (36.7, 30.0, 20.0, 25.0))}


LEAD = 2.5


def test_verdict_adds_the_worst_dac_input_the_worst_settling_and_the_window_lead():
    loop, failures = mux_hold.verdict(MUX, SUMMER, LEAD)
    assert loop["h2_loop_ps"] == pytest.approx(95.5 + 36.7 + 2.5)
    assert loop["h2_loop_slack_ps"] == pytest.approx(142.857 - 134.7)
    assert failures == []


def test_each_term_moves_the_loop_alone():
    base = mux_hold.loop(MUX, SUMMER, LEAD)["h2_loop_ps"]
    assert mux_hold.loop({**MUX, "hb_valid_fall_after_sample_ps": 105.5}, SUMMER, LEAD)["h2_loop_ps"] == \
        pytest.approx(base + 10.0)
    assert mux_hold.loop(MUX, {**SUMMER, "h2_settle_down_code10_ps": 46.7}, LEAD)["h2_loop_ps"] == \
        pytest.approx(base + 10.0)
    assert mux_hold.loop(MUX, SUMMER, LEAD + 10.0)["h2_loop_ps"] == pytest.approx(base + 10.0)


def test_a_window_that_starts_after_the_crossing_shortens_the_loop():
    early = mux_hold.loop(MUX, SUMMER, 3.0)["h2_loop_ps"]
    late = mux_hold.loop(MUX, SUMMER, -3.0)["h2_loop_ps"]
    assert early - late == pytest.approx(6.0)


def test_the_loop_fails_by_its_lead_alone():
    _, failures = mux_hold.verdict(MUX, SUMMER, 142.857 - 132.2 + 0.5)
    assert len(failures) == 1 and "h2 loop" in failures[0]
    _, failures = mux_hold.verdict(MUX, SUMMER, 142.857 - 132.2 - 0.5)
    assert failures == []


def test_verdict_takes_the_worst_of_h_and_hb_in_either_order():
    for late, early in (("stress_a_hb_valid_ps", "stress_b_h_valid_ps"),
                        ("stress_b_h_valid_ps", "stress_a_hb_valid_ps")):
        loop, _ = mux_hold.verdict({**MUX, late: 101.0, early: 99.0}, SUMMER, LEAD)
        assert loop["dac_valid_worst_ps"] == 101.0


def test_verdict_takes_the_worst_settling_in_either_order():
    for late, early in (("h2_settle_up_code10_ps", "h2_settle_down_code31_ps"),
                        ("h2_settle_down_code31_ps", "h2_settle_up_code10_ps")):
        loop, _ = mux_hold.verdict(MUX, {**SUMMER, late: 40.0, early: 38.0}, LEAD)
        assert loop["h2_settle_worst_ps"] == 40.0


def test_verdict_fails_on_a_miss_an_error_or_a_long_loop():
    _, failures = mux_hold.verdict({**MUX, "overdrive_misses": 1}, SUMMER, LEAD)
    assert failures == ["overdrive_misses = 1"]
    _, failures = mux_hold.verdict({**MUX, "stress_decision_errors": 2}, SUMMER, LEAD)
    assert failures == ["stress_decision_errors = 2"]
    _, failures = mux_hold.verdict({**MUX, "stress_b_h_valid_ps": 120.0}, SUMMER, LEAD)
    assert len(failures) == 1 and "h2 loop" in failures[0]
    _, failures = mux_hold.verdict({**MUX, "dac_settled_after_sample_ps": 150.0}, SUMMER, LEAD)
    assert len(failures) == 1 and "DAC output settled" in failures[0]


def test_the_held_y_no_longer_counts_for_the_loop():
    loop, failures = mux_hold.verdict({**MUX, "y_valid_after_sample_ps": 130.0}, SUMMER, LEAD)
    assert loop["h2_loop_ps"] == pytest.approx(95.5 + 36.7 + LEAD) and failures == []


def test_verdict_without_a_figure_fails():
    for name in ("stress_a_h_valid_ps", "dac_settled_after_sample_ps"):
        with pytest.raises(KeyError):
            mux_hold.verdict({k: v for k, v in MUX.items() if k != name}, SUMMER, LEAD)


def test_conditions_from_the_command_line():
    assert mux_hold.parse_condition("ss:2") == mux_hold.Condition("ss", 2.0)
    assert mux_hold.parse_condition("tt") == mux_hold.Condition("tt", 1.0)
    for text in ("xx:1", "ss:two"):
        with pytest.raises(argparse.ArgumentTypeError):
            mux_hold.parse_condition(text)


def test_header_carries_the_wire_load():
    text = mux_hold.header(mux_hold.Condition("ss", 3.0))
    assert ".param wload=3\n" in text and ".param wload=1\n" not in text
    assert "7nm_SS.pm" in text
