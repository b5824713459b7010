# ============================================================================
# test_block_values.py   data trim step of a sign-off run
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import block_values  # noqa: E402


def folder(tmp_path, steps):
    for corner, text in steps.items():
        log = tmp_path / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"eye_height_mv = 250.0\n{text}\nfit_cpu_s = 60\n")
    return tmp_path


def test_the_step_at_tt_is_judged_and_the_others_stated(tmp_path):
    out = folder(tmp_path, {"tt": "trim_step_mv = 1.52862", "ss": "trim_step_mv = 1.9", "ff": "trim_step_mv = 1.2"})
    steps, met = block_values.judge(out)
    assert steps == {"tt": 1.52862, "ss": 1.9, "ff": 1.2}
    assert met


@pytest.mark.parametrize("value, met", [(1.36, True), (1.64, True), (1.34, False), (1.66, False), (0.75, False),
                                        (3.0, False), (2.85066, False)])
def test_the_tolerance_is_ten_percent_either_way(tmp_path, value, met):
    out = folder(tmp_path, {"tt": f"trim_step_mv = {value}", "ss": "trim_step_mv = 1.5", "ff": "trim_step_mv = 1.5"})
    assert block_values.judge(out)[1] is met


def test_a_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(block_values.BlockValueError):
        block_values.judge(folder(tmp_path / "a", {"tt": "trim_step_mv = 1.5", "ss": "trim_step_mv = 1.5"}))
    with pytest.raises(block_values.BlockValueError):
        block_values.judge(folder(tmp_path / "b", {"tt": "error_trim_step_mv = 1.5", "ss": "trim_step_mv = 1.5",
                                                   "ff": "trim_step_mv = 1.5"}))
    with pytest.raises(block_values.BlockValueError):
        block_values.judge(folder(tmp_path / "c", {"tt": "trim_step_mv = nan", "ss": "trim_step_mv = 1.5",
                                                   "ff": "trim_step_mv = 1.5"}))
    with pytest.raises(block_values.BlockValueError):
        block_values.judge(folder(tmp_path / "d", {"tt": "trim_step_mv = 1.5x", "ss": "trim_step_mv = 1.5",
                                                   "ff": "trim_step_mv = 1.5"}))


def test_the_command_line_fails_on_a_missed_step(tmp_path, monkeypatch, capsys):
    out = folder(tmp_path, {"tt": "trim_step_mv = 2.85066", "ss": "trim_step_mv = 3.4", "ff": "trim_step_mv = 2.5"})
    monkeypatch.setattr(sys, "argv", ["block_values.py", str(out)])
    assert block_values.main() == 1
    assert "MISSED" in capsys.readouterr().out
