# ============================================================================
# test_flow_reports.py   slack, derate and routing figures of the flow
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow_reports import (FlowReportError, corner_slacks, derate_percent,  # noqa: E402
                                  design_size, route_violations, worst_slacks)

CASES = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------


def test_corner_slacks_take_the_worst_group():
    slacks = corner_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks == {"slow": {"max": 12.5, "min": 16.75}, "fast": {"max": 95.0, "min": 8.25}}


def test_setup_from_slow_and_hold_from_fast():
    assert worst_slacks(CASES / "flow_corner_slack.rpt") == (12.5, 8.25)


def test_setup_from_fast_and_hold_from_slow():
    slacks = corner_slacks(CASES / "flow_corner_slack_swapped.rpt")
    assert slacks["fast"]["max"] == 12.5 and slacks["slow"]["min"] == 8.25
    assert worst_slacks(CASES / "flow_corner_slack_swapped.rpt") == (12.5, 8.25)


def test_missing_corner_raises():
    with pytest.raises(FlowReportError, match="fast"):
        worst_slacks(CASES / "flow_corner_slack_one_corner.rpt")


def test_garbled_slack_raises():
    with pytest.raises(FlowReportError, match="16.7S"):
        worst_slacks(CASES / "flow_corner_slack_garbled.rpt")


def test_missing_slack_report_raises(tmp_path):
    with pytest.raises(FlowReportError, match="no such report"):
        worst_slacks(tmp_path / "6_corner_slack.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    with pytest.raises(FlowReportError, match="empty"):
        worst_slacks(empty)

# ----------------------------------------------------------------------------
# Timing derate
# ----------------------------------------------------------------------------


def test_global_derate_covers_cells_and_nets():
    assert derate_percent(CASES / "flow_final.sdc") == pytest.approx(5.0)


def test_least_of_cell_and_net_early_and_late():
    assert derate_percent(CASES / "flow_final_split.sdc") == pytest.approx(3.0)


def test_smaller_instance_derate_lowers_the_figure():
    assert derate_percent(CASES / "flow_final_instance.sdc") == pytest.approx(2.0)


def test_dropped_derate_reads_zero():
    assert derate_percent(CASES / "flow_final_no_derate.sdc") == 0.0
    assert derate_percent(CASES / "flow_final_late_only.sdc") == 0.0


def test_derate_the_wrong_way_reads_below_zero(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n")
    assert derate_percent(sdc) == pytest.approx(-5.0)


def test_garbled_or_missing_sdc_raises(tmp_path):
    with pytest.raises(FlowReportError, match="1,05"):
        derate_percent(CASES / "flow_final_garbled.sdc")
    with pytest.raises(FlowReportError, match="no such report"):
        derate_percent(tmp_path / "6_final.sdc")

# ----------------------------------------------------------------------------
# Routing and design metrics
# ----------------------------------------------------------------------------


def test_route_violations_after_the_last_iteration():
    assert route_violations(CASES / "flow_route.json") == (3, 2)


def test_garbled_or_short_route_metrics_raise(tmp_path):
    with pytest.raises(FlowReportError, match="drc_errors"):
        route_violations(CASES / "flow_route_garbled.json")
    with pytest.raises(FlowReportError, match="antenna"):
        route_violations(CASES / "flow_route_no_antenna.json")
    broken = tmp_path / "5_2_route.json"
    broken.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowReportError, match="not JSON"):
        route_violations(broken)


def test_design_size():
    assert design_size(CASES / "flow_report.json") == (11488, pytest.approx(2367.21))
    with pytest.raises(FlowReportError, match="no metric"):
        design_size(CASES / "flow_route.json")
