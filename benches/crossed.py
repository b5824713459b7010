#!/usr/bin/env python3
# ============================================================================
# crossed.py   block benches at the crossed process corners
# ============================================================================

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lanelib import DEFAULT_CORNERS, ERROR, LEAVES, ROOT, Corner, SimulationError, bench_body, deck, sparse, spiceinit

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

CWIRE = 0.15e-15
WLOAD = 1


@dataclass(frozen=True)
class Crossing:
    name:    str
    process: str
    vdd:     float
    temp:    float
    rfac:    float
    cfac:    float
    nearest: str


CROSSINGS = [
    Crossing("ss_cold",    "ss", 0.665, 0,   1.15, 1.10, "ss"),
    Crossing("ff_hot",     "ff", 0.665, 105, 0.85, 0.90, "ff"),
    Crossing("ss_rc_fast", "ss", 0.665, 105, 0.85, 0.90, "ss"),
    Crossing("ff_rc_slow", "ff", 0.735, 0,   1.15, 1.10, "ff"),
]
LOCKED = [Crossing(name, values["process"], values["vdd"], values["temp"], values["rfac"], values["cfac"],
                   name) for name, values in DEFAULT_CORNERS.items()]
CORNERS = {corner.name: corner for corner in LOCKED + CROSSINGS}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# longest first, so that the two workers finish together
BENCHES = {
    "slicer_trim": "benches/blocks/slicer_trim.sp",
    "demux":       "benches/blocks/demux.sp",
    "mux_hold":    "benches/blocks/mux_hold.sp",
    "clk_buf":     "benches/clk_buf.sp",
    "summer_dac":  "benches/blocks/summer_dac.sp",
    "ctle":        "benches/ctle.sp",
    "termination": "benches/termination.sp",
}

# The band edge past the final level of each h2 step is crossed only on
# overshoot, so the bench expects that measure to fail. The slicer's delay
# runs alternate the input by 1 mV about the trip at code 0; with the reset
# devices at 1 fin the slicer repeated its last decision at most corners, so
# Q never moved and both of its edge measures and tlat failed. With 2 and 3
# fins they passed at tt, ss, ff and ss with wload = 2 (runs by hand), and
# they stay allowed to fail, since no budget rests on them. The band edges of
# mux_hold's DAC output are crossed only after samples where it moves.
MAY_FAIL = {
    "summer_dac":  {"ta"},
    "mux_hold":    {"tu", "tl"},
    "slicer_trim": {"tlr", "tlf", "tlat"},
}

# slicer_trim runs an operating point for every step of its bisections. At
# ff under KLU the one at trim code 48 failed in gmin and source stepping,
# and the point that ngspice then fell back on gave a data trip of 120 mV
# where the sparse solver gives 63.5 mV with no failed stepping, so the bench
# runs on the sparse solver and a failed source stepping fails it.
SPARSE = {"slicer_trim"}
STEPPING_FAILED = re.compile(r"(?im)^Warning: source stepping failed")

# Some benches set their own supply after the corner's header, and ngspice
# keeps the last .param, so those lines are dropped.
CORNER_PARAMETER = re.compile(r"(?i)^\s*\.param\s+(vdd|rfac|cfac|cwire|wload)\s*=")

# Benches that a driver of their own runs, which sets parameters of the deck
DRIVEN = {"mux_hold"}
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

# mux_hold's .meas lines print seconds under names that end in _ps
IN_SECONDS = {"mux_hold": re.compile(r"\w+_ps")}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILED_MEASURE = re.compile(r"(?im)^\s*(\w+)\s*=\s*failed|meas\w*\s+\w+\s+(\w+).*failed")
ECHOED = re.compile(r"""(?im)^\s*echo\s+["']?\s*([A-Za-z_$&{}\w]+)\s*=""")
MEASURED = re.compile(r"(?im)^\s*\.meas\w*\s+\w+\s+(\w+)")
DYNAMIC = re.compile(r"\{\$\w+\}|\$&?\w+")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def header(crossing):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{crossing.process.upper()}.pm",
        ".option seed=1",
        f".temp {crossing.temp}",
        f".param vdd={crossing.vdd}",
        f".param rfac={crossing.rfac}",
        f".param cfac={crossing.cfac}",
        f".param cwire={CWIRE}",
        f".param wload={WLOAD}",
    ]) + "\n"


def body(path):
    return "\n".join(line for line in bench_body(path).split("\n") if not CORNER_PARAMETER.match(line))


def declared(text):
    """Name patterns of the figures that a bench prints: its echo lines and its .meas lines."""
    patterns = []
    for name in ECHOED.findall(text) + MEASURED.findall(text):
        pattern = r"\w+".join(re.escape(part) for part in DYNAMIC.split(name))
        if pattern not in patterns:
            patterns.append(pattern)
    return patterns


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def figures(log, patterns, may_fail=()):
    """Every figure of the bench in its log, the last value of each; raise on an error or a gap."""
    bad = [line.strip() for line in log.split("\n") if ERROR.search(line)
           and not any(re.search(rf"\b{name}\b", line) for name in may_fail)]
    if bad:
        raise SimulationError(bad[0])
    for match in FAILED_MEASURE.finditer(log):
        name = match[1] or match[2]
        if name not in may_fail:
            raise SimulationError(f"measure {name} failed")

    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if not match or not any(re.fullmatch(pattern, match[1]) for pattern in patterns):
            continue
        if not NUMBER.match(match[2]):
            raise SimulationError(f"{match[1]} is not a number: {match[2]}")
        value = float(match[2])
        if not math.isfinite(value):
            raise SimulationError(f"{match[1]} = {match[2]}")
        found[match[1]] = value
    missing = [pattern for pattern in patterns if pattern not in may_fail
               and not any(re.fullmatch(pattern, name) for name in found)]
    if missing:
        raise SimulationError(f"no value printed for {missing[0]}")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    corner:  str
    bench:   str
    figures: dict = field(default_factory=dict)
    error:   str = ""
    cpu:     float = 0.0
    wall:    float = 0.0


def run_driven(crossing, top):
    """mux_hold through its driver, which searches the trim codes at the corner first.

    The figures are read from the log of this run's last mux_hold deck, which
    is mux_hold_sparse.log where the operating point was solved again on the
    sparse solver. The CPU time is that of the driver's own ngspice runs, the
    trip runs included.
    """
    import mux_hold
    folder = top / crossing.name / "mux_hold"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "mux_hold.log"
    for stale in (log, folder / "driver.txt", folder / "cpu.txt", folder / "aperture.json"):
        stale.unlink(missing_ok=True)
    condition = mux_hold.Condition(crossing.name, WLOAD)

    start = time.monotonic()
    code = 0
    with mux_hold.recorded() as runs:
        try:
            plus, trip_plus, minus, trip_minus, _ = mux_hold.search_codes(condition, folder / "trips")
            mux_hold.run_mux_hold(condition, folder, (plus, trip_plus, minus, trip_minus))
            window = mux_hold.run_aperture(condition, folder / "aperture")
            (folder / "aperture.json").write_text(json.dumps(window) + "\n")
        except (OSError, ValueError, SimulationError, mux_hold.FitError) as error:
            (folder / "driver.txt").write_text(f"{error}\n")
            code = 1

    # A sparse log left by an earlier run may lie in the folder, so only a log of this run is read.
    used = [run.log for run in runs if run.log.parent == folder]
    if used and used[-1] != log:
        log.write_text(used[-1].read_text(errors="replace"))
    cpu = sum(run.cpu for run in runs)
    (folder / "cpu.txt").write_text(f"{cpu:.2f} {time.monotonic() - start:.2f} {code}\n")
    return read_run(crossing, "mux_hold", top)


def run_bench(crossing, bench, top):
    """One bench at one corner in its own folder, with the CPU time of its ngspice."""
    if bench in DRIVEN:
        return run_driven(crossing, top)
    folder = top / crossing.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build/netlists" / f"{cell}.spice").read_text() for cell in LEAVES))
    params = {"rfac": crossing.rfac, "cfac": crossing.cfac, "cwire": CWIRE, "wload": WLOAD}
    corner = Corner(crossing.name, crossing.process, crossing.vdd, crossing.temp, params, header(crossing),
                    netlist, folder)
    path = ROOT / BENCHES[bench]
    text = deck(corner, f"{bench} at {crossing.name}", body(path))
    (folder / f"{bench}.sp").write_text(sparse(text) if bench in SPARSE else text)

    log = folder / f"{bench}.log"
    start = time.monotonic()
    (folder / "cpu.txt").unlink(missing_ok=True)
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=spiceinit(folder),
                                   stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which the pool's threads would mix
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.2f} {time.monotonic() - start:.2f} "
                                    f"{process.returncode}\n")
    return read_run(crossing, bench, top)


def read_run(crossing, bench, top):
    """Figures and CPU time of a finished run, from its folder."""
    run = Run(crossing.name, bench)
    folder = top / crossing.name / bench
    log = folder / f"{bench}.log"
    try:
        cpu, wall, code = (folder / "cpu.txt").read_text().split()
        run.cpu, run.wall = float(cpu), float(wall)
        if int(code) != 0:
            raise SimulationError(f"ngspice exit code {code}")
        path = ROOT / BENCHES[bench]
        text = log.read_text(errors="replace")
        if bench in SPARSE and STEPPING_FAILED.search(text):
            raise SimulationError(f"an operating point failed: {STEPPING_FAILED.search(text)[0]}")
        run.figures = figures(text, declared(path.read_text()), MAY_FAIL.get(bench, ()))
        if bench in IN_SECONDS:
            run.figures = {name: value * 1e12 if IN_SECONDS[bench].fullmatch(name) else value
                           for name, value in run.figures.items()}
        if bench in DRIVEN:
            run.figures.update(json.loads((folder / "aperture.json").read_text()))
    except (OSError, ValueError, SimulationError) as error:
        run.error = f"{error}; see {log}"
    return run


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

PERIOD   = 142.857    # ps, one half-rate clock period, 2 UI


@dataclass(frozen=True)
class Budget:
    name:    str
    about:   str
    unit:    str
    value:   object
    minimum: float = None
    maximum: float = None

    def limit(self):
        return f">= {self.minimum:g}" if self.minimum is not None else f"<= {self.maximum:g}"

    def missed_by(self, value):
        """How far a value falls short of the limit, or None if it meets it."""
        if self.minimum is not None and value < self.minimum:
            return self.minimum - value
        if self.maximum is not None and value > self.maximum:
            return value - self.maximum
        return None


def h2_settling(f, corner):
    import mux_hold
    return mux_hold.h2_settling(bench_figures(f, "summer_dac"))


def bench_figures(f, bench):
    return {name.split(".", 1)[1]: value for name, value in f.items() if name.startswith(f"{bench}.")}


def h2_loop(f, corner):
    """The loop of mux_hold's driver: the later of the DAC output settled on the summer node and the DAC
    inputs valid plus h2 settling, with the slicer window's lead."""
    import mux_hold
    return mux_hold.loop(bench_figures(f, "mux_hold"), bench_figures(f, "summer_dac"),
                         f["mux_hold.aperture_lead_ps"])["h2_loop_ps"]


def capture(f):
    """Demux capture instants after the even sample of their bit, one CK2 edge a CK0 period later."""
    return [PERIOD + f[f"demux.ck2_{edge}_ps"] for edge in ("rise", "fall")]


def data_trim(f, corner):
    return min(abs(f["slicer_trim.trip_dac_mv_p63"]), abs(f["slicer_trim.trip_dac_mv_m63"]))


def error_trim(f, corner):
    return min(abs(f["slicer_trim.trip_err_mv_p63"]), abs(f["slicer_trim.trip_err_mv_m63"]))


BUDGETS = [
    Budget("ctle_peaking",       "CTLE peaking at 7 GHz over DC",                      "dB",
           lambda f, c: f["ctle.peaking_db"], minimum=6),
    Budget("return_loss",        "Differential return loss to 7 GHz",                  "dB",
           lambda f, c: f["termination.return_loss_db"], minimum=10),
    Budget("ctle_cm",            "CTLE output common mode",                            "V",
           lambda f, c: f["ctle.out_cm_v"], minimum=0.50),
    Budget("summer_cm",          "Summer output common mode, every DAC current on",    "V",
           lambda f, c: f["summer_dac.sum_cm_v"], minimum=0.45),
    Budget("h2_settling",        "Second-tap settling to 95%, worst step",             "ps",
           h2_settling, maximum=25),
    Budget("h2_loop",            "DAC settled or inputs plus settling, window lead",   "ps",
           h2_loop, maximum=PERIOD),
    Budget("h2_range",           "Second-tap range, 31 LSB",                           "mV",
           lambda f, c: 31 * min(abs(f[f"summer_dac.lsb_s{s}_d{d}_mv"]) for s in (0, 1) for d in (0, 1)),
           minimum=46),
    Budget("offset_range",       "Summer offset range, 31 LSB",                        "mV",
           lambda f, c: 31 * min(abs(f["summer_dac.os_lsb_s0_mv"]), abs(f["summer_dac.os_lsb_s1_mv"])),
           minimum=93),
    Budget("data_trim_range",    "Data threshold at code 63, smaller side",            "mV",
           data_trim, minimum=95),
    Budget("data_trim_need",     "Data threshold at code 63 against 3 sigma and h1",   "mV",
           data_trim, minimum=64),
    Budget("error_trim_range",   "Error threshold at code 63, smaller side",           "mV",
           error_trim, minimum=222),
    Budget("error_trim_need",    "Error threshold at code 63 against data level, h1 and 3 sigma", "mV",
           error_trim, minimum=185),
    # the 60 mV figure bounds the 10 mV one from below; slicer_trim's own
    # figure times the common fall of both outputs, which hardly sees the input
    Budget("slicer_delay",       "StrongARM clock to output at 60 mV",                 "ps",
           lambda f, c: f["mux_hold.slicer_60mv_ps"], maximum=30),
    Budget("slicer_power",       "Slicer power at 7 GHz",                              "uW",
           lambda f, c: f["slicer_trim.slicer_power_uw"], maximum=40),
    Budget("trim_dac_power",     "Trim DAC power, worse of data and error",            "uW",
           lambda f, c: max(f["slicer_trim.trim_dac_power_uw"], f["slicer_trim.trim_dac_err_power_uw"]),
           maximum=30),
    Budget("sr_latch",           "SR latch, worse of set and reset",                   "ps",
           lambda f, c: max(f["mux_hold.sr_latch_set_ps"], f["mux_hold.sr_latch_reset_ps"]), maximum=10),
    Budget("mux_held",           "Even Y above VDD/2 at the next even sample",         "mV",
           lambda f, c: 1e3 * (f["mux_hold.even_y_at_next_sample_v"] - c.vdd / 2), minimum=0),
    Budget("mux_hold_time",      "Y held after its sampling edge",                     "ps",
           lambda f, c: f["mux_hold.y_held_after_sample_ps"], minimum=PERIOD),
    Budget("decision_errors",    "Mux decision errors, both phases",                   "bits",
           lambda f, c: sum(f[f"mux_hold.{name}"] for name in
                            ("even_decision_errors", "odd_decision_errors", "odd_decision_errors_175")),
           maximum=0),
    Budget("demux_errors",       "Demux bit errors",                                   "bits",
           lambda f, c: f["demux.bit_errors"], maximum=0),
    Budget("demux_compared",     "Demux bits compared",                                "bits",
           lambda f, c: f["demux.bits_compared"], minimum=128),
    Budget("capture_setup",      "Demux capture after the odd Y is valid",             "ps",
           lambda f, c: min(capture(f)) - PERIOD / 2 - f["mux_hold.y_valid_after_sample_ps"], minimum=0),
    Budget("capture_hold",       "Demux capture before the even Y changes",            "ps",
           lambda f, c: f["mux_hold.y_held_after_sample_ps"] - max(capture(f)), minimum=0),
    Budget("clk_buf_power",      "clk_buf power",                                      "mW",
           lambda f, c: f["clk_buf.power_mw"], maximum=1.5),
]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

COLUMNS = ["tt", "ss", "ss_cold", "ss_rc_fast", "ff", "ff_hot", "ff_rc_slow"]


def number(value):
    return "" if value is None else f"{value:.4g}"


def judge(runs):
    """Each budget at each corner: (value, shortfall), with None where a bench did not give its figures."""
    merged = {}
    for run in runs:
        merged.setdefault(run.corner, {}).update({f"{run.bench}.{name}": value for name, value in run.figures.items()})
    verdicts = {}
    for corner, found in merged.items():
        for budget in BUDGETS:
            try:
                value = budget.value(found, CORNERS[corner])
            except KeyError:
                verdicts[budget.name, corner] = (None, None)
                continue
            verdicts[budget.name, corner] = (value, budget.missed_by(value))
    return verdicts


def misses(verdicts, corners):
    lines = []
    for corner in corners:
        for budget in BUDGETS:
            value, short = verdicts.get((budget.name, corner), (None, None))
            if short is None:
                continue
            nearest = CORNERS[corner].nearest
            beside = verdicts.get((budget.name, nearest), (None, None))[0]
            line = (f"{corner}: {budget.name} {number(value)} {budget.unit} against {budget.limit()}, "
                    f"by {number(short)} {budget.unit}")
            if nearest != corner and beside is not None:
                line += f" ({nearest}: {number(beside)})"
            lines.append(line)
    return lines


def write_tables(runs, folder):
    corners = [name for name in COLUMNS if any(run.corner == name for run in runs)]
    table = {(run.corner, run.bench): run for run in runs}
    verdicts = judge(runs)

    with (folder / "summary.csv").open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["corner", "bench", "figure", "value"])
        for run in runs:
            for name, value in run.figures.items():
                writer.writerow([run.corner, run.bench, name, f"{value:.6g}"])
        for (name, corner), (value, short) in verdicts.items():
            if value is not None:
                writer.writerow([corner, "budget", name, f"{value:.6g}"])

    lines = ["# Block benches at the crossed corners", "",
             "| Corner | Process | VDD (V) | Temperature (C) | rfac | cfac | Nearest locked |",
             "|---|---|---|---|---|---|---|"]
    for name in corners:
        corner = CORNERS[name]
        lines.append(f"| {name} | {corner.process} | {corner.vdd} | {corner.temp} | {corner.rfac} | "
                     f"{corner.cfac} | {corner.nearest} |")

    lines += ["", "## Budgets", "", "| Budget | Unit | Limit | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for budget in BUDGETS:
        cells = []
        for corner in corners:
            value, short = verdicts.get((budget.name, corner), (None, None))
            cells.append(number(value) + (" (miss)" if short is not None else ""))
        lines.append(f"| {budget.name} | {budget.unit} | {budget.limit()} | " + " | ".join(cells) + " |")

    for bench in BENCHES:
        names = []
        for corner in corners:
            run = table.get((corner, bench))
            names += [name for name in (run.figures if run else ()) if name not in names]
        lines += ["", f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            cells = [number(table[corner, bench].figures.get(name)) if (corner, bench) in table else ""
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""] + [f"- {line}" for line in misses(verdicts, corners)]
    failed = [f"- {run.corner} {run.bench}: {run.error}" for run in runs if run.error]
    lines += ["", "## Failed runs", ""] + (failed or ["None."])
    lines += ["", "## CPU time", "", "| Corner | CPU (s) | Longest run (s) |", "|---|---|---|"]
    for corner in corners:
        mine = [run for run in runs if run.corner == corner]
        lines.append(f"| {corner} | {sum(run.cpu for run in mine):.0f} | {max(run.wall for run in mine):.0f} |")
    lines.append(f"| all | {sum(run.cpu for run in runs):.0f} | |")
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    return verdicts, corners


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(corner.name for corner in CROSSINGS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 9))
    parser.add_argument("--folder", type=Path, default=ROOT / "build/crossed")
    parser.add_argument("--tables-only", action="store_true", help="read the logs of earlier runs")
    options = parser.parse_args()
    options.folder = options.folder.resolve()
    corners = [CORNERS[name] for name in options.corners.split(",")]
    benches = options.benches.split(",")
    options.folder.mkdir(parents=True, exist_ok=True)

    work = run_bench if not options.tables_only else read_run
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = [pool.submit(work, corner, bench, options.folder) for corner in corners for bench in benches]
        runs = [job.result() for job in jobs]

    verdicts, shown = write_tables(runs, options.folder)
    for line in misses(verdicts, shown):
        print(f"miss  {line}")
    for run in runs:
        if run.error:
            print(f"FAILED  {run.corner} {run.bench}: {run.error}")
    print(f"cpu_s = {sum(run.cpu for run in runs):.0f}")
    print(f"tables in {options.folder / 'summary.md'}")
    if any(run.error for run in runs):
        sys.exit(1)


if __name__ == "__main__":
    main()
