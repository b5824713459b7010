# ============================================================================
# test_crossed.py   Tests of the crossed-corner log reading and budgets
# ============================================================================

import os
import re
import subprocess
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossed
from lanelib import ROOT, SOLVER, SimulationError

BENCH = """\
Bantra bench probe
.param vdd=0.70
.param period = 142.857p
.meas tran delay_ps param='(t1 - t0)*1e12'
.meas tran edge trig v(a) val=0.1 rise=1 targ v(a) val=0.6 rise=1
.control
foreach code 1 -1 63
  meas tran tedge when v(ck)=0.35 rise=3
  echo "trip_mv_p$&m = $&trip"
end
echo "lsb_s{$s}_mv = $&lsb"
echo "bit_errors = $&errors"
.endc
.end
"""

LOG = """\
Circuit: * probe at ss_cold
tedge               =  1.100000e-10
trip_mv_p1 = 1.792
tedge               =  1.100000e-10
trip_mv_p63 = 119.673
lsb_s0_mv = -1.50854
lsb_s1_mv = 1.50854
bit_errors = 0
No. of Data Rows : 6724
delay_ps            =  2.62988e+01
edge                =  1.068747e-11 targ=  2.980407e-09 trig=  2.969720e-09
Total analysis time (seconds) = 108.615
"""

KNOWN = {"trip_mv_p1": 1.792, "trip_mv_p63": 119.673, "lsb_s0_mv": -1.50854, "lsb_s1_mv": 1.50854,
         "bit_errors": 0.0, "delay_ps": 26.2988, "edge": 1.068747e-11}


def read(log=LOG, may_fail=()):
    return crossed.figures(log, crossed.declared(BENCH), may_fail)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_declared_names_of_the_ctle_bench():
    patterns = crossed.declared((ROOT / "benches/ctle.sp").read_text())
    assert patterns == ["out_cm_v", "peaking_db", "dc_gain_db", "peak_freq_ghz"]


def test_body_drops_the_bench_supply_and_keeps_its_own_parameters(tmp_path):
    bench = tmp_path / "probe.sp"
    bench.write_text(BENCH)
    body = crossed.body(bench)
    assert ".param vdd" not in body
    assert ".param period = 142.857p" in body


def test_header_of_a_crossing():
    header = crossed.header(crossed.CORNERS["ff_hot"])
    assert "7nm_FF.pm" in header
    for line in (".temp 105", ".param vdd=0.665", ".param rfac=0.85", ".param cfac=0.9", ".param wload=1"):
        assert line in header.split("\n")


def test_crossings_sit_beside_their_locked_corners():
    for crossing in crossed.CROSSINGS:
        assert crossed.CORNERS[crossing.nearest].process == crossing.process


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_known_log_gives_known_figures():
    assert read() == pytest.approx(KNOWN)


def test_loop_measures_are_not_figures():
    assert "tedge" not in read()


def test_last_printed_value_is_kept():
    assert read(LOG + "bit_errors = 3\n")["bit_errors"] == 3
    assert read(LOG.replace("bit_errors = 0", "bit_errors = 3") + "bit_errors = 0\n")["bit_errors"] == 0


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="delay_ps"):
        read(LOG.replace("delay_ps", "delay"))


def test_missing_dynamic_figure_fails():
    with pytest.raises(SimulationError, match="lsb"):
        read(LOG.replace("lsb_s0_mv = -1.50854\nlsb_s1_mv = 1.50854\n", ""))


@pytest.mark.parametrize("value", ["0.7.3", "nan", "failed", "1.2e", "$&errors"])
def test_garbled_value_fails(value):
    with pytest.raises(SimulationError):
        read(LOG.replace("bit_errors = 0", f"bit_errors = {value}"))


def test_empty_log_fails():
    with pytest.raises(SimulationError):
        read("")


def test_ngspice_error_fails():
    with pytest.raises(SimulationError, match="Timestep"):
        read(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")


def test_failed_measure_fails_unless_expected():
    failed = "Error: measure  tb  when(WHEN) : out of interval\n meas tran tb when vd=0.05 cross=last failed!\n"
    with pytest.raises(SimulationError, match="tb"):
        read(LOG + failed)
    assert read(LOG + failed, may_fail={"tb"}) == pytest.approx(KNOWN)


@pytest.mark.parametrize("bench, needed", [("summer_dac", "tnear"), ("mux_hold", "tk")])
def test_only_measures_of_the_deck_may_fail(bench, needed):
    measured = set(re.findall(r"(?im)^\s*meas\s+tran\s+(\w+)", (ROOT / crossed.BENCHES[bench]).read_text()))
    assert crossed.MAY_FAIL[bench] and crossed.MAY_FAIL[bench] <= measured
    assert needed in measured and needed not in crossed.MAY_FAIL[bench]


# ----------------------------------------------------------------------------
# Runs read back
# ----------------------------------------------------------------------------

MUX_LOG = """\
y_valid_after_sample_ps = 8.515269e-11
even_decision_errors = 0
"""


def mux_run(tmp_path, monkeypatch, cpu="178.20 90.00 0"):
    bench = tmp_path / "mux.sp"
    bench.write_text("* mux\n.meas tran y_valid_after_sample_ps trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\n"
                     ".control\necho \"even_decision_errors = $&errors\"\n.endc\n")
    monkeypatch.setitem(crossed.BENCHES, "mux_hold", str(bench))
    folder = tmp_path / "ss_cold" / "mux_hold"
    folder.mkdir(parents=True)
    (folder / "mux_hold.log").write_text(MUX_LOG)
    (folder / "aperture.json").write_text('{"aperture_lead_ps": -1.25}\n')
    (folder / "cpu.txt").write_text(cpu + "\n")
    return crossed.read_run(crossed.CORNERS["ss_cold"], "mux_hold", tmp_path)


def test_mux_hold_seconds_become_picoseconds(tmp_path, monkeypatch):
    run = mux_run(tmp_path, monkeypatch)
    assert run.error == ""
    assert run.figures["y_valid_after_sample_ps"] == pytest.approx(85.15269)
    assert run.figures["even_decision_errors"] == 0
    assert run.figures["aperture_lead_ps"] == -1.25
    assert run.cpu == pytest.approx(178.2)


def test_mux_hold_without_its_window_fails(tmp_path, monkeypatch):
    mux_run(tmp_path, monkeypatch)
    (tmp_path / "ss_cold" / "mux_hold" / "aperture.json").unlink()
    run = crossed.read_run(crossed.CORNERS["ss_cold"], "mux_hold", tmp_path)
    assert "aperture.json" in run.error


def test_ngspice_exit_code_fails_the_run(tmp_path, monkeypatch):
    assert "exit code 1" in mux_run(tmp_path, monkeypatch, cpu="1.0 1.0 1").error


def test_run_without_its_record_fails(tmp_path, monkeypatch):
    assert mux_run(tmp_path, monkeypatch, cpu="").error


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

def budget(name):
    return next(item for item in crossed.BUDGETS if item.name == name)


def test_shortfall_of_minimum_and_maximum():
    assert budget("ctle_peaking").missed_by(5.5) == pytest.approx(0.5)
    assert budget("ctle_peaking").missed_by(6.5) is None
    assert budget("h2_settling").missed_by(33.0) == pytest.approx(8.0)
    assert budget("h2_settling").missed_by(24.0) is None


@pytest.mark.parametrize("worst", range(8))
def test_h2_settling_takes_the_slowest_step_wherever_it_is(worst):
    import mux_hold
    names = [f"summer_dac.{name}" for name in mux_hold.SETTLING]
    found = {name: 20.0 + k for k, name in enumerate(names)}
    found[names[worst]] = 40.0
    assert crossed.h2_settling(found, None) == 40.0


@pytest.mark.parametrize("plus, minus, smaller", [(119.7, -88.1, 88.1), (88.1, -119.7, 88.1)])
def test_trim_range_takes_the_smaller_side(plus, minus, smaller):
    found = {"slicer_trim.trip_dac_mv_p63": plus, "slicer_trim.trip_dac_mv_m63": minus}
    assert crossed.data_trim(found, None) == pytest.approx(smaller)
    assert budget("data_trim_range").missed_by(crossed.data_trim(found, None)) == pytest.approx(95 - smaller)


@pytest.mark.parametrize("worst", range(8))
def test_h2_loop_takes_the_later_dac_input_wherever_it_is(worst):
    import mux_hold
    found = {f"mux_hold.{name}": 80.0 + k for k, name in enumerate(mux_hold.DAC_VALID)}
    found[f"mux_hold.{mux_hold.DAC_VALID[worst]}"] = 110.0
    found["mux_hold.y_valid_after_sample_ps"] = 130.0
    found["mux_hold.aperture_lead_ps"] = -1.5
    found.update({f"mux_hold.{name}": 120.0 for name in mux_hold.DAC_SETTLED})
    found.update({f"summer_dac.{name}": 25.0 for name in mux_hold.SETTLING})
    assert budget("h2_loop").value(found, None) == pytest.approx(110.0 + 25.0 - 1.5)


@pytest.mark.parametrize("direct, total", [(110.0, 97.0 + 27.0 + 3.0), (131.0, 131.0 + 3.0)])
def test_h2_loop_is_the_driver_loop(direct, total):
    import mux_hold
    mux = {name: 90.0 + k for k, name in enumerate(mux_hold.DAC_VALID)}
    mux.update({name: direct - k for k, name in enumerate(mux_hold.DAC_SETTLED)})
    summer = {name: 20.0 + k for k, name in enumerate(mux_hold.SETTLING)}
    found = {**{f"mux_hold.{k}": v for k, v in mux.items()}, **{f"summer_dac.{k}": v for k, v in summer.items()},
             "mux_hold.aperture_lead_ps": 3.0}
    assert budget("h2_loop").value(found, None) == pytest.approx(mux_hold.loop(mux, summer, 3.0)["h2_loop_ps"])
    assert budget("h2_loop").value(found, None) == pytest.approx(total)


def test_h2_loop_without_the_window_lead_or_a_direct_figure_fails():
    import mux_hold
    found = {f"mux_hold.{name}": 90.0 for name in mux_hold.DAC_VALID + mux_hold.DAC_SETTLED}
    found.update({f"summer_dac.{name}": 25.0 for name in mux_hold.SETTLING})
    with pytest.raises(KeyError):
        budget("h2_loop").value(found, None)
    found["mux_hold.aperture_lead_ps"] = -1.5
    assert budget("h2_loop").value(found, None) == pytest.approx(90.0 + 25.0 - 1.5)
    del found["mux_hold.odd_dac_settled_after_sample_ps"]
    with pytest.raises(KeyError):
        budget("h2_loop").value(found, None)


def test_mux_held_is_measured_from_half_the_corner_supply():
    found = {"mux_hold.even_y_at_next_sample_v": 0.40}
    assert budget("mux_held").value(found, crossed.CORNERS["ff_rc_slow"]) == pytest.approx(32.5)
    assert budget("mux_held").value(found, crossed.CORNERS["ss_cold"]) == pytest.approx(67.5)


def test_judge_leaves_a_failed_bench_blank():
    runs = [crossed.Run("ss_cold", "ctle", {"peaking_db": 5.0, "out_cm_v": 0.49}),
            crossed.Run("ss_cold", "termination", {}, "ngspice exit code 1")]
    verdicts = crossed.judge(runs)
    assert verdicts["ctle_peaking", "ss_cold"] == (5.0, pytest.approx(1.0))
    assert verdicts["ctle_cm", "ss_cold"][1] == pytest.approx(0.01)
    assert verdicts["return_loss", "ss_cold"] == (None, None)


@pytest.mark.parametrize("rise, fall", [(74.9, 60.4), (60.4, 74.9)])
def test_capture_margins_take_the_earlier_and_later_edge(rise, fall):
    found = {"demux.ck2_rise_ps": rise, "demux.ck2_fall_ps": fall,
             "mux_hold.y_valid_after_sample_ps": 85.15, "mux_hold.y_held_after_sample_ps": 228.0}
    assert budget("capture_setup").value(found, None) == pytest.approx(142.857 + 60.4 - 71.4285 - 85.15)
    assert budget("capture_hold").value(found, None) == pytest.approx(228.0 - 142.857 - 74.9)


# ----------------------------------------------------------------------------
# Benches run through their own driver
# ----------------------------------------------------------------------------

def test_mux_hold_runs_through_its_driver_and_a_failed_search_fails(monkeypatch, tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import mux_hold
    calls = []

    def search(condition, folder):
        calls.append((condition.corner, condition.wload))
        raise SimulationError("no bracket")

    monkeypatch.setattr(mux_hold, "search_codes", search)
    (tmp_path / "ss" / "mux_hold").mkdir(parents=True)
    run = crossed.run_bench(crossed.CORNERS["ss"], "mux_hold", tmp_path)
    assert calls == [("ss", crossed.WLOAD)]
    assert "exit code 1" in run.error
    assert "no bracket" in (tmp_path / "ss" / "mux_hold" / "driver.txt").read_text()


class Spice:
    """Stand-in for ngspice that prints each deck's given log, exits with its code and spends its CPU time."""

    def __init__(self, decks):
        self.decks = decks    # deck name: (log, exit code, CPU seconds)
        self.running = {}

    def popen(self, args, cwd, env, stdout, stderr):
        text, code, cpu = self.decks[Path(args[-1]).stem]
        stdout.write(text)
        pid = 900000 + len(self.running)
        self.running[pid] = code, cpu
        return SimpleNamespace(pid=pid, returncode=None)

    def wait4(self, pid, options):
        code, cpu = self.running.pop(pid)
        return pid, code << 8, SimpleNamespace(ru_utime=0.75 * cpu, ru_stime=0.25 * cpu)


MUX_DECK = f"* mux_hold\n.option rshunt=1e+12 {SOLVER}\n.end\n"
STALE_LOG = "y_valid_after_sample_ps = 9.9e-11\neven_decision_errors = 7\n"


def driven(monkeypatch, tmp_path, decks, during_search=lambda: None):
    """mux_hold at ss through crossed.run_bench, its driver's ngspice runs played by Spice."""
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import mux_hold
    bench = tmp_path / "mux.sp"
    bench.write_text("* mux\n.meas tran y_valid_after_sample_ps trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\n"
                     ".control\necho \"even_decision_errors = $&errors\"\n.endc\n")
    monkeypatch.setitem(crossed.BENCHES, "mux_hold", str(bench))
    spice = Spice(decks)
    monkeypatch.setattr(mux_hold.subprocess, "Popen", spice.popen)
    monkeypatch.setattr(mux_hold.os, "wait4", spice.wait4)

    def search(condition, folder):
        mux_hold.ngspice(folder, "trips_0", "* trips\n")
        during_search()
        return 20, 32.1, 20, -32.1, {}

    def run(condition, folder, codes):
        assert codes == (20, 32.1, 20, -32.1)
        mux_hold.solved(folder, "mux_hold", MUX_DECK)
        return {}

    monkeypatch.setattr(mux_hold, "search_codes", search)
    monkeypatch.setattr(mux_hold, "run_mux_hold", run)
    monkeypatch.setattr(mux_hold, "run_aperture", lambda condition, folder: {"aperture_lead_ps": -1.25})
    return crossed.run_bench(crossed.CORNERS["ss"], "mux_hold", tmp_path), tmp_path / "ss" / "mux_hold"


def test_a_run_repeated_on_the_sparse_solver_gives_the_figures(monkeypatch, tmp_path):
    run, folder = driven(monkeypatch, tmp_path, {"trips_0": ("", 0, 1.0),
                                                 "mux_hold": ("Transient op failed\n", 1, 2.0),
                                                 "mux_hold_sparse": (MUX_LOG, 0, 3.0)})
    assert run.error == ""
    assert run.figures["y_valid_after_sample_ps"] == pytest.approx(85.15269)
    assert (folder / "mux_hold.log").read_text() == MUX_LOG
    assert (folder / "cpu.txt").read_text().split()[::2] == ["6.00", "0"]


def test_a_stale_sparse_log_is_not_read(monkeypatch, tmp_path):
    folder = tmp_path / "ss" / "mux_hold"
    folder.mkdir(parents=True)
    (folder / "mux_hold_sparse.log").write_text(STALE_LOG)
    (folder / "driver.txt").write_text("no bracket\n")
    run, _ = driven(monkeypatch, tmp_path, {"trips_0": ("", 0, 1.0), "mux_hold": (MUX_LOG, 0, 2.0)})
    assert run.error == ""
    assert run.figures["y_valid_after_sample_ps"] == pytest.approx(85.15269)
    assert run.figures["even_decision_errors"] == 0
    assert (folder / "mux_hold.log").read_text() == MUX_LOG
    assert not (folder / "driver.txt").exists()


def test_a_fresh_log_short_of_a_figure_fails_beside_a_whole_stale_one(monkeypatch, tmp_path):
    folder = tmp_path / "ss" / "mux_hold"
    folder.mkdir(parents=True)
    (folder / "mux_hold_sparse.log").write_text(MUX_LOG)
    run, _ = driven(monkeypatch, tmp_path, {"trips_0": ("", 0, 1.0),
                                            "mux_hold": ("even_decision_errors = 0\n", 0, 2.0)})
    assert "y_valid_after_sample_ps" in run.error


def test_a_failed_search_leaves_no_log_of_an_earlier_run(monkeypatch, tmp_path):
    folder = tmp_path / "ss" / "mux_hold"
    folder.mkdir(parents=True)
    (folder / "mux_hold.log").write_text(MUX_LOG)
    (folder / "cpu.txt").write_text("178.20 90.00 0\n")
    run, _ = driven(monkeypatch, tmp_path, {"trips_0": ("", 1, 1.0)})
    assert "exit code 1" in run.error
    assert not (folder / "mux_hold.log").exists()
    assert (folder / "cpu.txt").read_text().split()[::2] == ["1.00", "1"]


def test_cpu_is_that_of_the_driver_runs_alone(monkeypatch, tmp_path):
    burn = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                                  "while time.process_time() < end:\n    pass\n"]
    popen = subprocess.Popen
    used = []

    def another_thread():
        before = os.times()
        worker = threading.Thread(target=lambda: popen(burn).wait())
        worker.start()
        worker.join()
        after = os.times()
        used.append(after.children_user + after.children_system - before.children_user - before.children_system)

    run, folder = driven(monkeypatch, tmp_path, {"trips_0": ("", 0, 2.5), "mux_hold": (MUX_LOG, 0, 4.25)},
                         during_search=another_thread)
    assert run.error == ""
    assert used[0] > 0.1
    assert run.cpu == pytest.approx(6.75)
    assert (folder / "cpu.txt").read_text().split()[0] == "6.75"


# ----------------------------------------------------------------------------
# Operating points of slicer_trim
# ----------------------------------------------------------------------------

TRIM_LOG = "trip_dac_mv_p63 = 94.1\nslicer_power_uw = 30.2\n"


def trim_run(tmp_path, monkeypatch, log):
    bench = tmp_path / "trim.sp"
    bench.write_text('* trim\n.control\necho "trip_dac_mv_p63 = $&t"\necho "slicer_power_uw = $&p"\n.endc\n')
    monkeypatch.setitem(crossed.BENCHES, "slicer_trim", str(bench))
    folder = tmp_path / "ff" / "slicer_trim"
    folder.mkdir(parents=True)
    (folder / "slicer_trim.log").write_text(log)
    (folder / "cpu.txt").write_text("10.0 10.0 0\n")
    return crossed.read_run(crossed.CORNERS["ff"], "slicer_trim", tmp_path)


def test_slicer_trim_reads_its_figures(tmp_path, monkeypatch):
    run = trim_run(tmp_path, monkeypatch, TRIM_LOG)
    assert run.error == "" and run.figures["trip_dac_mv_p63"] == pytest.approx(94.1)


def test_a_failed_source_stepping_fails_slicer_trim(tmp_path, monkeypatch):
    run = trim_run(tmp_path, monkeypatch, "Warning: source stepping failed\n" + TRIM_LOG)
    assert "operating point failed" in run.error


def test_slicer_trim_runs_on_the_sparse_solver(tmp_path, monkeypatch):
    seen = {}

    def popen(args, cwd, env, stdout, stderr):
        seen["deck"] = (Path(cwd) / args[-1]).read_text()
        stdout.write(TRIM_LOG)
        return SimpleNamespace(pid=123456, returncode=None)

    monkeypatch.setattr(crossed.subprocess, "Popen", popen)
    monkeypatch.setattr(crossed.os, "wait4", lambda pid, options: (pid, 0, SimpleNamespace(ru_utime=1.0, ru_stime=0.0)))
    crossed.run_bench(crossed.CORNERS["ff"], "slicer_trim", tmp_path)
    assert " sparse\n" in seen["deck"] and f" {SOLVER}\n" not in seen["deck"]
