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


def test_the_error_dacs_take_their_own_cell_and_draw_as_the_data_cell_would():
    netlist = SMALL_DAC + SMALL_ERROR_DAC + "".join(NETLIST.replace(" pair ", f" {cell} ")
                                                    for cell in ("ctle", "summer", "tap_dac", "slicer"))
    cells = offset.cell_devices(netlist)
    instances = offset.static_instances() + offset.slicer_instances()
    trims = {instance: cell for instance, cell in instances if cell.startswith("trim_dac")}
    assert trims == {"xt_ea": "trim_dac", "xt_eb": "trim_dac", "xt_ee": "trim_dac_err",
                     "xt_oa": "trim_dac", "xt_ob": "trim_dac", "xt_oe": "trim_dac_err"}
    assert offset.trim_instances() == list(trims.items())
    assert set(offset.DRAWN_CELLS) == {cell for _, cell in instances}
    # the copy draws in the place and order of trim_dac
    before = [(instance, "trim_dac" if cell == "trim_dac_err" else cell) for instance, cell in instances]
    groups = offset.draw_groups(cells, instances)
    assert groups == offset.draw_groups(cells, before)
    values = offset.draws(groups, seed=4)
    assert values == offset.draws(offset.draw_groups(cells, before), seed=4)
    assert "n.xt_ee.npa0" in values and values["n.xt_ee.npa0"] != values["n.xt_ea.npa0"]


def test_a_netlist_without_the_error_dac_fails_on_its_draws():
    cells = offset.cell_devices(SMALL_DAC + "".join(NETLIST.replace(" pair ", f" {cell} ")
                                                    for cell in ("ctle", "summer", "tap_dac", "slicer")))
    with pytest.raises(offset.OffsetError, match="no subcircuit trim_dac_err"):
        offset.draw_groups(cells, offset.static_instances() + offset.slicer_instances())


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

# The error slicer's copy of it, on loads of 2.5 times the data one's
SMALL_ERROR_DAC = SMALL_DAC.replace(".subckt trim_dac ", ".subckt trim_dac_err ").replace("'5k*rfac'", "'12.5k*rfac'")


def decapped(dac):
    return dac.replace(".ends", "C2 TRP VDD '40f*cfac' m=1\nC3 TRN VDD '40f*cfac' m=1\n.ends")


def every_slicer(line):
    return {name: line for name in offset.SLICERS}


LINES = every_slicer({"load": "9k", "decap": "40f"})


def test_resistance_reads_a_value_times_rfac():
    assert offset.resistance("'1.28meg*rfac'", 1.15) == pytest.approx(1.472e6)
    assert offset.resistance("'5k*rfac'", 0.85) == pytest.approx(4250.0)
    assert offset.resistance("160K * rfac", 1.0) == pytest.approx(160e3)
    for garbled in ("'5k'", "'5k*cfac'", "'abc*rfac'", ""):
        with pytest.raises(offset.OffsetError):
            offset.resistance(garbled, 1.0)


def test_trim_cells_reads_each_cells_home_control_and_resistor():
    cells, loads = offset.trim_cells(SMALL_DAC, "trim_dac")
    assert [(cell["node"], cell["home"], cell["control"]) for cell in cells] == [
        ("ua0", "trp", "c0"), ("ub0", "trn", "c0"), ("uat1", "trp", "t1"), ("ubt2", "trn", "t2")]
    assert cells[2]["value"] == "'160k*rfac'"
    assert loads == {"trp": "'5k*rfac'", "trn": "'5k*rfac'"}


def test_trim_cells_fails_on_a_missing_or_garbled_dac():
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("trim_dac", "other_dac"), "trim_dac")
    # a cell without its home switch
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("NPB0 B0 C0 TRN", "NPB0 B9 C0 TRN"), "trim_dac")
    # a cell steered by a line that is no code bit or segment
    with pytest.raises(offset.OffsetError):
        offset.trim_cells(SMALL_DAC.replace("NPAT1 AT1 T1 TRP", "NPAT1 AT1 X1 TRP"), "trim_dac")
    # a second load on TRP
    with pytest.raises(offset.OffsetError, match="trim_dac_err: 2 resistors"):
        offset.trim_cells(SMALL_ERROR_DAC.replace("R3 VDD TRN", "R3 VDD TRP"), "trim_dac_err")


def test_each_name_finds_its_own_subcircuit():
    for netlist in (SMALL_DAC + SMALL_ERROR_DAC, SMALL_ERROR_DAC + SMALL_DAC):
        assert offset.trim_cells(netlist, "trim_dac")[1]["trp"] == "'5k*rfac'"
        assert offset.trim_cells(netlist, "trim_dac_err")[1]["trp"] == "'12.5k*rfac'"
    with pytest.raises(offset.OffsetError, match="no subcircuit trim_dac in"):
        offset.trim_cells(SMALL_ERROR_DAC, "trim_dac")


def test_trim_lines_reads_the_load_and_decap_that_the_slicer_run_puts_behind_each_level():
    line = offset.trim_lines(decapped(SMALL_DAC).replace("'5k*rfac'", "'7.5k*rfac'"), "trim_dac")
    assert line == {"load": "7.5k*rfac", "decap": "40f*cfac"}
    timeline = offset.plan([({f"{key}_{name}": 0.5 for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS},
                             0.01, 3)])
    body = offset.slicer_deck(timeline, {}, every_slicer(line))
    assert "Rtp_ea TPS_ea TP_ea {7.5k*rfac}" in body and "Ctn_oe TN_oe VDDD {40f*cfac}" in body


def test_each_slicer_sits_behind_the_load_and_decap_of_its_own_kind_of_dac():
    dacs = offset.trim_dacs(decapped(SMALL_DAC) + decapped(SMALL_ERROR_DAC).replace("40f", "30f"))
    assert dacs["data"]["line"] == {"load": "5k*rfac", "decap": "40f*cfac"}
    assert dacs["error"]["line"] == {"load": "12.5k*rfac", "decap": "30f*cfac"}
    lines = offset.slicer_lines(dacs)
    timeline = offset.plan([({f"{key}_{name}": 0.5 for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS},
                             0.01, 3)])
    body = offset.slicer_deck(timeline, {}, lines)
    for name in offset.SLICERS:
        load, decap = ("12.5k", "30f") if name[1] == "e" else ("5k", "40f")
        assert f"Rtn_{name} TNS_{name} TN_{name} {{{load}*rfac}}" in body
        assert f"Ctp_{name} TP_{name} VDDD {{{decap}*cfac}}" in body
    with pytest.raises(KeyError):
        offset.slicer_deck(timeline, {}, {"ea": lines["ea"]}, ["ea", "ee"])


def test_trim_lines_fails_on_a_missing_or_unequal_load():
    dac = decapped(SMALL_DAC)
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(SMALL_DAC, "trim_dac")
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(dac.replace("R3 VDD TRN '5k*rfac'", "R3 VDD TRN '6k*rfac'"), "trim_dac")
    with pytest.raises(offset.OffsetError):
        offset.trim_lines(dac.replace("trim_dac", "other_dac"), "trim_dac")
    with pytest.raises(offset.OffsetError, match="trim_dac_err: 0 capacitors"):
        offset.trim_lines(decapped(SMALL_DAC) + SMALL_ERROR_DAC, "trim_dac_err")


def test_a_netlist_without_the_error_dac_fails():
    with pytest.raises(offset.OffsetError, match="no subcircuit trim_dac_err in the netlist"):
        offset.trim_dacs(decapped(SMALL_DAC))
    with pytest.raises(offset.OffsetError, match="no subcircuit trim_dac in the netlist"):
        offset.trim_dacs(decapped(SMALL_ERROR_DAC))


def unequal_cells():
    """The small DAC's cells with currents 1.0, 1.1 (bit 0) and 8.0, 8.4 (segments) uA."""
    cells, _ = offset.trim_cells(SMALL_DAC, "trim_dac")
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


RAW = """Title: * front end
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vddd)\tvoltage
\t1\tv(sp_e)\tvoltage
\t2\tv(n.xsum_e.n1#di)\tvoltage
\t3\tv(xsum_e.tail)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t7.000000000000000e-01
\t4.912210365500000e-01
\t3.000000000000000e-01
\t1.250000000000000e-01
\t-1.000000000000000e-04
"""


def test_raw_gives_each_node_and_leaves_out_internal_nodes_and_currents():
    levels = offset.read_raw(RAW)
    assert levels == pytest.approx({"vddd": 0.7, "sp_e": 0.49122103655, "xsum_e.tail": 0.125})


def test_a_garbled_or_short_raw_fails():
    for garbled in (RAW.replace("No. Points: 1", "No. Points: 2"), RAW.replace("1.250000000000000e-01", "nan"),
                    RAW.replace("\t-1.000000000000000e-04\n", ""), RAW.replace("Values:", "Vals:"),
                    RAW.replace("No. Variables: 5", "No. Variables: 6"), ""):
        with pytest.raises(offset.OffsetError):
            offset.read_raw(garbled)


def test_an_operating_point_reads_its_own_raw_and_a_stale_one_fails(monkeypatch, tmp_path):
    corner = Corner("tt", "tt", 0.7, 25, {}, "", tmp_path / "cells.spice", tmp_path)
    decks = []

    def run(corner, text, name, expect_end=None):
        decks.append(text)
        if "write" in text and len(decks) == 1:
            (corner.folder / f"{name}.raw").write_text(RAW)
        return ""
    monkeypatch.setattr(offset, "run_ngspice", run)
    levels = offset.operating_point(corner, "t", ["R1 a 0 1k"], {"n.x.n1": 0.01}, {"sp_e": 0.49}, "point")
    assert levels["sp_e"] == pytest.approx(0.49122103655) and not (tmp_path / "point.raw").exists()
    assert ".nodeset v(sp_e)=0.49" in decks[0] and "alter @n.x.n1[delvtrand]=1.000000e-02" in decks[0]
    assert decks[0].index("alter @") < decks[0].index("\nop\n")
    (tmp_path / "point.raw").write_text(RAW)
    with pytest.raises(offset.OffsetError):
        offset.operating_point(corner, "t", ["R1 a 0 1k"], {}, {}, "point")


def test_pins_carry_sign_and_magnitude_and_stop_at_the_end():
    lines = offset.pin_lines({"os_e": (1, 5), "trim_ea": (0, 70)}, 0.7)
    levels = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert [levels[f"os_e{k}"] for k in range(5, -1, -1)] == [0.7, 0, 0, 0.7, 0, 0.7]
    assert [levels[f"trim_ea{k}"] for k in range(6, -1, -1)] == [0, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    # the sign pin follows a state of zero magnitude
    zero = {line.split()[1]: float(line.split()[3]) for line in offset.pin_lines({"os_o": (1, 0)}, 0.7)}
    assert zero["os_o5"] == 0.7 and sum(zero.values()) == 0.7


def test_the_front_end_and_trim_decks_split_the_static_instances():
    front = "\n".join(offset.front_deck(offset.zero_states((0, 4)), 0.7))
    trims = "\n".join(offset.trim_deck(offset.zero_states(), 0.7))
    for instance, cell in offset.front_instances():
        assert f"\n{instance.capitalize()} " in front and f" {cell}" in front
        assert f"\n{instance.capitalize()} " not in trims
    for instance, cell in offset.trim_instances():
        assert f"\n{instance.capitalize()} " in trims and f"\n{instance.capitalize()} " not in front
        bias = "NB_ERR" if instance[4] == "e" else "NB_DAC"
        assert trims.split(f"\n{instance.capitalize()} ")[1].split("\n")[0].endswith(f" {bias} VDDD VSSD {cell}")
    assert [cell for _, cell in offset.trim_instances()].count("trim_dac_err") == 2
    assert "Vos_e2 os_e2 0 0.7" in front and "Vos_o2 os_o2 0 0.7" in front
    assert "Xt_ee TP_ee TN_ee" in trims and "NB_ERR VDDD" in trims.split("Xt_ee")[1].split("\n")[0]
    assert len(offset.front_instances()) + len(offset.trim_instances()) == len(offset.static_instances())


def test_each_front_node_belongs_to_its_phase():
    assert offset.node_phase("xsum_e.tail") == "e"
    assert offset.node_phase("xos2_o.h0a_1") == "o"
    assert offset.node_phase("sn_o") == "o"
    assert offset.node_phase("os_e5") == "e"
    for shared in ("cp", "xctle.x", "xbias.pb", "nb_dac", "vddd", "sp_eo"):
        assert offset.node_phase(shared) is None


def test_nominal_levels_move_by_the_seeds_own_offset():
    moved = offset.shifted({"a": 0.5, "b": 0.2}, {"a": 0.31, "b": 0.1}, {"a": 0.3, "b": 0.12})
    assert moved == pytest.approx({"a": 0.51, "b": 0.18})


def test_the_front_guess_superposes_each_phase_at_its_own_code():
    def node_levels(step_e, step_o):
        states = []
        for sign, magnitude in offset.STATES:
            signed = -magnitude if sign else magnitude
            states.append({"sp_e": 0.5 + step_e * signed, "sp_o": 0.4 + step_o * signed, "cp": 0.45 + 1e-4 * signed,
                           "xos1_e.s0b": 0.7 * (1 - (magnitude & 1))})
        return states
    guess = offset.front_guess(node_levels(0.001, 0.002), {"os_e": 13, "os_o": -6})
    assert guess["sp_e"] == pytest.approx(0.513)
    assert guess["sp_o"] == pytest.approx(0.388)
    assert guess["cp"] == pytest.approx(0.45)
    assert guess["xos1_e.s0b"] == pytest.approx(0.0)
    assert offset.front_guess(node_levels(0.001, 0.002), {"os_e": 12, "os_o": 0})["xos1_e.s0b"] == pytest.approx(0.7)


# ----------------------------------------------------------------------------
# Loop read-out and plan
# ----------------------------------------------------------------------------

def reach(loop):
    """Furthest level (V) that a loop of (first step, decisions) reaches from where it starts."""
    return loop[0] / (1 - offset.SHRINK)


def last_step(loop):
    return loop[0] * offset.SHRINK ** (loop[1] - 1)


def test_tracked_levels_by_segment_and_a_missing_one_fails():
    text = "\n".join(f"r{index}_{name} = {index + 0.001 * k}" for index in range(2)
                     for k, name in enumerate(offset.SLICERS))
    levels = offset.tracked(text, 2)
    assert levels[1]["eb"] == pytest.approx(1.001)
    assert levels[0]["oe"] == pytest.approx(0.005)
    with pytest.raises(Exception):
        offset.tracked(text, 3)


def test_decisions_read_each_window_and_a_missing_one_fails():
    timeline = offset.plan([({}, 0.01, 3)])
    text = "\n".join(f"w0_{k}_ea = {0.01 * (k + 1)}" for k in range(3))
    assert offset.decisions(text, timeline, ["ea"])[0]["ea"] == pytest.approx([0.0, 0.01, 0.02, 0.03])
    with pytest.raises(Exception):
        offset.decisions(text, timeline, ["ea", "eb"])


def test_each_window_is_read_after_it_closes_and_before_the_next():
    line = every_slicer({"load": "9k*rfac", "decap": "40f*cfac"})
    timeline = offset.plan([(full_levels(), 0.01, 4)])
    deck = offset.slicer_deck(timeline, {}, line)
    for name, delay in (("ea", 0.0), ("oa", offset.PERIOD / 2)):
        reads = [float(row.split("at=")[1]) for row in deck.split("\n") if row.startswith(f"meas tran w0_") and
                 row.split()[2].endswith(f"_{name}")]
        opens = [time + delay for time, _ in timeline[0]["windows"]]
        assert len(reads) == 4
        for read, start, after in zip(reads, opens, opens[1:] + [timeline[0]["end"]]):
            assert start + offset.GATE_WIDTH + 4e-12 < read < after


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


def test_the_loops_resolve_the_figure_and_grow_their_reach():
    # the figure's resolution, a ladder that grows its reach, and room to come back from a wrong first decision
    assert all(last_step(loop) < 0.09e-3 for loop in offset.FIRST_LADDER)
    reaches = [reach(loop) for loop in offset.FIRST_LADDER]
    assert reaches == sorted(reaches)
    assert last_step(offset.ZERO_LOOP) < 2e-3
    assert min(loop[0] for loop in offset.FIRST_LADDER + offset.ZERO_LADDER) >= 10e-3


def test_a_loop_is_at_its_reach_when_it_never_turned_after_its_first_decision():
    steps = [0.010 * offset.SHRINK ** k for k in range(6)]
    rising = np.cumsum([0.0] + steps)
    assert offset.at_reach(rising) and offset.at_reach(-rising)
    # a wrong first decision, then one way to the end
    assert offset.at_reach(np.cumsum([0.0, -steps[0]] + steps[1:]))
    # turned once, at the last decision or earlier
    assert not offset.at_reach(np.cumsum([0.0] + steps[:-1] + [-steps[-1]]))
    assert not offset.at_reach(np.cumsum([0.0, steps[0], -steps[1], steps[2], -steps[3], steps[4], steps[5]]))


def full_levels(level=0.5):
    return {f"{key}_{name}": level for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS}


def test_a_deck_of_some_slicers_keeps_the_clocks_and_loop_windows():
    line = every_slicer({"load": "9k*rfac", "decap": "40f*cfac"})
    timeline = offset.plan([(full_levels(), 0.01, 3)])
    values = {"n.xs_eb.n7": 0.01, "n.xs_oe.n8": -0.02}
    whole = offset.slicer_deck(timeline, values, line)
    some = offset.slicer_deck(timeline, offset.only(values, [("xs_eb", "slicer")]), line, ["eb"])
    assert [row for row in whole.split("\n") if row.startswith(("Vck", "Vg_"))] == \
        [row for row in some.split("\n") if row.startswith(("Vck", "Vg_"))]
    assert "Xs_eb " in some and "Xs_ea " not in some and "Xs_oe " not in some
    assert "r0_eb " in some and "r0_ea " not in some
    assert "n.xs_eb.n7" in some and "n.xs_oe.n8" not in some


# ----------------------------------------------------------------------------
# Correction and figures
# ----------------------------------------------------------------------------

def straight_table():
    table = {"seed": 1, "summer": {"e": list(np.linspace(0.05, -0.05, 63)), "o": [0.01] * 63},
             "trip": {}, "level": {}, "zero": {}, "gain": {}, "points": {}}
    for name in offset.SLICERS:
        table["level"][name] = list(-0.001 * np.arange(-63, 64))
        table["zero"][name] = {"trip": 0.004, "level": 0.0}
        table["gain"][name] = {"positive": -2.0, "negative": -2.0}
        table["points"][name] = []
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


def test_correction_leaves_a_bounded_residual_and_takes_code_0_as_the_zero_trip():
    table = straight_table()
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 10 for name in offset.SLICERS}}
    codes["trim_eb"] = 0
    residual = {name: 0.001 for name in offset.SLICERS}
    residual["ea"] = 0.150
    moved = offset.corrected(table, codes, residual, {"e": table["summer"]["e"][31], "o": 0.01}, ["ea"])
    assert moved["trip"]["ea"] == pytest.approx(table["trip"]["ea"])
    assert moved["zero"]["eb"]["trip"] == pytest.approx(0.001 + table["summer"]["e"][31])
    assert moved["trip"]["eb"][63 + 5] == pytest.approx(table["trip"]["eb"][63 + 5] - 0.003)
    assert moved["trip"]["ee"] != pytest.approx(table["trip"]["ee"])
    taken = offset.corrected(table, codes, residual, {"e": table["summer"]["e"][31], "o": 0.01})
    assert taken["trip"]["ea"][63 + 10] - taken["summer"]["e"][31] == pytest.approx(0.150)


def test_a_code_at_the_level_of_code_0_leaves_the_line():
    table = straight_table()
    table["level"]["oa"][63 + 3] = table["level"]["oa"][63] + 5e-5
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 3 for name in offset.SLICERS}}
    moved = offset.corrected(table, codes, {name: 0.002 for name in offset.SLICERS}, {"e": 0.0, "o": 0.01})
    assert moved["points"]["oa"] == [] and moved["points"]["ob"] == [[3, 0.012]]


def test_a_point_replaces_an_earlier_one_at_nearly_its_level():
    table = straight_table()
    table["level"]["ob"][63 + 8] = table["level"]["ob"][63 + 7] - 0.08e-3
    table["level"]["ob"][63 + 9:] = [level - 0.92e-3 for level in table["level"]["ob"][63 + 9:]]
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 8 for name in offset.SLICERS}}
    summer = {"e": table["summer"]["e"][31], "o": 0.01}
    first = offset.corrected(table, codes, {name: 0.002 for name in offset.SLICERS}, summer)
    codes["trim_ob"] = 7
    second = offset.corrected(first, codes, {name: 0.002 for name in offset.SLICERS}, summer)
    assert second["points"]["ob"] == [[7, 0.012]]
    # beyond the point the line keeps the slope from code 0, not a flat one
    line = second["trip"]["ob"]
    slope = (0.012 - 0.004) / (table["level"]["ob"][63 + 7] - table["level"]["ob"][63])
    assert line[63 + 11] == pytest.approx(0.012 + slope * (table["level"]["ob"][63 + 11] - table["level"]["ob"][63 + 7]))
    assert line[63 + 11] - line[63 + 7] > 0.003
    # points farther apart in level both stay
    codes["trim_ob"] = 12
    third = offset.corrected(second, codes, {name: 0.002 for name in offset.SLICERS}, summer)
    assert [point[0] for point in third["points"]["ob"]] == [7, 12]


def test_beyond_a_point_near_code_0_the_line_takes_the_table_gain():
    table = straight_table()
    table["points"]["oa"] = [[-1, 0.004 + 0.0003]]
    line = offset.trip_line(table, "oa")
    assert line[63 - 1] == pytest.approx(0.0043)
    # the chord would give 0.3 mV a code; the table's gain gives 2 mV
    assert line[63 - 5] == pytest.approx(0.0043 - 0.008)
    table["points"]["oa"] = [[-6, 0.004 - 0.018]]
    line = offset.trip_line(table, "oa")
    assert line[63 - 10] == pytest.approx(0.004 - 0.030)


def test_the_trip_line_runs_through_every_measured_point_of_a_side():
    table = straight_table()
    table["points"]["ea"] = [[20, -0.040], [8, -0.010]]
    line = offset.trip_line(table, "ea")
    assert line[63 + 8] == pytest.approx(-0.010)
    assert line[63 + 20] == pytest.approx(-0.040)
    # straight between the points, from code 0 to the first and beyond the last
    assert line[63 + 14] == pytest.approx(-0.025)
    assert line[63 + 4] == pytest.approx(0.004 - 0.007)
    # beyond the last on the chord from code 0: 44 mV over 20 mV of level
    assert line[63 + 30] == pytest.approx(-0.040 - 0.022)
    # the other side keeps the table's gain
    assert line[63 - 10] == pytest.approx(0.004 - 0.020)
    table["level"]["ea"][63 + 20] = table["level"]["ea"][63 + 8]
    with pytest.raises(offset.OffsetError):
        offset.trip_line(table, "ea")


def test_corrected_tables_give_the_measured_residual_at_the_codes():
    table = straight_table()
    codes = {"os_e": 5, "os_o": -3, **{f"trim_{name}": 4 for name in offset.SLICERS}}
    codes["trim_oe"] = -7
    measured = {name: 0.0005 * (k - 2) for k, name in enumerate(offset.SLICERS)}
    moved = offset.corrected(table, codes, measured, {"e": 0.002, "o": -0.003})
    for name in offset.SLICERS:
        trip = moved["trip"][name][codes[f"trim_{name}"] + 63]
        assert trip - moved["summer"][name[0]][codes[f"os_{name[0]}"] + 31] == pytest.approx(measured[name])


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
        if outcome == "op":
            log.write_text("Error: Transient op failed, timestep too small\n"
                           "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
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


def test_a_failed_operating_point_runs_again_with_the_sparse_solver(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["op", "pass"])
    body = f"{offset.INTEGRATION}\nR1 a 0 1k"
    assert offset.run_rules(FakeCorner(tmp_path), "t", body, "deck", 1e-9, offset.SLICER_RULES) == "done"
    assert f" {offset.SOLVER}\n" in calls[0] and f" {offset.SOLVER}\n" not in calls[1] and " sparse\n" in calls[1]
    assert offset.SLICER_RULES[0][0] in calls[1]
    # failing again there, the next rule follows as for a small time step
    calls = fake_runs(monkeypatch, tmp_path, ["op", "op", "pass"])
    assert offset.run_rules(FakeCorner(tmp_path), "t", body, "deck", 1e-9, offset.SLICER_RULES) == "done"
    assert offset.SLICER_RULES[1][0] in calls[2] and f" {offset.SOLVER}\n" in calls[2]


def test_the_slicer_run_takes_its_rule_and_step():
    timeline = offset.plan([({f"{key}_{name}": 0.5 for key in ("in", "cm", "tp", "tn") for name in offset.SLICERS},
                             0.01, 3)])
    body = offset.slicer_deck(timeline, {}, every_slicer({"load": "5k*rfac", "decap": "40f*cfac"}))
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
# Loops, verifying runs and the nominal trim gain
# ----------------------------------------------------------------------------

def fake_slicers(monkeypatch, trips, wrong_first=()):
    """Slicer runs of an ideal loop about each slicer's trip, the first decision wrong for those in wrong_first."""
    decks = []

    def run(corner, title, body, name, end, rules):
        decks.append(body)
        gate = next(row for row in body.split("\n") if row.startswith("Vg_e "))
        steps = [float(value) for value in gate.split("pwl(")[1].rstrip(")").split()[1::2]][2::4]
        text = []
        for row in body.split("\n"):
            if row.startswith("Vin_"):
                slicer, start = row.split()[0][4:], float(row.split("pwl(")[1].split()[1].rstrip(")"))
                level = 0.0
                for k, step in enumerate(steps):
                    down = start + level > trips[slicer]
                    level += -step if down != (k == 0 and slicer in wrong_first) else step
                    text.append(f"w0_{k}_{slicer} = {level:.9e}")
                text.append(f"r0_{slicer} = {level:.9e}")
        return "\n".join(text)
    monkeypatch.setattr(offset, "run_rules", run)
    return decks


LEVELS = {name: {"in": 0.0, "cm": 0.5, "tp": 0.66, "tn": 0.65} for name in offset.SLICERS}


def test_a_loop_at_its_reach_runs_again_from_there_with_the_next(monkeypatch):
    offset.widened.clear()
    trips = {"ea": 0.012, "eb": -0.150, "ee": 0.300, "oa": 0.0005}
    decks = fake_slicers(monkeypatch, trips, wrong_first=("oa",))
    ladder = (offset.FIRST_LOOP, offset.WIDE_LOOP)
    found, bounded = offset.measure(None, {}, LINES, "run", "t", LEVELS, ladder,
                                    {"ea": 0.010, "eb": 0.0, "ee": 0.0, "oa": 0.0})
    resolution = last_step(offset.FIRST_LOOP) * 2
    assert found["ea"] == pytest.approx(0.012, abs=resolution)
    assert found["eb"] == pytest.approx(-0.150, abs=resolution)
    # a wrong first decision that the loop comes back from
    assert found["oa"] == pytest.approx(0.0005, abs=resolution)
    # beyond both loops: a bound at the second's reach from the first's
    assert found["ee"] == pytest.approx(reach(offset.FIRST_LOOP) + reach(offset.WIDE_LOOP), rel=0.01)
    assert bounded == {"ee"}
    assert len(decks) == 2 and "Xs_ea " not in decks[1] and "Xs_eb " in decks[1] and "Xs_oa " not in decks[1]
    assert sorted(offset.widened) == ["run_w1:eb", "run_w1:ee"]
    offset.widened.clear()


def test_a_wrong_first_decision_beyond_the_way_back_runs_again(monkeypatch):
    offset.widened.clear()
    decks = fake_slicers(monkeypatch, {"ob": 0.004}, wrong_first=("ob",))
    found, bounded = offset.measure(None, {}, LINES, "run", "t", LEVELS,
                                    (offset.FIRST_LOOP, offset.WIDER_LOOP), {"ob": 0.0})
    assert len(decks) == 2 and not bounded
    assert found["ob"] == pytest.approx(0.004, abs=2 * last_step(offset.WIDER_LOOP))
    offset.widened.clear()


def test_the_loop_starts_at_the_input_level_plus_its_start(monkeypatch):
    decks = fake_slicers(monkeypatch, {"oa": 0.0231})
    levels = dict(LEVELS, oa=dict(LEVELS["oa"], **{"in": 0.020}))
    found, _ = offset.measure(None, {}, LINES, "run", "t", levels, (offset.FIRST_LOOP,),
                              {"oa": 0.003})
    assert "Vin_oa IN_oa 0 pwl(0.000000e+00 0.023)" in decks[0]
    assert found["oa"] == pytest.approx(0.0031, abs=2 * last_step(offset.FIRST_LOOP))


def fake_operating_points(monkeypatch, trims):
    levels = {"sp_e": 0.52, "sn_e": 0.50, "sp_o": 0.49, "sn_o": 0.51}

    def run(corner, title, lines, values, guess, name):
        return dict(levels) if "front" in name else dict(trims)
    monkeypatch.setattr(offset, "operating_point", run)


def test_a_slicer_keeps_an_earlier_residual_only_while_its_levels_stay(monkeypatch):
    trims = {f"t{side}_{name}": 0.65 for name in offset.SLICERS for side in "pn"}
    fake_operating_points(monkeypatch, trims)
    decks = fake_slicers(monkeypatch, {name: (0.021 if name[0] == "e" else -0.019) for name in offset.SLICERS})
    codes = {"os_e": 0, "os_o": 0, **{f"trim_{name}": 0 for name in offset.SLICERS}}
    own = {"fronts": [{"sp_e": 0.5}] * len(offset.STATES), "trims": dict(trims)}
    library = {sort: {(0, 0): {"trp": 0.65, "trn": 0.65}} for sort in ("data", "error")}
    levels = offset.slicer_levels({"sp_e": 0.52, "sn_e": 0.50, "sp_o": 0.49, "sn_o": 0.51}, trims)
    older = {"residual": {name: 0.003 for name in offset.SLICERS}, "bounded": [],
             "basis": {name: dict(value) for name, value in levels.items()}}
    newer = {"residual": {name: 0.002 for name in offset.SLICERS}, "bounded": ["oe"],
             "basis": {name: dict(value) for name, value in levels.items()}}
    newer["basis"]["eb"]["tp"] += 20e-6
    newer["basis"]["ob"]["in"] -= 5e-6
    newer["basis"]["oe"]["tn"] += 1e-3
    older["basis"]["oe"]["tn"] += 1e-3
    newer["basis"]["ea"]["cm"] += 1e-3
    corner = Corner("tt", "tt", 0.7, 25, {}, "", None, None)
    check = offset.verify(corner, {}, 1, codes, LINES, own, library, "final",
                          (offset.FIRST_LOOP,), [older, newer])
    assert check["again"] == ["oe"]
    # a loop measured again starts at the summer output
    assert "Vin_oe IN_oe 0 pwl(0.000000e+00 -0.02)" in decks[0]
    # the latest run whose levels match: the newer one, or the older one where the newer moved
    assert check["residual"]["ob"] == pytest.approx(0.002)
    assert check["residual"]["eb"] == pytest.approx(0.003) and check["residual"]["ea"] == pytest.approx(0.003)
    assert check["residual"]["oe"] == pytest.approx(0.001, abs=2 * last_step(offset.FIRST_LOOP))
    assert check["bounded"] == [] and len(decks) == 1
    assert check["basis"]["ob"] == newer["basis"]["ob"] and check["basis"]["oe"] == levels["oe"]
    assert check["summer"] == pytest.approx({"e": 0.02, "o": -0.02})
    every = offset.verify(corner, {}, 1, codes, LINES, own, library, "first",
                          (offset.FIRST_LOOP,))
    assert every["again"] == list(offset.SLICERS) and len(decks) == 2


def test_the_slicer_without_mismatch_gives_gains_zero_trips_and_moves(monkeypatch, tmp_path):
    trims = {f"t{side}_{name}": 0.65 for name in offset.SLICERS for side in "pn"}
    dacs = offset.trim_dacs(decapped(SMALL_DAC) + decapped(SMALL_ERROR_DAC))
    for name in ("ea", "ee"):
        for k, cell in enumerate(dacs[offset.kind(name)]["cells"]):
            trims[f"xt_{name}.{cell['node']}"] = 0.1 * (1 + k / 10)
    trims["tp_ee"] = 0.652
    corner = Corner("tt", "tt", 0.7, 25, {"rfac": 1.0}, "", tmp_path / "cells.spice", tmp_path)
    nominal = {"front": [{"sp_e": 0.5, "sn_e": 0.5, "sp_o": 0.5, "sn_o": 0.5}], "trims": trims}
    gain = {"ea": None, "eb": -2.0, "ee": -2.5, "oa": None, "ob": -1.5, "oe": -3.0}
    move = {device: 0.1 * (k + 1) * (-1) ** k for k, device in enumerate(offset.PROBED)}
    assert len(move) == 5
    # codes at which the small DAC's level moves
    monkeypatch.setattr(offset, "GAIN_CODES", {"data": 16, "error": 1})

    def trips(levels, values):
        found = {}
        for slot in levels:
            step = levels[slot]["tp"] - levels[slot]["tn"] - (0.002 if slot[0] == "o" else 0.0)
            found[slot] = 0.004 + (gain.get(slot) or 0.0) * step
        for device in offset.PROBED:
            found[f"e{device}"] += move[device] * values[f"n.xs_e{device}.{device}"]
        return found

    handed = {}

    def run(corner, values, lines, name, title, levels, ladder, starts):
        assert set(starts) == set(levels) == set(lines) and all(values[key] == offset.PROBE for key in values)
        handed.update(levels=levels, lines=lines)
        return trips(levels, values), set()
    monkeypatch.setattr(offset, "measure", run)
    found = offset.nominal_slicer(corner, dacs, nominal)
    assert found["gain"]["data"] == pytest.approx({"positive": -2.0, "negative": -2.5})
    assert found["gain"]["error"] == pytest.approx({"positive": -1.5, "negative": -3.0})
    assert found["zero"]["data"] == pytest.approx({"trip": 0.004, "level": 0.0})
    assert found["zero"]["error"] == pytest.approx({"trip": 0.004, "level": 0.002})
    assert found["move"] == pytest.approx(move)

    # the error slots take xt_ee's levels, moved on its 12.5 kohm loads and behind them
    for slot, line in handed["lines"].items():
        assert line == dacs["error" if slot[0] == "o" else "data"]["line"]
    moved = 12.5e3 * 0.11 / 1.28e6
    assert (handed["levels"]["ob"]["tp"], handed["levels"]["ob"]["tn"]) == pytest.approx((0.652 - moved, 0.65 + moved))
    moved = 5e3 * 0.13 / 160e3
    assert (handed["levels"]["eb"]["tp"], handed["levels"]["eb"]["tn"]) == pytest.approx((0.65 - moved, 0.65 + moved))

    monkeypatch.setattr(offset, "measure", lambda *args: (trips(args[5], args[1]), {"eb"}))
    with pytest.raises(offset.OffsetError):
        offset.nominal_slicer(corner, dacs, nominal)
    gain["ob"] = 1.5
    monkeypatch.setattr(offset, "measure", run)
    with pytest.raises(offset.OffsetError):
        offset.nominal_slicer(corner, dacs, nominal)


def test_the_start_of_the_trip_at_code_0_follows_the_draws_and_the_trim_level():
    slicer = {"zero": {"data": {"trip": 0.001, "level": 0.002}, "error": {"trip": -0.002, "level": 0.0}},
              "gain": {"data": {"positive": -2.0, "negative": -2.2}, "error": {"positive": -3.0, "negative": -3.0}},
              "move": {"n7": -3.0, "n2": -1.0}}
    # each pair's second device moves the trip the other way
    values = {"n.xs_ob.n7": 0.010, "n.xs_ob.n8": -0.005, "n.xs_ob.n3": 0.002, "n.xs_oa.n7": 0.5}
    assert offset.zero_start(slicer, values, "ob", 0.004) == pytest.approx(0.001 - 2.1 * 0.002 - 0.045 + 0.002)
    assert offset.zero_start(slicer, values, "ee", 0.001) == pytest.approx(-0.002 - 0.003)
    assert offset.zero_start(slicer, {}, "ea", 0.002) == pytest.approx(0.001)


def fake_library(sign_level):
    """Library of a DAC whose decoder line t1 is set from one segment, c0b is bit 0 inverted, side moves 1 mV a code."""
    library = {"data": {}, "error": {}}
    for sign, magnitude in offset.TRIM_STATES:
        levels = {}
        for letter in "de":
            levels[f"xl_{letter}.t1"] = 0.7 if magnitude >= offset.SEGMENT else 0.0
            levels[f"xl_{letter}.c0b"] = 0.0 if magnitude & 1 else 0.7
            levels[f"xl_{letter}.side"] = 0.6 + 0.001 * magnitude + sign_level * sign
            levels[f"tp_{letter}"] = 0.65 - 0.001 * magnitude * (1 - 2 * sign)
            levels[f"tn_{letter}"] = 0.65 + 0.001 * magnitude * (1 - 2 * sign)
        levels["trim_l6"] = 0.7 * sign
        for sort, found in offset.library_state(levels).items():
            library[sort][(sign, magnitude)] = found
    return library


def test_the_library_gives_each_kind_at_each_state():
    library = fake_library(0.05)
    assert len(library["data"]) == len(offset.TRIM_STATES) == 22
    assert library["error"][(1, 16)] == pytest.approx({"t1": 0.7, "c0b": 0.7, "side": 0.666, "trp": 0.666,
                                                        "trn": 0.634})
    with pytest.raises(KeyError):
        offset.library_state({"xl_d.t1": 0.0})
    deck = "\n".join(offset.library_deck((1, 13), 0.7))
    kinds = {line.split()[0]: line.split()[-3:] for line in offset.library_deck((1, 13), 0.7) if line.startswith("Xl_")}
    assert "Xl_d TP_d TN_d trim_l6 trim_l5" in deck
    assert kinds == {"Xl_d": ["VDDD", "VSSD", "trim_dac"], "Xl_e": ["VDDD", "VSSD", "trim_dac_err"]}
    assert "trim_l0 NB_DAC VDDD" in deck and "trim_l0 NB_ERR VDDD" in deck
    assert "Vtrim_l6 trim_l6 0 0.7" in deck and "Vtrim_l3 trim_l3 0 0.7" in deck and "Vtrim_l1 trim_l1 0 0" in deck


def test_the_trim_guess_builds_each_code_from_its_segments_and_bits():
    library = fake_library(0.05)
    own = {"xt_ea.t1": 0.0, "xt_ea.c0b": 0.7, "xt_ea.side": 0.601, "tp_ea": 0.652, "tn_ea": 0.649, "trim_ea0": 0.0,
           "nb_dac": 0.3}
    codes = {f"trim_{name}": 0 for name in offset.SLICERS}
    codes.update(trim_ea=13, trim_ee=-9)
    guess = offset.trim_guess(library, own, codes)
    assert guess["xt_ea.t1"] == pytest.approx(0.7)
    assert guess["xt_ea.c0b"] == pytest.approx(0.0)
    # 8 + 4 + 1 codes on the seed's own offset of 1 mV
    assert guess["xt_ea.side"] == pytest.approx(0.614)
    assert guess["tp_ea"] == pytest.approx(0.652 - 0.013)
    assert guess["tn_ea"] == pytest.approx(0.649 + 0.013)
    assert guess["xt_ee.side"] == pytest.approx(0.6 + 0.009 + 0.05)
    assert guess["xt_ee.c0b"] == pytest.approx(0.0) and guess["xt_ee.t1"] == pytest.approx(0.7)
    assert guess["nb_dac"] == 0.3 and "trim_ea0" not in guess
    assert guess["xt_ob.t1"] == pytest.approx(0.0) and guess["xt_ob.c0b"] == pytest.approx(0.7)


def test_trim_outputs_read_each_cells_current_from_its_resistor():
    cells, loads = offset.trim_cells(SMALL_DAC, "trim_dac")
    levels = {"tp_ea": 0.600, "tn_ea": 0.598, "xt_ea.ua0": 1.28, "xt_ea.ub0": 1.408, "xt_ea.uat1": 1.28,
              "xt_ea.ubt2": 1.344}
    outputs = offset.trim_outputs(levels, "ea", cells, loads, 1.0)
    assert outputs[0] == pytest.approx((0.600, 0.598))
    assert outputs[1] == pytest.approx((0.600 - 5e3 * 1.1e-6, 0.598 + 5e3 * 1.1e-6))
    assert outputs[-1] == pytest.approx((0.600 + 5e3 * 1.0e-6, 0.598 - 5e3 * 1.0e-6))
    with pytest.raises(KeyError):
        offset.trim_outputs({"tp_ea": 0.6, "tn_ea": 0.6}, "ea", cells, loads, 1.0)


@pytest.mark.parametrize("error_load, ratio", [("12.5k", 2.5), ("2k", 0.4)])
@pytest.mark.parametrize("error_first", [False, True])
def test_each_kind_moves_its_outputs_on_its_own_loads(error_load, ratio, error_first):
    error = decapped(SMALL_ERROR_DAC.replace("'12.5k*rfac'", f"'{error_load}*rfac'"))
    dacs = offset.trim_dacs(error + decapped(SMALL_DAC) if error_first else decapped(SMALL_DAC) + error)
    assert dacs["data"]["loads"] == {"trp": "'5k*rfac'", "trn": "'5k*rfac'"}
    assert dacs["error"]["loads"] == {"trp": f"'{error_load}*rfac'", "trn": f"'{error_load}*rfac'"}
    # the same cell currents in both: 1.0, 1.1, 8.0 and 8.4 uA
    levels = {}
    for name in ("ea", "ee"):
        levels.update({f"tp_{name}": 0.600, f"tn_{name}": 0.598, f"xt_{name}.ua0": 1.28, f"xt_{name}.ub0": 1.408,
                       f"xt_{name}.uat1": 1.28, f"xt_{name}.ubt2": 1.344})
    data = offset.trim_outputs(levels, "ea", dacs["data"]["cells"], dacs["data"]["loads"], 1.1)
    found = offset.trim_outputs(levels, "ee", dacs["error"]["cells"], dacs["error"]["loads"], 1.1)
    assert data[1] == pytest.approx((0.600 - 5e3 * 1.1e-6, 0.598 + 5e3 * 1.1e-6))
    for code in (1, -1, 8, 17, -17, 63, -63):
        for side, zero in enumerate((0.600, 0.598)):
            assert abs(data[code][side] - zero) > 1e-4 or code == 8
            assert found[code][side] - zero == pytest.approx(ratio * (data[code][side] - zero), abs=1e-12)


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
