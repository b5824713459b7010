# ============================================================================
# test_slicer_sensitivity.py   one-device trip moves of the slicer
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import slicer_sensitivity as sensitivity  # noqa: E402

NETLIST = """
.subckt slicer INP INN TRP TRN CK QP QN VDD VSS
N1 TAIL CK VSS VSS nmos_lvt nfin=4 l=20n
N2 XN INP TAIL VSS nmos_lvt nfin=8 l=20n
NP1 OUTN OUTP VDD VDD pmos_lvt nfin=2 l=20n
.ends
"""


def test_the_devices_are_the_slicers_transistors_in_order():
    assert sensitivity.slicer_devices(NETLIST) == ["n1", "n2", "np1"]


def test_a_netlist_without_a_slicer_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.slicer_devices(NETLIST.replace("slicer", "other"))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.slicer_devices(".subckt slicer A B\nR1 A B 1k\n.ends\n")


def test_each_move_is_against_the_slicer_without_a_draw():
    trips = {"e_nominal": 1e-3, "e_n1": 1e-3, "e_n2": -9e-3, "e_np1": 4e-3}
    found = sensitivity.moves(trips, ["n1", "n2", "np1"])
    assert found["n1"] == pytest.approx(0.0)
    assert found["n2"] == pytest.approx(-10e-3)
    assert found["np1"] == pytest.approx(3e-3)


def test_a_missing_or_garbled_trip_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.moves({"e_n1": 0.0}, ["n1"])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.moves({"e_nominal": 0.0}, ["n1"])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.moves({"e_nominal": 0.0, "e_n1": float("nan")}, ["n1"])


def test_the_root_sum_of_squares_and_the_table():
    found = {"n2": -10e-3, "n3": 10e-3, "n7": -3e-3, "np1": 4e-3}
    assert sensitivity.rss(found.values()) == pytest.approx(15.0e-3, abs=1e-9)
    rows = sensitivity.table(found).split("\n")
    assert rows[2] in ("| N2 | -10.00 |", "| N3 | +10.00 |")
    assert rows[4] == "| NP1 | +4.00 |"
    assert rows[5] == "| N7 | -3.00 |"
    assert rows[-1] == "| root sum of squares | 15.00 |"


def test_every_device_and_range_code_has_a_slicer_with_its_start():
    found = sensitivity.slots(["n1", "n2"])
    assert found["e_n1"] == ("data", 0, 0.0) and found["e_n2"] == ("data", 0, 0.0)
    assert found["e_nominal"] == ("data", 0, 0.0)
    assert found["e_plus"][1] == 1 and found["e_minus"][1] == -1
    assert found["e_data63"] == ("data", 63, pytest.approx(63 * 1.5e-3))
    assert found["e_error32"] == ("error", 32, pytest.approx(32 * 3.9e-3))
    assert found["e_eminus"] == ("error", -1, 0.0)


def test_each_slicer_sits_behind_its_own_kind_of_trim_dac():
    dacs = {"data": {"line": {"load": "9k*rfac", "decap": "20f"}},
            "error": {"line": {"load": "22.5k*rfac", "decap": "20f"}}}
    found = sensitivity.slot_lines(sensitivity.slots(["n1"]), dacs)
    for name in ("e_nominal", "e_plus", "e_minus", "e_data63", "e_n1"):
        assert found[name]["load"] == "9k*rfac"
    for name in ("e_error", "e_eplus", "e_eminus", "e_error16", "e_error63"):
        assert found[name]["load"] == "22.5k*rfac"
