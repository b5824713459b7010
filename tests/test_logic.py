# ============================================================================
# test_logic.py   clock grid and threshold reference of the logic bench
# ============================================================================

import sys
from pathlib import Path

import pytest

# behind the project's model package, which benches/model.py would hide
BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.append(str(BENCHES / "cocotb"))
sys.path.append(str(BENCHES))

import logic
from rxbench import GRID_CYCLES, GRID_PS, edge_ps

PARAMS = {"slicer":  {"data_step": 1.5e-3, "error_step": 3.5e-3, "data_zero": 1e-3, "error_zero": 1e-3},
          "tap_dac": {"h2_lsb": 1.5e-3, "h2_lsb_d_low": 1.5e-3, "offset_lsb": 3e-3}}
CODES = {"trim_ea": 5, "trim_eb": -7, "trim_ee": 40, "trim_oa": 4, "trim_ob": -6, "trim_oe": 39,
         "h2_e": 1, "h2_o": 0, "os_e": -1, "os_o": 2}


# ----------------------------------------------------------------------------
# CK1G75 on the 1 ps grid
# ----------------------------------------------------------------------------

def test_edges_average_to_1g75():
    rises = [edge_ps(k) for k in range(7 * 100 + 1)]
    assert rises[-1] - rises[0] == 100 * GRID_PS
    assert {b - a for a, b in zip(rises, rises[1:])} == {571, 572}
    assert GRID_PS / GRID_CYCLES == pytest.approx(1e12 / 1.75e9)


def test_falling_edges_between_rising_edges():
    for k in range(50):
        assert edge_ps(k) < edge_ps(k, 1) < edge_ps(k + 1)
        assert abs((edge_ps(k, 1) - edge_ps(k)) - (edge_ps(k + 1) - edge_ps(k, 1))) <= 1


# ----------------------------------------------------------------------------
# Data thresholds about the idle level
# ----------------------------------------------------------------------------

def test_thresholds_above_idle_level():
    found = logic.data_thresholds(PARAMS, CODES, lambda level: level)

    # a negative offset code raises the idle level by its LSB
    assert found["ea"] == pytest.approx(1e-3 + 5 * 1.5e-3 - 3e-3)
    assert found["eb"] == pytest.approx(1e-3 - 7 * 1.5e-3 - 3e-3)
    assert found["oa"] == pytest.approx(1e-3 + 4 * 1.5e-3 + 6e-3)
    assert found["ob"] == pytest.approx(1e-3 - 6 * 1.5e-3 + 6e-3)


def test_thresholds_follow_output_curve():
    found = logic.data_thresholds(PARAMS, dict(CODES, os_e=-2), lambda level: 0.5 * level)
    assert found["ea"] == pytest.approx(1e-3 + 5 * 1.5e-3 - 3e-3)
