# ============================================================================
# test_offset.py   mismatch bench: draws, tables and figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cocotb"))

import offset  # noqa: E402
from lanelib import Corner  # noqa: E402

NETLIST = """
.subckt pair INP INN OUTP OUTN VSS
N1 OUTN INP TAIL VSS nmos_lvt nfin=4 l=20n
N2 OUTP INN TAIL VSS nmos_lvt nfin=4 l=20n
N3a TAIL BIAS VSS VSS nmos_lvt nfin=2 l=20n
N3b TAIL BIAS VSS VSS nmos_lvt nfin=2 l=20n
R1 OUTP VSS 1k
.ends
"""

# ----------------------------------------------------------------------------
# Devices and draws
# ----------------------------------------------------------------------------

def test_parallel_instances_share_a_draw():
    cells = offset.cell_devices(NETLIST)
    groups = offset.draw_groups(cells, [("xone", "pair"), ("xtwo", "pair")])
    assert len(groups) == 6
    assert ["n.xone.n3a", "n.xone.n3b"] in groups
    values = offset.draws(groups, seed=3)
    assert values["n.xone.n3a"] == values["n.xone.n3b"]
    assert values["n.xone.n1"] != values["n.xone.n2"]
    assert values["n.xone.n1"] != values["n.xtwo.n1"]


def test_draws_are_fixed_by_the_seed_and_have_their_sigma():
    groups = [[f"n.x.n{k}"] for k in range(4000)]
    first, again, other = (offset.draws(groups, seed) for seed in (5, 5, 6))
    assert first == again
    assert first != other
    spread = np.std(list(first.values()))
    assert spread == pytest.approx(offset.SIGMA, rel=0.05)


def test_a_cell_missing_or_empty_fails():
    cells = offset.cell_devices(NETLIST + ".subckt empty A\nR1 A 0 1k\n.ends\n")
    with pytest.raises(offset.OffsetError):
        offset.draw_groups(cells, [("x", "nokit_cell")])
    with pytest.raises(offset.OffsetError):
        offset.draw_groups(cells, [("x", "empty")])
    with pytest.raises(offset.OffsetError):
        offset.cell_devices(".subckt bad A\nN1 A B\n.ends\n")


def test_only_keeps_the_instances_asked_for():
    values = {"n.xs_ea.n1": 1.0, "n.xsum_e.n1": 2.0, "n.xs_eab.n1": 3.0}
    assert offset.only(values, [("xs_ea", "slicer")]) == {"n.xs_ea.n1": 1.0}


# ----------------------------------------------------------------------------
# Static tables
# ----------------------------------------------------------------------------

def linear_levels(zero_positive, zero_negative, step):
    """Levels at the STATES of a summer DAC whose bits weigh step, 2 step, 4 step ... on each sign."""
    levels = []
    for sign, magnitude in offset.STATES:
        zero = zero_negative if sign else zero_positive
        levels.append(zero + (-1 if sign else 1) * step * magnitude)
    return np.array(levels)


def test_superposition_gives_every_code_of_a_linear_dac():
    levels = linear_levels(0.004, -0.003, 0.0015)
    for code in (0, 1, 5, 16, 31):
        assert offset.superposed(levels, code) == pytest.approx(0.004 + 0.0015 * code)
    for code in (-1, -6, -31):
        assert offset.superposed(levels, code) == pytest.approx(-0.003 + 0.0015 * code)


def test_superposition_follows_a_wrong_bit_weight():
    levels = linear_levels(0.0, 0.0, 0.001)
    levels[offset.STATES.index((0, 16))] = 0.020
    assert offset.superposed(levels, 17) == pytest.approx(0.021)
    assert offset.superposed(levels, 15) == pytest.approx(0.015)
    assert offset.superposed(levels, -17) == pytest.approx(-0.017)


# A trim DAC of two binary bits and two segments: A halves home on TRP, B
# halves on TRN, a set control moves a cell onto SIDE
SMALL_DAC = """.subckt trim_dac TRP TRN C6 C5 C4 C3 C2 C1 C0 NB VDD VSS
N2 MIRROR MIRROR MIRROR_S VSS nmos_lvt nfin=64 l=20n
NA0 A0 MIRROR UA0 VSS nmos_lvt nfin=1 l=20n
RA0 UA0 VSS '1.28meg*rfac' m=1
NB0 B0 MIRROR UB0 VSS nmos_lvt nfin=1 l=20n
RB0 UB0 VSS '1.28meg*rfac' m=1
NPA0 A0 C0 TRP VDD pmos_lvt nfin=1 l=20n
NPAS0 A0 C0B SIDE VDD pmos_lvt nfin=1 l=20n
NPB0 B0 C0 TRN VDD pmos_lvt nfin=1 l=20n
NPBS0 B0 C0B SIDE VDD pmos_lvt nfin=1 l=20n
NAT1 AT1 MIRROR UAT1 VSS nmos_lvt nfin=8 l=20n
RAT1 UAT1 VSS '160k*rfac' m=1
NPAT1 AT1 T1 TRP VDD pmos_lvt nfin=1 l=20n
NBT2 BT2 MIRROR UBT2 VSS nmos_lvt nfin=8 l=20n
RBT2 UBT2 VSS '160k*rfac' m=1
NPBT2 BT2 T2 TRN VDD pmos_lvt nfin=1 l=20n
R2 VDD TRP '5k*rfac' m=1
R3 VDD TRN '5k*rfac' m=1
.ends
"""


def test_resistance_reads_a_value_times_rfac():
    assert offset.resistance("'1.28meg*rfac'", 1.15) == pytest.approx(1.472e6)
    assert offset.resistance("'5k*rfac'", 0.85) == pytest.approx(4250.0)
    assert offset.resistance("160K * rfac", 1.0) == pytest.approx(160e3)
    for garbled in ("'5k'", "'5k*cfac'", "'abc*rfac'", ""):
        with pytest.raises(offset.OffsetError):
            offset.resistance(garbled, 1.0)


def test_trim_cells_reads_each_cells_home_control_and_resistor():
    cells, loads = offset.trim_cells(SMALL_DAC)
    assert [(cell["node"], cell["home"], cell["control"]) for cell in cells] == [
        ("ua0", "trp", "c0"), ("ub0", "trn", "c0"), ("uat1", "trp", "t1"), ("ubt2", "trn", "t2")]
    assert cells[2]["value"] == "'160k*rfac'"
    assert loads == {"trp": "'5k*rfac'", "trn": "'5k*rfac'"}


def test_trim_cells_fails_on_a_missing_or_garbled_dac():
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("trim_dac", "other_dac"))
    # a cell without its home switch
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("NPB0 B0 C0 TRN", "NPB0 B9 C0 TRN"))
    # a cell steered by a line that is no code bit or segment
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("NPAT1 AT1 T1 TRP", "NPAT1 AT1 X1 TRP"))
    # a second load on TRP
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("R3 VDD TRN", "R3 VDD TRP"))


def test_trim_lines_reads_the_load_and_decap_that_the_slicer_run_puts_behind_each_level():
    dac = SMALL_DAC.replace(".ends", "C2 TRP VDD '40f*cfac' m=1\nC3 TRN VDD '40f*cfac' m=1\n.ends")
    line = offset.trim_lines(dac.replace("'5k*rfac'", "'7.5k*rfac'"))
    assert line == {"load": "7.5k*rfac", "decap": "40f*cfac"}
    timeline = offset.plan([({f"{key}_{name}": 0.5 for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS},
                             0.01, 3)])
    body = offset.slicer_deck(timeline, {}, line)
    assert "Rtp_ea TPS_ea TP_ea {7.5k*rfac}" in body and "Ctn_oe TN_oe VDDD {40f*cfac}" in body


def test_trim_lines_fails_on_a_missing_or_unequal_load():
    dac = SMALL_DAC.replace(".ends", "C2 TRP VDD '40f*cfac' m=1\nC3 TRN VDD '40f*cfac' m=1\n.ends")
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(SMALL_DAC)
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(dac.replace("R3 VDD TRN '5k*rfac'", "R3 VDD TRN '6k*rfac'"))
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(dac.replace("trim_dac", "other_dac"))


def unequal_cells():
    """The small DAC's cells with currents 1.0, 1.1 (bit 0) and 8.0, 8.4 (segments) uA."""
    cells, _ = offset.trim_cells(SMALL_DAC)
    for cell, current in zip(cells, (1.0e-6, 1.1e-6, 8.0e-6, 8.4e-6)):
        cell["current"] = current
    return cells


def test_cell_currents_steer_by_code_and_sign():
    cells = unequal_cells()
    assert offset.cell_currents(cells, 0) == pytest.approx({"trp": 9.0e-6, "trn": 9.5e-6})
    # code 1 moves both halves of bit 0 onto TRP, code -1 onto TRN
    assert offset.cell_currents(cells, 1) == pytest.approx({"trp": 10.1e-6, "trn": 8.4e-6})
    assert offset.cell_currents(cells, -1) == pytest.approx({"trp": 8.0e-6, "trn": 10.5e-6})
    # code 8 holds one segment: T1's cell; code 16 both, code 17 also bit 0
    assert offset.cell_currents(cells, 8) == pytest.approx({"trp": 9.0e-6, "trn": 9.5e-6})
    assert offset.cell_currents(cells, 16) == pytest.approx({"trp": 17.4e-6, "trn": 1.1e-6})
    assert offset.cell_currents(cells, -17) == pytest.approx({"trp": 0.0, "trn": 18.5e-6})


def test_trim_output_moves_each_side_by_its_load():
    cells = unequal_cells()
    zero = {"trp": 0.600, "trn": 0.598}
    loads = {"trp": 5e3, "trn": 4e3}
    assert offset.trim_output(zero, cells, loads, 0) == pytest.approx((0.600, 0.598))
    tp, tn = offset.trim_output(zero, cells, loads, 1)
    assert tp == pytest.approx(0.600 - 5e3 * 1.1e-6)
    assert tn == pytest.approx(0.598 + 4e3 * 1.1e-6)
    tp, tn = offset.trim_output(zero, cells, loads, -1)
    assert tp == pytest.approx(0.600 + 5e3 * 1.0e-6)
    assert tn == pytest.approx(0.598 - 4e3 * 1.0e-6)


def test_static_read_fails_on_a_missing_or_garbled_measure():
    saved = ["sp_e", "sn_e"]
    with pytest.raises(Exception):
        offset.read_static("sp_e_0 = 0.45\n", saved, 1)
    with pytest.raises(Exception):
        offset.read_static("sp_e_0 = 0.45\nsn_e_0 = nan\n", saved, 1)


# ----------------------------------------------------------------------------
# Loop read-out and plan
# ----------------------------------------------------------------------------

def test_tracked_levels_by_segment_and_a_missing_one_fails():
    text = "\n".join(f"r{index}_{name} = {index + 0.001 * k}" for index in range(2)
                     for k, name in enumerate(offset.SLICERS))
    levels = offset.tracked(text, 2)
    assert levels[1]["eb"] == pytest.approx(1.001)
    assert levels[0]["oe"] == pytest.approx(0.005)
    with pytest.raises(Exception):
        offset.tracked(text, 3)


def test_plan_windows_shrink_and_stay_inside_their_period():
    timeline = offset.plan([({}, 0.06, 12), ({}, 0.035, 11)])
    first, second = timeline
    steps = [step for _, step in first["windows"]]
    assert steps[0] == pytest.approx(0.06)
    assert steps[1] / steps[0] == pytest.approx(offset.SHRINK)
    assert second["windows"][0][1] == pytest.approx(0.035)
    assert second["start"] >= first["end"] - offset.FIRST_EDGE
    for entry in timeline:
        for time, _ in entry["windows"]:
            phase = (time - offset.FIRST_EDGE) % offset.PERIOD
            assert offset.GATE_DELAY - 1e-13 < phase < offset.PERIOD - offset.GATE_WIDTH
        assert entry["read"] < entry["end"]
    # each segment's reach covers the trip spread that it must find
    assert 0.06 / (1 - offset.SHRINK) > 0.12


# ----------------------------------------------------------------------------
# Correction and figures
# ----------------------------------------------------------------------------

def straight_table():
    table = {"seed": 1, "summer": {"e": list(np.linspace(0.05, -0.05, 63)), "o": [0.01] * 63},
             "trip": {}, "level": {}, "zero": {}, "gain": {}}
    for name in offset.SLICERS:
        table["level"][name] = list(-0.001 * np.arange(-63, 64))
        table["zero"][name] = {"trip": 0.004, "level": 0.0}
        table["gain"][name] = {"positive": -2.0, "negative": -2.0}
        table["trip"][name] = offset.trip_line(table, name)
    return table


def test_the_trip_line_passes_its_zero_with_each_side_on_its_gain():
    table = straight_table()
    table["gain"]["ea"]["negative"] = -3.0
    line = offset.trip_line(table, "ea")
    assert line[63] == pytest.approx(0.004)
    assert line[63 + 10] == pytest.approx(0.004 + 0.020)
    assert line[63 - 10] == pytest.approx(0.004 - 0.030)


def test_correction_makes_the_tables_agree_where_measured():
    table = straight_table()
    codes = {"os_e": 4, "os_o": -2, **{f"trim_{name}": 10 for name in offset.SLICERS}}
    codes["trim_ob"] = -12
    residual = {name: 0.002 * (k + 1) for k, name in enumerate(offset.SLICERS)}
    summer = {"e": 0.0123, "o": -0.004}
    moved = offset.corrected(table, codes, residual, summer)
    assert moved["summer"]["e"][4 + 31] == pytest.approx(0.0123)
    assert moved["summer"]["o"][-2 + 31] == pytest.approx(-0.004)
    for name in offset.SLICERS:
        phase, code = name[0], codes[f"trim_{name}"]
        model = moved["trip"][name][code + 63] - moved["summer"][phase][codes[f"os_{phase}"] + 31]
        assert model == pytest.approx(residual[name])
        assert moved["trip"][name][63] == pytest.approx(0.004)
    # the other side of zero keeps its line
    assert moved["trip"]["ob"][63 + 20] == pytest.approx(table["trip"]["ob"][63 + 20])
    assert moved["trip"]["ea"][63 - 20] == pytest.approx(table["trip"]["ea"][63 - 20])
    assert table["summer"]["o"][0] == 0.01


def test_correction_leaves_a_residual_beyond_the_reach_or_a_zero_code():
    table = straight_table()
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 10 for name in offset.SLICERS}}
    codes["trim_eb"] = 0
    residual = {name: 0.001 for name in offset.SLICERS}
    residual["ea"] = offset.reach(offset.VERIFY_FIRST)
    moved = offset.corrected(table, codes, residual, {"e": table["summer"]["e"][31], "o": 0.01})
    assert moved["trip"]["ea"] == pytest.approx(table["trip"]["ea"])
    assert moved["trip"]["eb"] == pytest.approx(table["trip"]["eb"])
    assert moved["trip"]["ee"] != pytest.approx(table["trip"]["ee"])


def test_correction_takes_a_residual_within_the_first_loops_reach():
    table = straight_table()
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 10 for name in offset.SLICERS}}
    residual = {name: 0.001 for name in offset.SLICERS}
    # beyond the final loop's 22 mV, within the first loop's 67 mV
    residual["ea"] = 0.030
    assert offset.reach(offset.VERIFY) < 0.030 < offset.reach(offset.VERIFY_FIRST)
    moved = offset.corrected(table, codes, residual, {"e": table["summer"]["e"][31], "o": 0.01})
    assert moved["trip"]["ea"][63 + 10] - moved["summer"]["e"][31] == pytest.approx(0.030)
    kept = offset.corrected(table, codes, residual, {"e": table["summer"]["e"][31], "o": 0.01}, offset.VERIFY)
    assert kept["trip"]["ea"] == pytest.approx(table["trip"]["ea"])


def test_a_loop_reaches_its_first_step_over_one_less_the_shrink():
    assert offset.reach((0.010, 9)) == pytest.approx(0.010 / (1 - offset.SHRINK))
    assert offset.reach(offset.VERIFY_FIRST) == pytest.approx(3 * offset.reach(offset.VERIFY))


def test_worst_takes_the_largest_magnitude_in_either_order():
    small = {"ea": 0.001, "eb": -0.002, "ee": 0.0, "oa": 0.0, "ob": 0.0, "oe": 0.0}
    large = dict(small, ob=-0.007)
    assert offset.worst({1: small, 2: large}) == (-0.007, 2, "ob")
    assert offset.worst({2: large, 1: small}) == (-0.007, 2, "ob")
    assert offset.worst({1: dict(small, ea=0.009), 2: large})[0] == pytest.approx(0.009)


def test_worst_fails_on_nothing_or_a_garbled_residual():
    with pytest.raises(offset.OffsetError):
        offset.worst({})
    with pytest.raises(offset.OffsetError):
        offset.worst({1: {"ea": float("nan")}})


# ----------------------------------------------------------------------------
# Replayed decisions
# ----------------------------------------------------------------------------

def measured_lane(summer_e, trips, noise=0.0):
    from offsets import MeasuredLane
    summer = {"e": [summer_e] * 63, "o": [0.0] * 63}
    trip = {name: [trips.get(name, 0.0)] * 127 for name in offset.SLICERS}
    return MeasuredLane(summer, trip, noise, seed=1)


def zero_codes(**changes):
    codes = {f"trim_{name}": 0 for name in offset.SLICERS}
    codes.update(os_e=0, os_o=0, fp=0, fm=0)
    codes.update(changes)
    return codes


def test_a_slicer_decides_one_above_its_trip_only():
    lane = measured_lane(0.010, {"ea": 0.005, "ee": 0.015})
    lane.set_codes(zero_codes(fp=1))
    data, error = lane.run_word(None)
    assert [(data >> k) & 1 for k in range(0, 16, 2)] == [1] * 8
    assert [(error >> k) & 1 for k in range(0, 16, 2)] == [0] * 8


def test_the_forced_mux_picks_the_slicer():
    lane = measured_lane(0.010, {"ea": 0.020, "eb": 0.000})
    lane.set_codes(zero_codes(fm=1))
    data, _ = lane.run_word(None)
    assert [(data >> k) & 1 for k in range(0, 16, 2)] == [1] * 8
    lane.set_codes(zero_codes(fp=1))
    data, _ = lane.run_word(None)
    assert [(data >> k) & 1 for k in range(0, 16, 2)] == [0] * 8


def test_the_measured_lane_rejects_a_line_or_a_short_table():
    lane = measured_lane(0.0, {})
    lane.set_codes(zero_codes())
    with pytest.raises(ValueError):
        lane.run_word(np.zeros(16))
    from offsets import MeasuredLane
    with pytest.raises(ValueError):
        MeasuredLane({"e": [0.0] * 62, "o": [0.0] * 63}, {name: [0.0] * 127 for name in offset.SLICERS}, 0.0, 1)


# ----------------------------------------------------------------------------
# Integration rules
# ----------------------------------------------------------------------------

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = ""
        self.netlist = folder / "cells.spice"


def fake_runs(monkeypatch, tmp_path, outcomes):
    """run_ngspice that stops on a small time step, fails otherwise or passes, one outcome a call."""
    calls = []

    def run(corner, text, name, expect_end=None):
        outcome = outcomes[len(calls)]
        calls.append(text)
        log = tmp_path / f"{name}.log"
        if outcome == "small":
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise offset.SimulationError(f"{name}: ngspice exit code 1")
        if outcome == "other":
            log.write_text("Error: no such vector\n")
            raise offset.SimulationError(f"{name}: ngspice exit code 1")
        log.write_text("sim_end = 1\n")
        return "done"
    monkeypatch.setattr(offset, "run_ngspice", run)
    return calls


def test_a_small_time_step_runs_again_with_the_next_rule(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["small", "pass"])
    body = f"{offset.INTEGRATION}\nR1 a 0 1k"
    assert offset.run_rules(FakeCorner(tmp_path), "t", body, "deck", 1e-9, offset.SLICER_RULES) == "done"
    assert offset.SLICER_RULES[0][0] in calls[0] and offset.SLICER_RULES[1][0] in calls[1]
    assert offset.INTEGRATION not in calls[1]


def test_the_slicer_run_takes_its_rule_and_step():
    timeline = offset.plan([({f"{key}_{name}": 0.5 for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS},
                             0.01, 3)])
    body = offset.slicer_deck(timeline, {}, {"load": "5k*rfac", "decap": "40f*cfac"})
    rule, step = offset.SLICER_RULES[2]
    text = body.replace(offset.INTEGRATION, rule, 1).replace(offset.MAX_STEP, step)
    assert f"0 {step}\n" in text and rule in text
    assert offset.MAX_STEP not in text and offset.INTEGRATION not in text


def test_another_failure_or_every_rule_stopping_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["other"])
    with pytest.raises(offset.SimulationError):
        offset.run_rules(FakeCorner(tmp_path), "t", offset.INTEGRATION, "deck", 1e-9, offset.SLICER_RULES)
    fake_runs(monkeypatch, tmp_path, ["small"] * len(offset.SLICER_RULES))
    with pytest.raises(offset.SimulationError):
        offset.run_rules(FakeCorner(tmp_path), "t", offset.INTEGRATION, "deck", 1e-9, offset.SLICER_RULES)


# ----------------------------------------------------------------------------
# Seeds in parallel
# ----------------------------------------------------------------------------

def doubled_with_a_retry(value):
    offset.retried.append(f"run_{value}")
    return 2 * value


def failing(value):
    raise offset.OffsetError(f"seed {value} failed")


def test_per_seed_keeps_the_order_of_its_jobs_and_counts_their_retries():
    offset.retried.clear()
    assert offset.per_seed([(doubled_with_a_retry, (value,)) for value in (3, 1, 2)]) == [6, 2, 4]
    assert sorted(offset.retried) == ["run_1", "run_2", "run_3"]
    offset.retried.clear()


def test_per_seed_fails_when_a_seed_fails():
    with pytest.raises(offset.OffsetError):
        offset.per_seed([(doubled_with_a_retry, (1,)), (failing, (2,))])
    offset.retried.clear()


def test_each_seed_runs_in_its_own_folder(tmp_path):
    corner = Corner("tt", "tt", 0.7, 25, {}, "", tmp_path / "cells.spice", tmp_path)
    first, second = offset.seed_corner(corner, 1), offset.seed_corner(corner, 2)
    assert first.folder != second.folder and first.folder.is_dir() and second.folder.parent == tmp_path
