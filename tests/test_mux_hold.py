# ============================================================================
# test_mux_hold.py   trim code search and verdict of the mux hold bench
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import lanelib  # noqa: E402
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
       "odd_dac_settled_after_sample_ps": 118.0, "overdrive_misses": 0, "stress_decision_errors": 0, "even_decision_errors": 0, "odd_decision_errors": 0}
SUMMER = {f"h2_settle_{way}_code{code}_ps": value for (way, code), value in
          zip([("up", 31), ("down", 31), ("up", 10), ("down", 10), ("select_up", 31), ("select_down", 31),
               ("select_up", 10), ("select_down", 10)], (36.7, 30.0, 20.0, 25.0, 33.0, 31.0, 22.0, 24.0))}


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
    for name in ("stress_a_h_valid_ps", "dac_settled_after_sample_ps", "odd_dac_settled_after_sample_ps"):
        with pytest.raises(KeyError):
            mux_hold.verdict({k: v for k, v in MUX.items() if k != name}, SUMMER, LEAD)
    for name in ("h2_settle_select_up_code31_ps", "h2_settle_select_down_code10_ps"):
        with pytest.raises(KeyError):
            mux_hold.verdict(MUX, {k: v for k, v in SUMMER.items() if k != name}, LEAD)


def test_the_sum_decides_while_the_dac_output_settles_sooner():
    loop, failures = mux_hold.verdict(MUX, SUMMER, LEAD)
    assert loop["h2_sum_ps"] == pytest.approx(95.5 + 36.7)
    assert loop["dac_settled_worst_ps"] == 120.0
    assert loop["h2_loop_decided_by"] == mux_hold.SUM
    assert failures == []


def test_the_direct_figure_decides_once_it_exceeds_the_sum():
    mux = {**MUX, "dac_settled_after_sample_ps": 137.0}
    loop, failures = mux_hold.verdict(mux, SUMMER, LEAD)
    assert loop["h2_loop_decided_by"] == mux_hold.DIRECT
    assert loop["h2_loop_ps"] == pytest.approx(137.0 + LEAD)
    assert loop["h2_sum_ps"] == pytest.approx(95.5 + 36.7)
    assert loop["h2_loop_slack_ps"] == pytest.approx(142.857 - 139.5)
    assert failures == []
    loop, failures = mux_hold.verdict(mux, SUMMER, -LEAD)
    assert loop["h2_loop_ps"] == pytest.approx(137.0 - LEAD)


def test_a_late_direct_figure_fails_the_loop_and_names_its_term():
    loop, failures = mux_hold.verdict({**MUX, "odd_dac_settled_after_sample_ps": 141.0}, SUMMER, LEAD)
    assert loop["h2_loop_ps"] == pytest.approx(143.5)
    assert len(failures) == 1 and mux_hold.DECIDER[mux_hold.DIRECT] in failures[0]
    loop, failures = mux_hold.verdict({**MUX, "stress_a_h_valid_ps": 104.0}, SUMMER, LEAD)
    assert loop["h2_loop_ps"] == pytest.approx(104.0 + 36.7 + LEAD)
    assert len(failures) == 1 and mux_hold.DECIDER[mux_hold.SUM] in failures[0]


def test_verdict_takes_the_later_phase_of_the_direct_figure_in_either_order():
    for late, early in (("dac_settled_after_sample_ps", "odd_dac_settled_after_sample_ps"),
                        ("odd_dac_settled_after_sample_ps", "dac_settled_after_sample_ps")):
        loop, _ = mux_hold.verdict({**MUX, late: 139.0, early: 136.0}, SUMMER, LEAD)
        assert loop["dac_settled_worst_ps"] == 139.0
        assert loop["h2_loop_ps"] == pytest.approx(139.0 + LEAD)


def test_verdict_takes_the_later_of_direct_and_sum_in_either_order():
    summed = 95.5 + 36.7
    for direct, decided in ((summed + 1.0, mux_hold.DIRECT), (summed - 1.0, mux_hold.SUM)):
        loop, _ = mux_hold.verdict({**MUX, "dac_settled_after_sample_ps": direct}, SUMMER, LEAD)
        assert loop["h2_loop_decided_by"] == decided
        assert loop["h2_loop_ps"] == pytest.approx(max(direct, summed) + LEAD)


def test_the_select_change_settling_counts_in_either_order():
    for late, early in (("h2_settle_select_down_code31_ps", "h2_settle_up_code31_ps"),
                        ("h2_settle_up_code31_ps", "h2_settle_select_down_code31_ps")):
        loop, _ = mux_hold.verdict(MUX, {**SUMMER, late: 44.0, early: 42.0}, LEAD)
        assert loop["h2_settle_worst_ps"] == 44.0
        assert loop["h2_sum_ps"] == pytest.approx(95.5 + 44.0)


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def concrete(pattern):
    return pattern.replace(r"\w+", "x").replace("\\", "")


def figure_lines(names, values):
    """A log line for each name, at 1e-10 unless given."""
    return "".join(f"{name} = {value}\n" for name, value in values.items()) + \
        "".join(f"{name} = 1e-10\n" for name in names if name not in values)


def edited(log, name, value=None):
    """The log with the line of that figure dropped, or given a new value."""
    lines = [line for line in log.split("\n") if line.split(" = ")[0] != name or value is not None]
    return "\n".join(f"{name} = {value}" if line.split(" = ")[0] == name else line for line in lines)


def deck_names(bench):
    import crossed
    return [concrete(pattern) for pattern in crossed.declared(bench.read_text())]


def fake_mux_run(monkeypatch, tmp_path, log):
    monkeypatch.setattr(mux_hold, "solved", lambda folder, name, text: log)
    monkeypatch.setattr(mux_hold, "cells", lambda folder: tmp_path / "cells.spice")
    return mux_hold.run_mux_hold(mux_hold.Condition("tt", 1.0), tmp_path, (21, 31.6, 21, -31.4))


def test_the_deck_prints_both_direct_figures():
    names = deck_names(mux_hold.BENCH)
    for name in mux_hold.DAC_SETTLED + mux_hold.DAC_VALID:
        assert name in names


def test_the_direct_figures_are_read_in_picoseconds(monkeypatch, tmp_path):
    names = [name for name in deck_names(mux_hold.BENCH) if name not in mux_hold.ZERO]
    log = figure_lines(names, {"dac_settled_after_sample_ps": "1.296e-10", "odd_dac_settled_after_sample_ps":
                               "1.281e-10", **{name: 0 for name in mux_hold.ZERO}})
    found = fake_mux_run(monkeypatch, tmp_path, log)
    assert found["dac_settled_after_sample_ps"] == pytest.approx(129.6)
    assert found["odd_dac_settled_after_sample_ps"] == pytest.approx(128.1)


def test_a_missing_or_garbled_direct_figure_fails(monkeypatch, tmp_path):
    names = [name for name in deck_names(mux_hold.BENCH) if name not in mux_hold.ZERO]
    good = figure_lines(names, {name: 0 for name in mux_hold.ZERO})
    assert fake_mux_run(monkeypatch, tmp_path, good)["odd_dac_settled_after_sample_ps"] == pytest.approx(100.0)
    for bad in (edited(good, "odd_dac_settled_after_sample_ps"), edited(good, "dac_settled_after_sample_ps"),
                edited(good, "odd_dac_settled_after_sample_ps", "nan"),
                edited(good, "dac_settled_after_sample_ps", "1.2e-1o"),
                good + "Error: measure  tn  when(WHEN) : out of interval\n"):
        with pytest.raises(SimulationError):
            fake_mux_run(monkeypatch, tmp_path, bad)


def fake_summer_run(monkeypatch, tmp_path, log):
    monkeypatch.setattr(mux_hold, "solved", lambda folder, name, text: log)
    monkeypatch.setattr(mux_hold, "cells", lambda folder: tmp_path / "cells.spice")
    return mux_hold.run_summer(mux_hold.Condition("tt", 1.0), tmp_path)


def test_the_select_settling_is_read_from_the_summer_log(monkeypatch, tmp_path):
    log = figure_lines(deck_names(mux_hold.SUMMER_BENCH) + list(mux_hold.SETTLING),
                       {"h2_settle_select_up_code31_ps": 41.5})
    found = fake_summer_run(monkeypatch, tmp_path, log)
    assert found["h2_settle_select_up_code31_ps"] == 41.5
    assert mux_hold.h2_settling(found) == 41.5


def test_a_missing_or_garbled_settling_fails(monkeypatch, tmp_path):
    good = figure_lines(deck_names(mux_hold.SUMMER_BENCH) + list(mux_hold.SETTLING), {})
    assert mux_hold.h2_settling(fake_summer_run(monkeypatch, tmp_path, good)) == 1e-10
    for bad in (edited(good, "h2_settle_select_down_code10_ps"), edited(good, "h2_settle_select_up_code31_ps", "inf"),
                edited(good, "h2_settle_up_code31_ps", "4l.5"),
                good + "Error: measure  tnear  when(WHEN) : out of interval\n"):
        with pytest.raises(SimulationError):
            fake_summer_run(monkeypatch, tmp_path, bad)
    assert fake_summer_run(monkeypatch, tmp_path, good + "Error: measure  ta  when(WHEN) : out of interval\n")


# ----------------------------------------------------------------------------
# Deck measures on known waveforms
# ----------------------------------------------------------------------------

def section(bench, first, last):
    """The lines of a bench deck from the one starting with first up to the one starting with last."""
    lines = bench.read_text().split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(last))
    return "\n".join(lines[start:end])


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def probe(tmp_path, cards, control):
    """The printed figures of a deck of sources alone and a control block."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the deck's measures can't be checked")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "probe.sp").write_text("\n".join(["* probe", *cards, ".control", control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def deck_parameter(bench, name):
    return float(re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)p", bench.read_text())[1]) * 1e-12


# Each h2 step starts 106 ps into its cycle, where the later of D and DB
# crosses, and the earlier crosses 6 ps before; D leads in cycles 0 and 2.
# The output steps by 100 mV each time: up with a 10% overshoot, down on a
# 20 ps ramp, up on a 15 ps ramp and down with a 20% overshoot.
STEPS = [[(10, 0.06), (30, 0.05)], [(20, -0.05)], [(15, 0.05)], [(10, -0.07), (30, -0.05)]]
SETTLED = {"up": 20.0, "down": 19.0, "select_up": 14.25, "select_down": 25.0}
OVERSHOOT = {"up": 10.0, "down": 0.0, "select_up": 0.0, "select_down": 20.0}


def summer_cards():
    bench = mux_hold.SUMMER_BENCH
    tclock, cycle = deck_parameter(bench, "tclock"), deck_parameter(bench, "cycle")
    output, d, db = [(0.0, -0.05)], [(0.0, 0.7)], [(0.0, 0.0)]
    for k, ramp in enumerate(STEPS):
        start = tclock + k * cycle + 106e-12
        lead, lag = (d, db) if k % 2 == 0 else (db, d)
        for wire, at in ((lead, start - 6e-12), (lag, start)):
            level = wire[-1][1]
            wire += [(at - 2e-12, level), (at + 2e-12, 0.7 - level)]
        output += [(start, output[-1][1])] + [(start + t * 1e-12, v) for t, v in ramp]
    dummies = [f"V{name} {name[1:]} 0 0" for name in ("vh4", "vh3", "vh2b", "vh1", "vh0")]
    return [f".param tclock={tclock * 1e12:g}p", f".param cycle={cycle * 1e12:g}p", ".csparam tclock = {tclock}",
            ".csparam cycle = {cycle}", *dummies, pwl("Vd", "d", d), pwl("Vdb", "db", db),
            pwl("Vp", "outp", output), "Vn outn 0 0", "Rd d 0 1k"]


def test_summer_deck_times_each_step_from_the_later_input_to_its_band(tmp_path):
    control = 'set vh = "0.7"\n' + section(mux_hold.SUMMER_BENCH, "* h2 settling", ".endc")
    log = probe(tmp_path, summer_cards(), control)
    for code in (31, 10):
        for way, settled in SETTLED.items():
            assert lanelib.printed(log, f"h2_settle_{way}_code{code}_ps") == pytest.approx(settled, abs=0.1)
            assert lanelib.printed(log, f"h2_overshoot_{way}_code{code}_pct") == pytest.approx(OVERSHOOT[way],
                                                                                               abs=0.2)
            assert lanelib.printed(log, f"h2_step_{way}_code{code}_mv") == pytest.approx(100.0, abs=0.01)


# Each phase's DAC output changes 80 ps after a sample, by 100 mV on a 20 ps
# ramp, except after even sample 5, on a 40 ps ramp, and after odd sample 8,
# with a 10 mV overshoot that decays over 50 ps. Both phases hold still
# after sample 6.
def dac_points(first, slow, overshoot, period):
    points, level = [(0.0, -0.05)], -0.05
    for k in range(4, 14):
        if k == 6:
            continue
        start = first + (k - 1) * period + 80e-12
        target = -level
        if k == slow:
            ramp = [(40, target)]
        elif k == overshoot:
            ramp = [(10, 1.2 * target), (60, target)]
        else:
            ramp = [(20, target)]
        points += [(start, level)] + [(start + t * 1e-12, v) for t, v in ramp]
        level = target
    return points


def test_mux_hold_deck_times_the_dac_output_of_each_phase_to_its_band(tmp_path):
    period, vdd = 142.857e-12, 0.7
    cards = [".param period=142.857p", ".csparam period = {period}",
             f"Vck0 ck0 0 pulse(0 {vdd} 100p 2p 2p 69.4p {period:.6e})",
             f"Vck180 ck180 0 pulse(0 {vdd} 171.43p 2p 2p 69.4p {period:.6e})", "Rck ck0 0 1k",
             ".tran 0.5p 2.2n"]
    for phase, first, slow, overshoot in (("e", 101e-12, 5, None), ("o", 172.43e-12, None, 8)):
        points = dac_points(first, slow, overshoot, period)
        cards += [pwl(f"Vp{phase}", f"sp{phase}", [(t, 0.5 + v / 2) for t, v in points]),
                  pwl(f"Vn{phase}", f"sn{phase}", [(t, 0.5 - v / 2) for t, v in points])]
    control = "run\nlet half = 0.35\n" + section(mux_hold.BENCH, "* Second-tap DAC output", "let errors = 0")
    log = probe(tmp_path, cards, control)
    assert "Error: samples" not in log
    assert lanelib.printed(log, "dac_settled_after_sample_ps") == pytest.approx(118e-12, abs=0.2e-12)
    assert lanelib.printed(log, "odd_dac_settled_after_sample_ps") == pytest.approx(115e-12, abs=0.2e-12)
    for name in ("dac_swing_mv", "odd_dac_swing_mv"):
        assert lanelib.printed(log, name) == pytest.approx(100.0, abs=0.01)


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
