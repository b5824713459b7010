# ============================================================================
# test_lane_scan.py   forced thresholds, peak, agreement and run results
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane_scan
from lane_scan import ScanError, agreement, forced_apart, peak, read_result, verdict
from model.lane import thresholds

# ----------------------------------------------------------------------------
# Threshold forcing
# ----------------------------------------------------------------------------

# Data trips at 1 mV + 1.5 mV a code: the even phase sits at codes 12 and -8
# (19 and -11 mV, centre 4 mV at code 2, half-spacing 10 codes), the odd
# phase the other way round at codes -6 and 4 (half-spacing -5 codes about
# code -1).
PARAMS = {"slicer": {"data_zero": 1e-3, "data_step": 1.5e-3, "error_zero": 1e-3, "error_step": 3e-3}}
CODES  = {"trim_ea": 12, "trim_eb": -8, "trim_ee": 30, "trim_oa": -6, "trim_ob": 4, "trim_oe": 28,
          "h2_e": 3, "h2_o": -2, "os_e": -1, "os_o": 1, "fp": 0, "fm": 0}


def spacing(params, codes, phase, offsets=None):
    limits = thresholds(params, codes, offsets)
    after_one, after_zero = limits[phase + "a"], limits[phase + "b"]
    return (after_one + after_zero) / 2, (after_one - after_zero) / 2


def test_forced_codes_known_answer():
    forced = forced_apart(PARAMS, CODES)
    assert (forced["trim_ea"], forced["trim_eb"]) == (22, -18)
    assert (forced["trim_oa"], forced["trim_ob"]) == (-11, 9)
    # every other code is kept
    kept = [name for name in CODES if name[-1] not in "ab"]
    assert [forced[name] for name in kept] == [CODES[name] for name in kept]
    assert forced["trim_ee"] == 30 and forced["h2_o"] == -2


@pytest.mark.parametrize("phase", ["e", "o"])
def test_forced_spacing_twice_trained_centre_kept(phase):
    centre, half = spacing(PARAMS, CODES, phase)
    forced_centre, forced_half = spacing(PARAMS, forced_apart(PARAMS, CODES), phase)
    assert forced_half == pytest.approx(2 * half, abs=1e-12)
    assert forced_centre == pytest.approx(centre, abs=1e-12)


def test_forced_keeps_the_order_of_each_phase():
    limits = thresholds(PARAMS, forced_apart(PARAMS, CODES))
    assert limits["ea"] == pytest.approx(34e-3) and limits["eb"] == pytest.approx(-26e-3)
    assert limits["oa"] == pytest.approx(-15.5e-3) and limits["ob"] == pytest.approx(14.5e-3)


def test_forced_with_a_falling_trim():
    params = {"slicer": dict(PARAMS["slicer"], data_step=-1.5e-3)}
    forced = forced_apart(params, CODES)
    assert (forced["trim_ea"], forced["trim_eb"]) == (22, -18)
    centre, half = spacing(params, CODES, "e")
    assert spacing(params, forced, "e") == pytest.approx((centre, 2 * half), abs=1e-12)


def test_forced_with_offsets():
    # even trips at 14.5 and -9.5 mV, odd at -5 and 10 mV
    offsets = {"slicer_ea": 3e-3, "slicer_eb": -3e-3, "summer_e": 1.5e-3, "summer_o": -3e-3}
    centre, half = spacing(PARAMS, CODES, "e", offsets)
    forced = forced_apart(PARAMS, CODES, offsets=offsets)
    assert [forced[name] for name in ("trim_ea", "trim_eb", "trim_oa", "trim_ob")] == [20, -16, -11, 9]
    assert spacing(PARAMS, forced, "e", offsets) == pytest.approx((centre, 2 * half), abs=1e-12)
    assert spacing(PARAMS, forced, "o", offsets)[1] == pytest.approx(2 * spacing(PARAMS, CODES, "o", offsets)[1],
                                                                      abs=1e-12)


def test_forced_rounds_to_the_nearest_code():
    # half-spacing of 7.5 codes about code 0.5: forced to 0.5 +- 15 codes
    codes = dict(CODES, trim_ea=8, trim_eb=-7)
    forced = forced_apart(PARAMS, codes)
    assert abs(forced["trim_ea"] - 15.5) == 0.5 and abs(forced["trim_eb"] + 14.5) == 0.5


def test_forced_beyond_the_end_stop_fails():
    with pytest.raises(ScanError, match="trim_ea"):
        forced_apart(PARAMS, dict(CODES, trim_ea=40, trim_eb=-8))


def test_forced_cases():
    cases = {name: make() for name, _, make in lane_scan.forced_cases(PARAMS, CODES)}
    assert (cases["h2_plus31"]["h2_e"], cases["h2_plus31"]["h2_o"]) == (31, 31)
    assert (cases["h2_minus31"]["h2_e"], cases["h2_minus31"]["h2_o"]) == (-31, -31)
    assert cases["h2_plus31"]["trim_ea"] == 12 and cases["h1_doubled"]["trim_ea"] == 22
    assert cases["h1_doubled"]["h2_e"] == 3
    assert CODES["h2_e"] == 3 and CODES["trim_ea"] == 12


def test_threshold_pairs_in_phase_order():
    (ea, eb), (oa, ob) = lane_scan.threshold_pairs(PARAMS, CODES)
    assert [ea, eb, oa, ob] == pytest.approx([19e-3, -11e-3, -8e-3, 7e-3])


# ----------------------------------------------------------------------------
# Peak of a sweep
# ----------------------------------------------------------------------------

SHIFTS = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])


def parabola(x, vertex, top=200.0, curve=1000.0):
    return top - curve * (np.asarray(x) - vertex) ** 2


@pytest.mark.parametrize("vertex", [0.07, -0.07, 0.13, -0.16])
def test_peak_of_a_parabola(vertex):
    found = peak(SHIFTS, parabola(SHIFTS, vertex))
    assert found.fine_ui == pytest.approx(vertex, abs=1e-9)
    assert found.fine_mv == pytest.approx(200.0, abs=1e-9)
    assert found.phase_ui == pytest.approx(SHIFTS[np.argmin(np.abs(SHIFTS - vertex))])
    assert not found.at_edge


def test_peak_on_unequal_steps():
    shifts = np.array([-0.3, -0.05, 0.0, 0.2, 0.25])
    found = peak(shifts, parabola(shifts, 0.04))
    assert found.fine_ui == pytest.approx(0.04, abs=1e-9)
    assert found.phase_ui == pytest.approx(0.0)


def test_peak_unequal_neighbours_in_both_orders():
    left = peak(SHIFTS, [10, 20, 30, 50, 40, 20, 10])
    right = peak(SHIFTS, [10, 20, 40, 50, 30, 20, 10])
    assert left.fine_ui > 0 > right.fine_ui
    assert left.fine_ui == pytest.approx(-right.fine_ui)
    # three points 0.1 UI apart: 0.05 * (30 - 40) / (30 - 100 + 40)
    assert left.fine_ui == pytest.approx(1 / 60)


@pytest.mark.parametrize("values, phase", [([5, 10, 20, 30, 40, 50, 60], 0.3), ([60, 50, 40, 30, 20, 10, 5], -0.3)])
def test_peak_at_the_edge(values, phase):
    found = peak(SHIFTS, values)
    assert found.at_edge
    assert found.phase_ui == pytest.approx(phase)
    assert found.eye_mv == 60
    assert found.fine_ui is None and found.fine_mv is None


def test_peak_bad_input():
    with pytest.raises(ScanError):
        peak(SHIFTS[:2], [1.0, 2.0])
    with pytest.raises(ScanError):
        peak(SHIFTS, [1.0, 2.0, np.nan, 3.0, 2.0, 1.0, 0.0])
    with pytest.raises(ScanError):
        peak(SHIFTS[::-1], parabola(SHIFTS, 0.0))
    with pytest.raises(ScanError):
        peak(SHIFTS, [1.0, 2.0, 3.0])


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_agreement_known_answer():
    assert agreement(220.0, 200.0) == pytest.approx(10.0)
    assert agreement(180.0, 200.0) == pytest.approx(10.0)
    # a percentage of the transistor eye, not of the model's
    assert agreement(100.0, 200.0) == pytest.approx(50.0)
    assert agreement(200.0, 100.0) == pytest.approx(100.0)


def test_agreement_closed_eye():
    assert agreement(50.0, 0.0) is None
    assert agreement(50.0, -12.0) is None


def test_verdicts():
    assert verdict(239.0, 200.0) == (pytest.approx(19.5), "agrees", False)
    share, text, miss = verdict(161.0, 200.0)
    assert share == pytest.approx(19.5) and not miss
    share, text, miss = verdict(242.0, 200.0)
    assert share == pytest.approx(21.0) and miss and text.startswith("MISS")
    share, text, miss = verdict(158.0, 200.0)
    assert share == pytest.approx(21.0) and miss
    assert verdict(30.0, -5.0)[0] is None and verdict(30.0, -5.0)[2]
    assert verdict(-30.0, -5.0) == (None, "both eyes closed, no agreement", False)


def test_compared_row():
    outcome = {"eye_height_mv": 200.0, "eye_opening_mv": 210.0, "eye_even_mv": 200.0, "eye_odd_mv": 205.0,
               "ck0_phase_ui": 0.04, "ck180_phase_ui": 0.05, "cpu_s": 600.0}
    model = {"model_eye_mv": 250.0, "model_even_mv": 250.0, "model_odd_mv": 260.0}
    row = lane_scan.compared({"case": "x"}, outcome, model)
    assert row["agreement_pct"] == pytest.approx(25.0) and row["miss"] and row["status"] == "ok"
    failed = lane_scan.compared({"case": "x"}, "SimulationError: lane: ngspice exit code 1", model)
    assert failed["status"] == "failed" and "exit code 1" in failed["reason"]
    assert lane_scan.eye_cells(failed)[0] == "failed"


# ----------------------------------------------------------------------------
# Run results
# ----------------------------------------------------------------------------

GOOD = ("eye_height_mv = 243.1\neye_opening_mv = 250.2\neye_even_mv = 243.1\neye_odd_mv = 246\n"
        "ck0_phase_ui = -0.04\nck180_phase_ui = 3.5e-2\ncpu_s = 612.5\n")


def test_result_read(tmp_path):
    (tmp_path / "result.txt").write_text(GOOD)
    figures = read_result(tmp_path / "result.txt")
    assert figures["eye_height_mv"] == 243.1 and figures["ck0_phase_ui"] == -0.04
    assert figures["ck180_phase_ui"] == 0.035


def test_result_missing(tmp_path):
    with pytest.raises(ScanError, match="no result file"):
        read_result(tmp_path / "result.txt")


@pytest.mark.parametrize("text", [
    GOOD.replace("eye_odd_mv = 246\n", ""),
    GOOD.replace("246", "nan"),
    GOOD.replace("246", "246 mV"),
    GOOD.replace("= 246", "246"),
    GOOD + "Error: timestep too small\n",
    GOOD + "eye_height_mv = 243.1\n",
    GOOD[:40],
    "",
])
def test_result_garbled(tmp_path, text):
    (tmp_path / "result.txt").write_text(text)
    with pytest.raises(ScanError):
        read_result(tmp_path / "result.txt")


# ----------------------------------------------------------------------------
# Clock phase against the moved instants
# ----------------------------------------------------------------------------

def test_clock_phase_sign():
    edges = 1e-9 + np.arange(10) * 2 * lane_scan.UI
    assert lane_scan.clock_phase(edges + 0.3 * lane_scan.UI, 1e-9) == pytest.approx(0.3)
    assert lane_scan.clock_phase(edges - 0.3 * lane_scan.UI, 1e-9) == pytest.approx(-0.3)
    with pytest.raises(lane_scan.SimulationError):
        lane_scan.clock_phase(np.array([]), 1e-9)


def test_window_edges_keep_the_quiet_window():
    instant = 2e-9
    edges = instant + np.arange(0, 400) * lane_scan.UI + 0.2 * lane_scan.UI
    inside = lane_scan.window_edges(edges, instant)
    assert len(inside) == lane_scan.WINDOW_BITS
    assert inside[0] == pytest.approx(instant + (lane_scan.QUIET_FIRST + 0.2) * lane_scan.UI)


# ----------------------------------------------------------------------------
# Sub-eye sides
# ----------------------------------------------------------------------------

# Thresholds +20 mV after a one and -10 mV after a zero: ones after a one
# at 100 and 90 mV, zeros after a one at -50, ones after a zero at 60,
# zeros after a zero at -80 and -70 mV
SIDE_SAMPLES  = np.array([0.100, 0.090, -0.050, 0.060, -0.080, -0.070])
SIDE_BITS     = np.array([1, 1, 0, 1, 0, 0])
SIDE_PREVIOUS = np.array([1, 1, 1, 0, 0, 0])
SIDE_LEAST    = {"ones after a one": 0.070, "zeros after a one": 0.070, "ones after a zero": 0.070,
                 "zeros after a zero": 0.060}


def sides(samples=SIDE_SAMPLES, bits=SIDE_BITS, previous=SIDE_PREVIOUS, after_one=0.020, after_zero=-0.010,
          late=0.0):
    size = len(samples)
    return lane_scan.side_margins(samples, bits, previous, np.full(size, after_one), np.full(size, after_zero), late)


def test_side_margins_known_answer():
    assert sides() == pytest.approx(SIDE_LEAST, abs=1e-12)
    # a late overdrive of 1 mV narrows every side
    assert sides(late=1e-3) == pytest.approx({name: value - 1e-3 for name, value in SIDE_LEAST.items()}, abs=1e-12)


def test_side_margins_own_thresholds_per_sample():
    # the last zero after a zero, at -70 mV, judged 5 mV higher and then 10 mV lower
    after_zero = np.array([-0.010] * 5 + [-0.005])
    found = lane_scan.side_margins(SIDE_SAMPLES, SIDE_BITS, SIDE_PREVIOUS, np.full(6, 0.020), after_zero)
    assert found["zeros after a zero"] == pytest.approx(0.065)
    after_zero[-1] = -0.020
    found = lane_scan.side_margins(SIDE_SAMPLES, SIDE_BITS, SIDE_PREVIOUS, np.full(6, 0.020), after_zero)
    assert found["zeros after a zero"] == pytest.approx(0.050)
    assert found["ones after a zero"] == pytest.approx(0.070)


def test_side_margins_least_in_both_orders():
    swapped = SIDE_SAMPLES[[1, 0, 2, 3, 5, 4]]
    for samples in (SIDE_SAMPLES, swapped):
        assert sides(samples)["ones after a one"] == pytest.approx(0.070)
    # a one on the wrong side gives a negative margin
    wrong = SIDE_SAMPLES.copy()
    wrong[3] = -0.030
    assert sides(wrong)["ones after a zero"] == pytest.approx(-0.020)


@pytest.mark.parametrize("change", [
    lambda s: dict(s, bits=np.array([1, 1, 1, 1, 0, 0])),          # no zero after a one
    lambda s: dict(s, previous=np.zeros(6, dtype=int)),            # no sample after a one
    lambda s: dict(s, samples=np.append(SIDE_SAMPLES[:5], np.nan)),
    lambda s: dict(s, bits=np.array([1, 1, 0, 2, 0, 0])),
    lambda s: dict(s, samples=SIDE_SAMPLES[:5]),
    lambda s: dict(s, samples=np.array([])),
    lambda s: dict(s, late=np.full(5, 1e-3)),
])
def test_side_margins_bad_input(change):
    with pytest.raises(ScanError):
        sides(**change({"samples": SIDE_SAMPLES, "bits": SIDE_BITS, "previous": SIDE_PREVIOUS}))


def test_pattern_index_keeps_the_phase():
    index = np.array([32, 33, 127, 160, 254])
    phase = np.array([0, 0, 1, 0, 1])
    found = lane_scan.pattern_index(index, phase)
    assert list(found) == [32, 160, 127, 160, 127]
    assert np.array_equal(found % 2, phase)
    assert np.array_equal(found % 127, index % 127)
    with pytest.raises(ScanError):
        lane_scan.pattern_index(index, np.array([0, 0, 1, 0, 2]))
    with pytest.raises(ScanError):
        lane_scan.pattern_index(index.astype(float), phase)


def test_sent_bits_are_the_model_pattern():
    sent = lane_scan.sent_pattern(6.4e-9)
    index = np.arange(32, 160)
    for phase in (index % 2, 1 - index % 2):
        assert np.array_equal(lane_scan.pattern()[lane_scan.pattern_index(index, phase)], sent[index])


def test_record_read(tmp_path):
    path = tmp_path / "forced_tap.json"
    path.write_text('{"mode": "forced-tap", "cases": []}')
    assert lane_scan.read_record(path, "forced-tap")["cases"] == []
    with pytest.raises(ScanError, match="not a phase-sweep record"):
        lane_scan.read_record(path, "phase-sweep")
    path.write_text('{"mode": "forced-tap", "cases": [')
    with pytest.raises(ScanError, match="garbled"):
        lane_scan.read_record(path, "forced-tap")
    with pytest.raises(ScanError, match="no record"):
        lane_scan.read_record(tmp_path / "missing.json", "forced-tap")


def test_sides_of_another_run_fail(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "forced_tap.json").write_text('{"mode": "forced-tap", "latency_s": 6.4e-9, "cases": []}')
    (tmp_path / "model" / "params.json").write_text('{"sampling": {"latency": 6.5e-9}}')
    with pytest.raises(ScanError, match="another run"):
        lane_scan.forced_sides(tmp_path)


def test_sides_keep_a_failed_case_and_fail(tmp_path):
    (tmp_path / "model").mkdir()
    cases = ('[{"case": "h2_plus31", "status": "failed", "reason": "no result"}, '
             '{"case": "h2_minus31", "status": "ok", "folder": "' + str(tmp_path / "gone") + '", '
             '"codes": {}, "thresholds_mv": [[20, -10], [20, -10]], "transistor_eye_mv": 1, "model_eye_mv": 1}]')
    (tmp_path / "forced_tap.json").write_text('{"mode": "forced-tap", "latency_s": 6.4e-9, "cases": ' + cases + '}')
    (tmp_path / "model" / "params.json").write_text('{"sampling": {"latency": 6.4e-9}, "vdd": 0.665}')
    assert lane_scan.forced_sides(tmp_path) == 1
    text = (tmp_path / "sides.txt").read_text()
    assert "h2_plus31: failed, no result" in text and "h2_minus31: failed" in text
    assert "2 of 2 cases failed" in text
