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
    lane_folder(out, {run: (0.5, 0.5) for run in EVERY_RUN})
    pending = tmp_path / "pending"
    pending.write_text("bantra:spec:flow_derate  not built\n")
    monkeypatch.setattr(sys, "argv", ["block_values.py", str(out), "--pending", str(pending)])
    assert block_values.main() == 1
    assert "1.5 within 10% at tt MISSED" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# h1 placement
# ----------------------------------------------------------------------------

def lane_folder(tmp_path, misses):
    """A sign-off folder with lane runs printing (even, odd) misses in data steps, keyed 'bench point'."""
    for run, (even, odd) in misses.items():
        bench, point = run.split()
        log = tmp_path / "spec" / bench / point / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"h1_even_measured_mv = 6.5\nh1_even_miss_steps = {even}\nh1_odd_miss_steps = {odd}\n"
                       "bench_cpu_s = 1400\n")
    return tmp_path


EVERY_RUN = ("lane tt", "lane ss", "lane ff", "lane ss_wload_2", "lane16 tt")


def test_every_lane_run_and_phase_is_judged(tmp_path):
    out = lane_folder(tmp_path, {run: (0.6, 1.3) for run in EVERY_RUN})
    misses, met = block_values.h1_misses(out)
    assert set(misses) == set(EVERY_RUN) and misses["lane ss"] == (0.6, 1.3)
    assert met


@pytest.mark.parametrize("even, odd", [(2.19, 1.1), (1.1, 2.19)])
def test_a_miss_in_either_phase_of_any_run_counts(tmp_path, even, odd):
    misses = {run: (0.5, 0.5) for run in EVERY_RUN}
    misses["lane ss_wload_2"] = (even, odd)
    assert not block_values.h1_misses(lane_folder(tmp_path, misses))[1]


@pytest.mark.parametrize("value, met", [(2.0, True), (2.01, False)])
def test_the_limit_is_two_data_steps(tmp_path, value, met):
    misses = {run: (0.5, value) for run in EVERY_RUN}
    assert block_values.h1_misses(lane_folder(tmp_path, misses))[1] is met


@pytest.mark.parametrize("absent", ["lane ff", "lane16 tt"])
def test_a_missing_lane_run_fails(tmp_path, absent):
    misses = {run: (0.5, 0.5) for run in EVERY_RUN if run != absent}
    with pytest.raises(block_values.BlockValueError, match="no lane"):
        block_values.h1_misses(lane_folder(tmp_path, misses))


@pytest.mark.parametrize("text", ["0.5x", "nan", ""])
def test_a_garbled_miss_fails(tmp_path, text):
    out = lane_folder(tmp_path, {run: (0.5, 0.5) for run in EVERY_RUN})
    log = out / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("h1_odd_miss_steps = 0.5", f"h1_odd_miss_steps = {text}"))
    with pytest.raises(block_values.BlockValueError):
        block_values.h1_misses(out)


def test_the_pending_item_is_read_by_its_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# h1_placement in a comment\nbantra:spec:flow_derate  not built\n"
                       "h1_placement_old  another key\n")
    assert not block_values.listed(pending, "h1_placement")
    pending.write_text(pending.read_text() + "h1_placement     6.16 mV against 8.97 mV placed\n")
    assert block_values.listed(pending, "h1_placement")
    with pytest.raises(block_values.BlockValueError):
        block_values.listed(tmp_path / "absent", "h1_placement")


@pytest.mark.parametrize("met, open_item, status", [(True, False, 0), (True, True, 1), (False, True, 0),
                                                    (False, False, 1)])
def test_a_miss_passes_only_while_listed_and_a_listed_item_must_miss(met, open_item, status):
    assert block_values.h1_verdict(met, open_item)[0] == status


def test_the_command_line_fails_on_an_unlisted_h1_miss(tmp_path, monkeypatch, capsys):
    out = folder(tmp_path, {"tt": "trim_step_mv = 1.5", "ss": "trim_step_mv = 1.8", "ff": "trim_step_mv = 1.3"})
    misses = {run: (0.5, 0.5) for run in EVERY_RUN}
    misses["lane ff"] = (2.19, 1.10)
    lane_folder(out, misses)
    pending = tmp_path / "pending"
    pending.write_text("bantra:spec:flow_derate  not built\n")
    monkeypatch.setattr(sys, "argv", ["block_values.py", str(out), "--pending", str(pending)])
    assert block_values.main() == 1
    assert "lane ff 2.19 / 1.10" in capsys.readouterr().out
    pending.write_text("h1_placement  the even phase at ff misses\n")
    assert block_values.main() == 0
