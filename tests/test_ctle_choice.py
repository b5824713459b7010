# ============================================================================
# test_ctle_choice.py   CTLE netlist scaling and the grid's choice
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import ctle_choice  # noqa: E402
from ctle_choice import NetlistError, Setting, choose, ranked, scaled_ctle  # noqa: E402

CTLE = """\
** sch_path: cells/ctle.sch
.subckt ctle INP INN OUTP OUTN NB VDD VSS
N1 OUTN INP SP VSS nmos_lvt nfin=240 l=20n
N2 OUTP INN SN VSS nmos_lvt nfin=240 l=20n
R1 VDD OUTP '135*rfac' m=1
R3 SP SN '470*rfac' m=1
C1 SP SN '220f*cfac' m=1
Cw_SP SP VSS 'cwire*cfac' m=1
Cw_SN SN VSS 'cwire*cfac' m=1
.ends
"""


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

def test_scaled_ctle_known_answer():
    text, rs, cs = scaled_ctle(CTLE, Setting(0.85, 1.5))
    assert "R3 SP SN '399.5*rfac' m=1" in text.split("\n")
    assert "C1 SP SN '330f*cfac' m=1" in text.split("\n")
    assert rs == pytest.approx(399.5)
    assert cs == pytest.approx(330e-15)
    changed = [pair for pair in zip(CTLE.split("\n"), text.split("\n")) if pair[0] != pair[1]]
    assert len(changed) == 2


def test_present_setting_leaves_the_netlist_as_it_is():
    text, rs, cs = scaled_ctle(CTLE, Setting(1.0, 1.0))
    assert text == CTLE
    assert (rs, cs) == (pytest.approx(470.0), pytest.approx(220e-15))


def test_nodes_in_either_order():
    text, rs, _ = scaled_ctle(CTLE.replace("R3 SP SN", "R3 SN SP"), Setting(2.0, 1.0))
    assert "R3 SN SP '940*rfac' m=1" in text
    assert rs == pytest.approx(940.0)


@pytest.mark.parametrize("old, new", [
    ("C1 SP SN '220f*cfac' m=1\n", ""),                                   # no capacitor
    ("R3 SP SN '470*rfac'", "R3 SP VSS '470*rfac'"),                      # no resistor across the sources
    ("'220f*cfac'", "'220f*rfac'"),                                       # wrong corner factor
    ("'470*rfac'", "'4x70*rfac'"),                                        # garbled number
    ("'220f*cfac'", "'220meg*cfac'"),                                     # unknown unit
    ("R1 VDD OUTP", "R1 SP SN"),                                          # two resistors across the sources
    (".subckt ctle", ".subckt summer"),                                   # not the CTLE
])
def test_unreadable_degeneration_fails(old, new):
    assert old in CTLE
    with pytest.raises(NetlistError):
        scaled_ctle(CTLE.replace(old, new), Setting(1.2, 0.75))


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        scaled_ctle("", Setting(1.0, 1.0))


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def row(rs_scale, cs_scale, eye_mv, peaking_db=8.0):
    return {"rs_scale": rs_scale, "cs_scale": cs_scale, "eye_mv": eye_mv, "peaking_db": peaking_db}


ROWS = [row(0.7, 0.5, 240.0), row(1.0, 1.0, 250.0), row(1.4, 2.0, 262.0, 9.5), row(1.2, 1.5, 255.0)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_widest_eye_ranks_first_in_either_order(rows):
    order = [(r["rs_scale"], r["cs_scale"]) for r in ranked(rows)]
    assert order == [(1.4, 2.0), (1.2, 1.5), (1.0, 1.0), (0.7, 0.5)]


@pytest.mark.parametrize("rows", [[row(1.4, 1.0, 250.0), row(0.85, 1.0, 250.0)],
                                  [row(0.85, 1.0, 250.0), row(1.4, 1.0, 250.0)]])
def test_equal_eyes_go_to_the_smaller_change(rows):
    assert ranked(rows)[0]["rs_scale"] == 0.85


def test_ranking_needs_rows_and_numbers():
    with pytest.raises(ValueError):
        ranked([])
    with pytest.raises(ValueError):
        ranked([row(1.0, 1.0, float("nan"))])


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_choice_moves_down_when_ff_peaking_falls_short(rows):
    checked = []

    def check(setting):
        checked.append(setting)
        return {"peaking_db": 5.2 if setting == Setting(1.4, 2.0) else 7.1, "dc_gain_db": -6.3}

    chosen, checks = choose(rows, check)
    assert (chosen["rs_scale"], chosen["cs_scale"]) == (1.2, 1.5)
    assert checked == [Setting(1.4, 2.0), Setting(1.2, 1.5)]
    assert [result["peaking_db"] for _, result in checks] == [5.2, 7.1]


def test_choice_checks_the_widest_even_when_short_at_ss(monkeypatch):
    monkeypatch.setattr(ctle_choice, "MAX_CHECKS", 2)
    rows = [row(1.4, 2.0, 262.0, 5.5), row(0.7, 0.5, 255.0, 5.0), row(1.0, 1.0, 250.0, 8.0)]
    chosen, checks = choose(rows, lambda setting: {"peaking_db": 9.0, "dc_gain_db": -6.0})
    assert [(r["rs_scale"], r["cs_scale"]) for r, _ in checks] == [(1.4, 2.0), (1.0, 1.0)]
    assert chosen["rs_scale"] == 1.0


def test_choice_gives_none_when_nothing_passes(monkeypatch):
    monkeypatch.setattr(ctle_choice, "MAX_CHECKS", 2)
    chosen, checks = choose(ROWS, lambda setting: {"peaking_db": 4.0, "dc_gain_db": -6.0})
    assert chosen is None
    assert len(checks) == 2


# ----------------------------------------------------------------------------
# Fit quality
# ----------------------------------------------------------------------------

def fitted(rs_scale, cs_scale, error):
    return dict(row(rs_scale, cs_scale, 250.0), ctle_fit_error=error)


def test_poor_ctle_fits_are_left_out():
    rows = [fitted(0.7, 0.5, 1.01), fitted(1.0, 1.0, 0.004), fitted(1.4, 0.5, 0.05)]
    kept = ctle_choice.trusted(rows)
    assert [(r["rs_scale"], r["cs_scale"]) for r in kept] == [(1.0, 1.0), (1.4, 0.5)]


@pytest.mark.parametrize("rows", [
    [fitted(1.0, 1.0, 0.9)],                                              # nothing within the limit
    [row(1.0, 1.0, 250.0)],                                               # no fit error recorded
    [fitted(1.0, 1.0, float("nan"))],
    [fitted(1.0, 1.0, "0.01")],
])
def test_missing_or_garbled_fit_error_fails(rows):
    with pytest.raises(ValueError):
        ctle_choice.trusted(rows)
