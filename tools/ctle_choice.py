#!/usr/bin/env python3
# ============================================================================
# ctle_choice.py   CTLE degeneration chosen on the model at ss
# ============================================================================

import argparse
import csv
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# One BLAS thread a worker, so that two workers stay on two cores
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from lanelib import DEFAULT_CORNERS, LEAVES, bench_body, corner_from_environment, deck, printed, run_ngspice  # noqa: E402
from model import clock, fit, search, slicer  # noqa: E402
from model.bench import figures_for  # noqa: E402
from model.path import Path as SignalPath  # noqa: E402

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

CORNER        = "ss"
CHECK_CORNER  = "ff"
RS_SCALES     = (0.50, 0.60, 0.70, 0.85, 1.00, 1.40)
CS_SCALES     = (0.75, 1.00, 1.50, 2.00, 2.50, 3.00)
PEAKING_MIN   = 6.0          # dB at 7 GHz over DC, the ctle_peaking row
MAX_CHECKS    = 3            # transistor AC runs at ff down the ranking
FIT_LIMIT     = 0.05         # worst CTLE fit error, share of the largest response
JOBS          = 2

NETLISTS      = ROOT / "build" / "netlists"
OUT           = ROOT / "build" / "ctle-choice"
PLOT          = ROOT / "doc" / "ctle_choice_ss.png"
CTLE_BENCH    = ROOT / "benches" / "ctle.sp"

# Rs and Cs sit between the sources of the CTLE pair
SOURCES       = {"SP", "SN"}
FACTORS       = {"R": "rfac", "C": "cfac"}
UNITS         = {"": 1.0, "k": 1e3, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE         = re.compile(r"^'?(?P<number>[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(?P<unit>[a-z]*)\*(?P<factor>[a-z]+)'?$",
                           re.I)


@dataclass(frozen=True)
class Setting:
    rs_scale: float
    cs_scale: float

    @property
    def label(self):
        return f"rs{self.rs_scale:.2f}_cs{self.cs_scale:.2f}"

    @property
    def change(self):
        """Distance from the present setting on a log scale."""
        return abs(math.log(self.rs_scale)) + abs(math.log(self.cs_scale))


PRESENT = Setting(1.0, 1.0)


class NetlistError(ValueError):
    """A CTLE netlist whose degeneration can't be found or read."""


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

def degeneration(text):
    """Line index, number and unit of the resistor ('R') and capacitor ('C') between the pair's sources."""
    if not re.search(r"(?im)^\.subckt\s+ctle\s", text):
        raise NetlistError("no .subckt ctle in the netlist")
    found = {}
    for index, line in enumerate(text.split("\n")):
        tokens = line.split()
        if len(tokens) < 4 or tokens[0][0].upper() not in FACTORS or {t.upper() for t in tokens[1:3]} != SOURCES:
            continue
        kind = tokens[0][0].upper()
        if kind in found:
            raise NetlistError(f"more than one {kind} between the CTLE sources")
        match = VALUE.match(tokens[3])
        if not match or match["factor"].lower() != FACTORS[kind] or match["unit"].lower() not in UNITS:
            raise NetlistError(f"{tokens[0]} value {tokens[3]} is not a number times {FACTORS[kind]}")
        found[kind] = (index, float(match["number"]), match["unit"])
    for kind in FACTORS:
        if kind not in found:
            raise NetlistError(f"no {kind} between the CTLE sources")
    return found


def scaled_ctle(text, setting):
    """The CTLE netlist with Rs and Cs scaled; also the drawn Rs (ohm) and Cs (F)."""
    lines = text.split("\n")
    drawn = {}
    for kind, scale in (("R", setting.rs_scale), ("C", setting.cs_scale)):
        index, number, unit = degeneration(text)[kind]
        tokens = lines[index].split()
        tokens[3] = f"'{number * scale:.6g}{unit}*{FACTORS[kind]}'"
        lines[index] = " ".join(tokens)
        drawn[kind] = number * scale * UNITS[unit.lower()]
    return "\n".join(lines), drawn["R"], drawn["C"]


def prepare(corner_name, folder, setting):
    """The corner through lanelib, with its own folder and the scaled CTLE in its cell netlist."""
    if "SIGNOFF_HEADER" in os.environ:
        raise SystemExit("ctle_choice runs by hand only; its corners come from LANE_CORNER, not the sign-off tool")
    os.environ["LANE_CORNER"] = corner_name
    os.environ["BENCH_DIR"] = str(folder)
    corner = corner_from_environment()
    text, _, _ = scaled_ctle((NETLISTS / "ctle.spice").read_text(), setting)
    (corner.folder / "ctle.spice").write_text(text)
    corner.netlist.write_text("".join(text if cell == "ctle" else (NETLISTS / f"{cell}.spice").read_text()
                                      for cell in LEAVES))
    return corner


# ----------------------------------------------------------------------------
# Model at each point
# ----------------------------------------------------------------------------

def front_end(setting):
    """Channel, pads, CTLE, summer and DAC steps refitted with the scaled CTLE."""
    corner = prepare(CORNER, OUT / CORNER / setting.label, setting)
    params, ac = fit.fit_front_end(corner)
    params["chain"] = fit.chain_error(params, ac)
    return json.loads(json.dumps(params, default=fit._plain))


def slicer_and_clock(summer_cm):
    """Slicer trips and clk_buf delay, once for the grid, on the present CTLE."""
    corner = prepare(CORNER, OUT / CORNER / "slicer", PRESENT)
    trips, insertion_delay = slicer.measure(corner, summer_cm)
    return {"slicer": slicer.fit(trips), "clock": clock.check(insertion_delay)}


def evaluate(setting, params):
    """Sampling instant and codes from the direct search, then the eye, cursor and timing figures."""
    path = SignalPath(params)
    latency, codes = search.choose_latency(path, params)
    params["sampling"] = {"latency": latency}
    fit.save(params, OUT / CORNER / setting.label / "params.json")
    figures, _ = figures_for(path, params, codes, latency)
    _, rs, cs = scaled_ctle((NETLISTS / "ctle.spice").read_text(), setting)
    return {"rs_scale": setting.rs_scale, "cs_scale": setting.cs_scale, "rs_ohm": rs, "cs_ff": cs * 1e15,
            "dc_gain_db": params["ctle"]["dc_gain_db"], "peaking_db": params["ctle"]["peaking_db"],
            "zero_ghz": params["ctle"]["zero_hz"] / 1e9, "ctle_fit_error": params["ctle"]["fit_error"],
            "chain_error": params["chain"]["summer_error"],
            "eye_mv": figures["eye_height_mv"], "eye_taps_zero_mv": figures["eye_taps_zero_mv"],
            "cursor_sum_mv": figures["cursor_sum_mv"], "dc_gain_pulse_mv": figures["dc_gain_pulse_mv"],
            "timing_margin_ui": float(figures["timing_margin_ui"]), "latency_ns": figures["latency_ns"],
            "h2_e": codes["h2_e"], "h2_o": codes["h2_o"]}


def ctle_bench(corner_name, setting):
    """The ctle_peaking bench on the scaled CTLE: peaking and DC gain (dB)."""
    corner = prepare(corner_name, OUT / corner_name / setting.label, setting)
    text = run_ngspice(corner, deck(corner, f"CTLE bench, {setting.label}", bench_body(CTLE_BENCH)), "ctle")
    return {"peaking_db": printed(text, "peaking_db"), "dc_gain_db": printed(text, "dc_gain_db")}


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def setting_of(row):
    return Setting(row["rs_scale"], row["cs_scale"])


def trusted(rows):
    """Rows whose CTLE fit follows its transistor AC run."""
    kept = []
    for row in rows:
        error = row.get("ctle_fit_error")
        if not isinstance(error, (int, float)) or not math.isfinite(error) or error < 0:
            raise ValueError(f"CTLE fit error of {setting_of(row).label} is missing or not a number")
        if error <= FIT_LIMIT:
            kept.append(row)
    if not kept:
        raise ValueError("no grid point has a CTLE fit within the limit")
    return kept


def ranked(rows):
    """Rows from the widest inner eye down; an equal eye goes to the smaller change from the present setting."""
    if not rows:
        raise ValueError("no grid points to rank")
    for row in rows:
        if not math.isfinite(row["eye_mv"]):
            raise ValueError(f"inner eye of {setting_of(row).label} is not a number")
    return sorted(rows, key=lambda row: (-row["eye_mv"], setting_of(row).change, row["rs_scale"], row["cs_scale"]))


def choose(rows, check):
    """Widest eye whose peaking meets the limit at ss (model) and at ff (check); also every check made.

    The widest setting is always checked. Further down the ranking, a setting
    already short of the limit at ss is passed over without a run.
    """
    checks = []
    for rank, row in enumerate(ranked(rows)):
        if len(checks) == MAX_CHECKS:
            break
        if rank > 0 and row["peaking_db"] < PEAKING_MIN:
            continue
        result = check(setting_of(row))
        checks.append((row, result))
        if min(row["peaking_db"], result["peaking_db"]) >= PEAKING_MIN:
            return row, checks
    return None, checks


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

COLUMNS = ["rs_scale", "cs_scale", "rs_ohm", "cs_ff", "dc_gain_db", "peaking_db", "zero_ghz", "eye_mv",
           "eye_taps_zero_mv", "cursor_sum_mv", "dc_gain_pulse_mv", "timing_margin_ui", "latency_ns", "h2_e",
           "h2_o", "ctle_fit_error", "chain_error"]


def write_csv(rows, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row[name], float) else row[name])
                             for name in COLUMNS})


def describe(row):
    return f"Rs = {row['rs_ohm']:.4g} Ω and Cs = {row['cs_ff']:.4g} fF (× {row['rs_scale']:g} and × {row['cs_scale']:g})"


def write_report(rows, best, present, chosen, checks, reference, cpu_s, path):
    corner = DEFAULT_CORNERS[CORNER]
    lines = [
        "# CTLE degeneration at the slow corner", "",
        "## 1. Grid", "",
        f"The CTLE's Rs and Cs were scaled over a grid at {CORNER} (process {corner['process']}, {corner['vdd']} V, "
        f"{corner['temp']} °C, rfac {corner['rfac']}, cfac {corner['cfac']}), and the channel, pads, CTLE, summer "
        "and DAC steps of the model were refitted at every point. One slicer and clock-buffer fit, made on the "
        "present CTLE, serves the whole grid. The sampling instant and the codes come from the model's direct "
        "search. Rs and Cs are drawn values, before rfac and cfac.", "",
        "The results at every point are listed in the following table. DC gain and peaking at 7 GHz come from the "
        "model's fit of the transistor AC run, the inner eye is given with the taps adapted and with them at zero, "
        "and the timing margin is the model's estimate at a bit error rate of 1e-12.", "",
        "| Rs (Ω) | Cs (fF) | DC gain (dB) | Peaking (dB) | Inner eye (mV) | Eye, taps at zero (mV) "
        "| Cursor sum (mV) | Timing margin (UI) | CTLE fit error (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        mark = " (present)" if setting_of(row) == PRESENT else ""
        lines.append(f"| {row['rs_ohm']:.4g}{mark} | {row['cs_ff']:.4g} | {row['dc_gain_db']:.2f} "
                     f"| {row['peaking_db']:.2f} | {row['eye_mv']:.1f} | {row['eye_taps_zero_mv']:.1f} "
                     f"| {row['cursor_sum_mv']:.1f} | {row['timing_margin_ui']:.3f} | {100 * row['ctle_fit_error']:.1f} |")
    distance = best["eye_mv"] - present["eye_mv"]
    missed = len(rows) - len(trusted(rows))
    if missed:
        lines += ["", f"At {missed} points the CTLE fit misses its AC run by more than {100 * FIT_LIMIT:g}% of the "
                      "largest response. Their figures are doubtful, so they are left out of the choice."]
    lines += [
        "", "## 2. Choice", "",
        f"The widest inner eye, {best['eye_mv']:.1f} mV, is given by {describe(best)}. The present setting gives "
        f"{present['eye_mv']:.1f} mV, which is {distance:.1f} mV ({100 * distance / best['eye_mv']:.1f}%) less.", "",
        f"The peaking at {CHECK_CORNER} was measured with one transistor AC run of the CTLE bench on each setting's "
        "netlist copy, going down the ranking until a setting met the limit. The results are listed in the "
        "following table.", "",
        f"| Setting | Inner eye at {CORNER} (mV) | Peaking at {CHECK_CORNER} (dB) | DC gain at {CHECK_CORNER} (dB) "
        f"| At least {PEAKING_MIN:g} dB |",
        "|---|---|---|---|---|",
    ]
    for row, result in [(present, reference)] + checks:
        name = "present" if setting_of(row) == PRESENT else describe(row)
        verdict = "yes" if result["peaking_db"] >= PEAKING_MIN else "no"
        lines.append(f"| {name} | {row['eye_mv']:.1f} | {result['peaking_db']:.2f} | {result['dc_gain_db']:.2f} "
                     f"| {verdict} |")
    if chosen is None:
        lines += ["", f"No setting that was checked keeps {PEAKING_MIN:g} dB of peaking at both corners."]
    elif setting_of(chosen) == setting_of(best):
        lines += ["", f"The widest setting keeps at least {PEAKING_MIN:g} dB of peaking at {CORNER} and {CHECK_CORNER}."]
    else:
        lines += ["", f"The widest setting that keeps {PEAKING_MIN:g} dB of peaking is {describe(chosen)}, "
                      f"with an inner eye of {chosen['eye_mv']:.1f} mV."]
    lines += ["", f"The grid took {cpu_s / 60:.1f} CPU minutes.", ""]
    path.write_text("\n".join(lines))


def plot(rows, best, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.6, 4.2), dpi=100)
    for cs_scale in sorted({row["cs_scale"] for row in rows}):
        line = sorted((row for row in rows if row["cs_scale"] == cs_scale), key=lambda row: row["rs_ohm"])
        axes.plot([row["rs_ohm"] for row in line], [row["eye_mv"] for row in line], marker="o", markersize=4,
                  label=f"Cs = {line[0]['cs_ff']:.4g} fF")
    present = next(row for row in rows if setting_of(row) == PRESENT)
    axes.plot(present["rs_ohm"], present["eye_mv"], marker="s", markersize=11, fillstyle="none", color="black",
              linestyle="none", label="present setting")
    axes.plot(best["rs_ohm"], best["eye_mv"], marker="*", markersize=13, fillstyle="none", color="tab:red",
              linestyle="none", label="widest eye")
    corner = DEFAULT_CORNERS[CORNER]
    axes.set_xlabel("Rs, drawn (Ω)")
    axes.set_ylabel("model inner eye, taps adapted (mV)")
    axes.set_title(f"ctle-choice, {CORNER}: inner eye against CTLE degeneration\n"
                   f"process {corner['process']}, {corner['vdd']} V, {corner['temp']} C, rfac {corner['rfac']}, "
                   f"cfac {corner['cfac']}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def scales(text):
    values = tuple(float(value) for value in text.split(","))
    if not values or any(not math.isfinite(value) or value <= 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text} is not a list of positive scales")
    return values


def main():
    parser = argparse.ArgumentParser(description="Choose the CTLE's Rs and Cs on the model fitted at ss.")
    parser.add_argument("--rs", type=scales, default=RS_SCALES, help="Rs scales, comma separated")
    parser.add_argument("--cs", type=scales, default=CS_SCALES, help="Cs scales, comma separated")
    parser.add_argument("--jobs", type=int, default=JOBS, help="worker processes (at most 2 on a shared host)")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    started = fit.cpu_seconds()

    grid = [Setting(rs, cs) for rs in args.rs for cs in args.cs]
    if PRESENT not in grid:
        raise SystemExit("the grid must hold the present setting (scale 1 for both Rs and Cs)")
    order = [PRESENT] + [setting for setting in grid if setting != PRESENT]
    (OUT / CORNER).mkdir(parents=True, exist_ok=True)

    # front ends, with the slicer fit started as soon as the present summer's common mode is known
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        fronts = {setting: pool.submit(front_end, setting) for setting in order[:2]}
        shared = pool.submit(slicer_and_clock, fronts[PRESENT].result()["summer"]["output_cm"])
        for setting in order[2:]:
            fronts[setting] = pool.submit(front_end, setting)
        shared = shared.result()
        print(f"slicer and clock fitted: {json.dumps(shared['clock'])}")
        evaluations = {}
        for setting in order:
            evaluations[setting] = pool.submit(evaluate, setting, {**fronts[setting].result(), **shared})
        rows = []
        for setting in grid:
            rows.append(evaluations[setting].result())
            row = rows[-1]
            print(f"{setting.label}: eye {row['eye_mv']:.1f} mV, taps at zero {row['eye_taps_zero_mv']:.1f} mV, "
                  f"peaking {row['peaking_db']:.2f} dB, DC gain {row['dc_gain_db']:.2f} dB")

    candidates = trusted(rows)
    best = ranked(candidates)[0]
    present = next(row for row in rows if setting_of(row) == PRESENT)
    reference = ctle_bench(CHECK_CORNER, PRESENT)
    chosen, checks = choose(candidates, lambda setting: ctle_bench(CHECK_CORNER, setting))
    cpu_s = fit.cpu_seconds() - started

    write_csv(rows, OUT / f"{CORNER}.csv")
    write_report(rows, best, present, chosen, checks, reference, cpu_s, OUT / f"{CORNER}.md")
    plot(rows, best, PLOT)
    print(f"best {best['rs_scale']:g} x Rs, {best['cs_scale']:g} x Cs: {best['eye_mv']:.1f} mV against "
          f"{present['eye_mv']:.1f} mV present")
    for row, result in checks:
        print(f"{setting_of(row).label} at {CHECK_CORNER}: peaking {result['peaking_db']:.2f} dB")
    print(f"ctle_choice_cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
