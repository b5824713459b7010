# ============================================================================
# test_run_times.py   wall time of each sign-off run
# ============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times  # noqa: E402


def run_folder(out, parts, started, ended, text=""):
    folder = out.joinpath(*parts[:-1])
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{parts[-1]}.cmd", folder / parts[-1]
    command.write_text("cd . && run\n")
    log.write_text(text)
    os.utime(command, (started, started))
    os.utime(log, (ended, ended))


def sign_off(tmp_path):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "report.json").write_text("{}")
    return tmp_path


def test_each_run_is_timed_from_its_command_to_its_log_longest_first(tmp_path):
    out = sign_off(tmp_path)
    run_folder(out, ("spec", "model", "tt", "command.log"), 1000, 1300, "bench_cpu_s = 290.5\n")
    run_folder(out, ("spec", "lane", "ss_wload_2", "command.log"), 1000, 3400)
    run_folder(out, ("spec", "ctle", "ff", "run.log"), 1000, 1012)
    run_folder(out, ("faults", "sslms_h2_inverted", "run.log"), 5000, 5600)
    rows = run_times.table(out)
    assert [(row[1], row[2], row[3]) for row in rows] == [
        ("lane", "ss_wload_2", 2400), ("sslms_h2_inverted", "every corner", 600), ("model", "tt", 300),
        ("ctle", "ff", 12)]
    assert rows[0][0] == "bench" and rows[1][0] == "fault"
    assert rows[2][4] == 290.5 and rows[0][4] is None


def test_unequal_runs_sort_the_same_in_either_order(tmp_path):
    for first, second in ((100, 200), (200, 100)):
        out = sign_off(tmp_path / f"{first}")
        run_folder(out, ("spec", "offset", "tt", "command.log"), 0, first)
        run_folder(out, ("spec", "offset", "ff", "command.log"), 0, second)
        assert [row[3] for row in run_times.table(out)] == [200, 100]


def test_the_last_printed_cpu_figure_is_taken(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("bench_cpu_s = 10\nbench_cpu_s = 25.5\n")
    assert run_times.cpu_seconds(log) == 25.5


def test_a_run_without_its_log_or_a_folder_without_a_report_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.table(tmp_path)
    out = sign_off(tmp_path)
    with pytest.raises(run_times.TimesError):
        run_times.table(out)
    run_folder(out, ("spec", "model", "ss", "command.log"), 0, 10)
    (out / "spec/model/ss/command.log").unlink()
    with pytest.raises(run_times.TimesError):
        run_times.table(out)


def test_a_garbled_cpu_figure_or_a_log_older_than_its_command_fails(tmp_path):
    out = sign_off(tmp_path)
    run_folder(out, ("spec", "model", "tt", "command.log"), 0, 10, "bench_cpu_s = failed\n")
    with pytest.raises(run_times.TimesError):
        run_times.table(out)
    out = sign_off(tmp_path / "older")
    run_folder(out, ("spec", "model", "tt", "command.log"), 50, 10)
    with pytest.raises(run_times.TimesError):
        run_times.table(out)
