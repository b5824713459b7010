#!/usr/bin/env python3
# ============================================================================
# lane_scan.py   transistor lane against the model at ss
# ============================================================================

import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

# One BLAS thread a worker, so that each worker stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lane import (DESER_SAVED, PHASES, PIPELINE_UI, QUIET_FIRST, SAVED, START, WINDOW_BITS, bias_levels,  # noqa: E402
                  bias_start, lane_deck, phase_samples, sampling_distance, sent_pattern, window_eye)
from lane import agreement as lane_agreement  # noqa: E402
from lanelib import ROOT, UI, SimulationError, corner_from_environment, deck, run_ngspice  # noqa: E402
from measure import eye, wave  # noqa: E402
from model import slicer  # noqa: E402
from model.bench import run_model  # noqa: E402
from model.fit import cpu_seconds  # noqa: E402
from model.lane import thresholds  # noqa: E402
from model.path import Path as SignalPath  # noqa: E402
from model.stateye import model_eye, pattern, timed_samples  # noqa: E402

# ----------------------------------------------------------------------------
# Scan settings
# ----------------------------------------------------------------------------

CORNER         = "ss"
LIMIT_PCT      = 20.0        # model against transistors, inner eye
H2_FORCED      = 31          # second-tap end stop
SPREAD         = 2.0         # forced threshold spacing over the trained one
SHIFTS_UI      = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
WORKERS        = 4
# A run whose clock edges sit further than this from the moved instants
# fails, because its eye would belong to another sampling phase.
CLOCK_MISS_UI  = 0.1
RESULT         = "result.txt"
RESULT_NAMES   = ("eye_height_mv", "eye_opening_mv", "eye_even_mv", "eye_odd_mv", "ck0_phase_ui", "ck180_phase_ui",
                  "cpu_s")
PERIOD_BITS    = 127         # PRBS-7
SIDES          = (("ones after a one", 1, 1), ("zeros after a one", 1, 0), ("ones after a zero", 0, 1),
                  ("zeros after a zero", 0, 0))
EYE_MATCH_MV   = 0.01        # sides against the recorded eyes
FIGURE_LINE    = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class ScanError(RuntimeError):
    """A case or a result that gives no figure."""


# ----------------------------------------------------------------------------
# Forced codes
# ----------------------------------------------------------------------------

def threshold_pairs(params, codes):
    """(after a one, after a zero) in volts for each phase, in the lane's phase order."""
    limits = thresholds(params, codes)
    return tuple((limits[p + "a"], limits[p + "b"]) for p in PHASES.values())


def forced_apart(params, codes, factor=SPREAD, offsets=None):
    """Data trims that put each phase's thresholds at its trained centre plus and minus factor times its half-spacing.

    A trim at its end stop that can't reach its level raises, because the
    spacing would then not be the one asked for.
    """
    trained = thresholds(params, codes, offsets)
    step = abs(params["slicer"]["data_step"])
    forced = dict(codes)
    for p in PHASES.values():
        after_one, after_zero = trained[p + "a"], trained[p + "b"]
        centre = (after_one + after_zero) / 2
        half = (after_one - after_zero) / 2
        for slot, target in (("a", centre + factor * half), ("b", centre - factor * half)):
            name = f"trim_{p}{slot}"
            # the offsets lower a trip by their own value, so they are added back
            offset = slicer.threshold(params, codes[name]) - trained[p + slot]
            forced[name] = slicer.code_for(params, target + offset)
            placed = thresholds(params, forced, offsets)[p + slot]
            if abs(placed - target) > step / 2 * (1 + 1e-9):
                raise ScanError(f"{name} reaches {placed * 1e3:.2f} mV at code {forced[name]}, "
                                f"not {target * 1e3:.2f} mV")
    return forced


def forced_cases(params, codes):
    """The three cases of the forced-tap run: name, title and a function that gives the case's codes."""
    return (("h2_plus31", "second tap at +31 in both phases", lambda: dict(codes, h2_e=H2_FORCED, h2_o=H2_FORCED)),
            ("h2_minus31", "second tap at -31 in both phases",
             lambda: dict(codes, h2_e=-H2_FORCED, h2_o=-H2_FORCED)),
            ("h1_doubled", "first-tap thresholds twice as far apart", lambda: forced_apart(params, codes)))


# ----------------------------------------------------------------------------
# Agreement and peak
# ----------------------------------------------------------------------------

def agreement(model_mv, transistor_mv):
    """Model eye against the transistors' in percent of the transistors' eye, either sign; None for a closed eye."""
    if not transistor_mv > 0:
        return None
    return lane_agreement(model_mv, transistor_mv)


def verdict(model_mv, transistor_mv, limit=LIMIT_PCT):
    """Agreement (%) or None, the verdict, and whether it is a miss.

    Where the transistor eye is closed no agreement can be taken. A model
    eye that is closed as well agrees in kind; an open one misses.
    """
    share = agreement(model_mv, transistor_mv)
    if share is None:
        if model_mv <= 0:
            return None, "both eyes closed, no agreement", False
        return None, "MISS, transistor eye closed and model eye open", True
    if share <= limit:
        return share, "agrees", False
    return share, f"MISS, beyond {limit:g}%", True


@dataclass(frozen=True)
class Peak:
    """Largest eye of a sweep and the vertex of a parabola through it and its neighbours."""
    phase_ui: float
    eye_mv: float
    fine_ui: float
    fine_mv: float
    at_edge: bool


def peak(phases, values):
    """The step of the largest value; at an end of the sweep it is flagged and no parabola is fitted."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise ScanError("a peak needs matching phases and values, at least three")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(values)):
        raise ScanError("a peak needs finite phases and values")
    if np.any(np.diff(phases) <= 0):
        raise ScanError("the phases of a sweep must rise")

    k = int(np.argmax(values))
    if k in (0, phases.size - 1):
        return Peak(float(phases[k]), float(values[k]), None, None, True)

    # y = a d^2 + b d + y1 with d = x - x1; y1 is above its left neighbour, so a < 0
    (x0, x1, x2), (y0, y1, y2) = phases[k - 1:k + 2], values[k - 1:k + 2]
    d0, d2 = x0 - x1, x2 - x1
    a = ((y0 - y1) / d0 - (y2 - y1) / d2) / (d0 - d2)
    b = (y0 - y1) / d0 - a * d0
    return Peak(float(x1), float(y1), float(x1 - b / (2 * a)), float(y1 - b * b / (4 * a)), False)


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LaneJob:
    name: str
    folder: Path
    codes: dict
    latency: float
    clock_delay: float
    shift_ui: float
    pairs: tuple


def scan_corner(folder):
    """The ss corner through lanelib, in its own run folder."""
    if "SIGNOFF_HEADER" in os.environ:
        raise SystemExit("lane_scan runs by hand only; its corner comes from LANE_CORNER, not the sign-off tool")
    os.environ["LANE_CORNER"] = CORNER
    os.environ["BENCH_DIR"] = str(folder)
    return corner_from_environment()


def window_edges(edges, instant):
    """Clock edges that sample the quiet window, for sampling instants instant + k UI."""
    index = np.rint((edges - instant) / UI).astype(int)
    return edges[(index >= QUIET_FIRST) & (index < QUIET_FIRST + WINDOW_BITS)]


def clock_phase(edges, instant):
    """Mean offset in UI of the edges from the nearest of instant + 2k UI."""
    if len(edges) == 0:
        raise SimulationError("no clock edge in the eye window")
    phase = ((np.asarray(edges) - instant) / UI) % 2.0
    return float(np.mean(np.where(phase > 1.0, phase - 2.0, phase)))


def eye_figures(data, sent, arrival, shift_ui, pairs, vdd):
    """Inner eye at the sampling instants moved by shift_ui from arrival, and the clock's phase."""
    moved = arrival + shift_ui * UI
    ck0 = wave.crossings(data["t"], data["v(xlane.ck0)"], vdd / 2, "rise")
    ck180 = wave.crossings(data["t"], data["v(xlane.ck180)"], vdd / 2, "rise")

    # clock against the moved instants
    figures = {}
    for name, edges, instant in (("ck0", ck0, moved), ("ck180", ck180, moved + UI)):
        inside = window_edges(edges, moved)
        miss = sampling_distance(inside, instant)
        if miss > CLOCK_MISS_UI:
            raise SimulationError(f"{name} lies {miss:.3f} UI from the moved sampling instants")
        figures[f"{name}_phase_ui"] = clock_phase(inside, instant - shift_ui * UI)

    # inner eye about the case's own thresholds
    clocks = ((ck0, "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"), (ck180, "v(xlane.xodd.sp)", "v(xlane.xodd.sn)"))
    quiet = window_eye(data, sent, moved, clocks, QUIET_FIRST, pairs)
    figures.update(eye_height_mv=quiet.height_mv, eye_opening_mv=quiet.opening_mv,
                   eye_even_mv=quiet.phases[0].height_mv, eye_odd_mv=quiet.phases[1].height_mv)
    return figures


def lane_run(job):
    """One short transistor run in its own folder; its figures go to the folder's result file.

    The run holds the flight, the settling bits, the quiet window and the
    pipeline. The neighbour starts past its end and the 1:2 stage is left
    out, because neither changes the quiet window's eye.
    """
    started = cpu_seconds()
    corner = scan_corner(job.folder)
    result = corner.folder / RESULT
    result.unlink(missing_ok=True)

    moved = job.latency + job.shift_ui * UI
    end = START + moved + (QUIET_FIRST + WINDOW_BITS + PIPELINE_UI) * UI
    sent = sent_pattern(job.latency)
    start_levels, _ = bias_start(corner, bias_levels(corner, job.codes), job.codes)
    # lane_deck places CK0's rise at the instant given as the latency
    text = lane_deck(corner, job.codes, moved, job.clock_delay, sent, START, end, end + UI, start_levels, "lane")
    run_ngspice(corner, deck(corner, f"Bantra lane, PRBS-7, quiet window only, {job.name}", text), "lane", end)

    data = wave.read_wrdata(corner.folder / "lane.txt", SAVED + DESER_SAVED, layout="single")
    figures = eye_figures(data, sent, START + job.latency, job.shift_ui, job.pairs, corner.vdd)
    figures["cpu_s"] = cpu_seconds() - started
    result.write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))


def read_result(path, names=RESULT_NAMES):
    """Figures of a finished run; a missing file, a garbled line or a missing figure raises."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no result file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ScanError(f"{path}, line {number}: garbled line {line.strip()!r}")
        if match[1] in figures:
            raise ScanError(f"{path}, line {number}: {match[1]} given twice")
        figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ScanError(f"{path} has no {', '.join(missing)}")
    return figures


def run_jobs(jobs, workers, alongside=None):
    """Every job in a pool of workers; by name, its figures or the reason it failed.

    alongside runs in this process while the workers run.
    """
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(lane_run, job): job for job in jobs}
        for job in jobs:
            print(f"started {job.name} in {job.folder}")
        if alongside is not None:
            alongside()
        for future in as_completed(futures):
            job = futures[future]
            try:
                future.result()
                outcomes[job.name] = read_result(job.folder / RESULT)
                print(f"{job.name}: transistor eye {outcomes[job.name]['eye_height_mv']:.2f} mV")
            except Exception as failure:  # every failure is kept as the case's reason
                outcomes[job.name] = f"{type(failure).__name__}: {failure}"
                print(f"{job.name}: FAILED, {outcomes[job.name]}")
    return outcomes


# ----------------------------------------------------------------------------
# Rows and tables
# ----------------------------------------------------------------------------

def model_side(path, params, codes, latency):
    """The model's inner eye (mV) on the codes at the instant, worse phase first."""
    worst, (even, odd) = model_eye(path, params, codes, latency)
    return {"model_eye_mv": worst.height * 1e3, "model_even_mv": even.height * 1e3, "model_odd_mv": odd.height * 1e3}


def compared(row, outcome, model):
    """The row with both eyes and their agreement, or failed with its reasons."""
    reasons = [text for text in (outcome, model) if isinstance(text, str)]
    if reasons:
        return dict(row, status="failed", reason="; ".join(reasons))
    share, judged, miss = verdict(model["model_eye_mv"], outcome["eye_height_mv"])
    return dict(row, status="ok", reason="", transistor_eye_mv=outcome["eye_height_mv"],
                transistor_even_mv=outcome["eye_even_mv"], transistor_odd_mv=outcome["eye_odd_mv"],
                transistor_opening_mv=outcome["eye_opening_mv"], ck0_phase_ui=outcome["ck0_phase_ui"],
                ck180_phase_ui=outcome["ck180_phase_ui"], cpu_s=outcome["cpu_s"], **model,
                agreement_pct=share, verdict=judged, miss=miss)


def eye_cells(row):
    """Table cells of one row: both eyes with their phases, the agreement and the verdict."""
    if row["status"] != "ok":
        return ["failed", "", "", row["reason"]]
    share = "none" if row["agreement_pct"] is None else f"{row['agreement_pct']:.2f}"
    return [f"{row['transistor_eye_mv']:8.2f} ({row['transistor_even_mv']:.2f} / {row['transistor_odd_mv']:.2f})",
            f"{row['model_eye_mv']:8.2f} ({row['model_even_mv']:.2f} / {row['model_odd_mv']:.2f})",
            share, row["verdict"]]


def table(heading, rows):
    widths = [max(len(line[k]) for line in [heading, *rows]) for k in range(len(heading))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [heading, *rows])


def write_record(top, stem, record, text):
    (top / f"{stem}.json").write_text(json.dumps(record, indent=1, default=plain) + "\n")
    (top / f"{stem}.txt").write_text(text + "\n")
    print(text)


def plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, Path):
        return str(value)
    raise TypeError(f"{type(value).__name__} is not JSON-able")


def model_header(result):
    lines = [f"corner {CORNER}, latency {result.latency * 1e9:.4f} ns, "
             f"clk_buf delay {result.clock_delay * 1e12:.3f} ps",
             "trained codes: " + " ".join(f"{name} {value}" for name, value in result.codes.items())]
    for (after_one, after_zero), phase in zip(threshold_pairs(result.params, result.codes), PHASES):
        lines.append(f"trained {phase} thresholds: {after_one * 1e3:.2f} mV after a one, "
                     f"{after_zero * 1e3:.2f} mV after a zero")
    return lines


def model_step(top):
    """The model run at ss in its own folder: fits, sampling instant and trained codes."""
    result = run_model(scan_corner(top / "model"))
    if result.codes["fp"] or result.codes["fm"]:
        raise ScanError("the trained codes leave a mux forced")
    return result


# ----------------------------------------------------------------------------
# Forced taps
# ----------------------------------------------------------------------------

def forced_tap(top, workers):
    result = model_step(top)
    params, latency = result.params, result.latency
    path = SignalPath(params)

    rows, jobs, models = [], [], {}
    for name, title, make in forced_cases(params, result.codes):
        row = {"case": name, "title": title, "folder": top / name}
        try:
            codes = make()
            pairs = threshold_pairs(params, codes)
        except Exception as failure:  # a case without codes is kept as failed
            rows.append(dict(row, status="failed", reason=f"{type(failure).__name__}: {failure}"))
            continue
        row.update(codes=codes, thresholds_mv=[[value * 1e3 for value in pair] for pair in pairs])
        rows.append(row)
        jobs.append(LaneJob(name, top / name, codes, latency, result.clock_delay, 0.0, pairs))

    def model_eyes():
        for job in jobs:
            try:
                models[job.name] = model_side(path, params, job.codes, latency)
            except Exception as failure:  # kept as the case's reason
                models[job.name] = f"model: {type(failure).__name__}: {failure}"

    outcomes = run_jobs(jobs, workers, model_eyes)
    rows = [compared(row, outcomes[row["case"]], models[row["case"]]) if "codes" in row else row for row in rows]

    lines = ["Forced taps at ss: inner eye (mV, worse phase, even / odd in brackets) and agreement "
             f"(% of the transistor eye, limit {LIMIT_PCT:g}%)", *model_header(result)]
    for row in rows:
        if "thresholds_mv" in row:
            (ea, eb), (oa, ob) = row["thresholds_mv"]
            changed = " ".join(f"{name} {row['codes'][name]}" for name in row["codes"]
                               if row["codes"][name] != result.codes[name])
            lines.append(f"{row['case']}: {changed}; thresholds even {ea:.2f} / {eb:.2f} mV, "
                         f"odd {oa:.2f} / {ob:.2f} mV")
    lines += ["", table(["case", "transistors", "model", "agreement %", "verdict"],
                        [[row["case"], *eye_cells(row)] for row in rows])]
    failed = [row for row in rows if row["status"] != "ok"]
    missed = [row for row in rows if row.get("miss")]
    lines.append(f"\n{len(failed)} of {len(rows)} cases failed, {len(missed)} missed the agreement limit")
    record = {"mode": "forced-tap", "corner": CORNER, "latency_s": latency, "clock_delay_s": result.clock_delay,
              "trained_codes": result.codes, "limit_pct": LIMIT_PCT, "cases": rows}
    write_record(top, "forced_tap", record, "\n".join(lines))
    return 1 if failed or missed else 0


# ----------------------------------------------------------------------------
# Sub-eye sides of the forced taps
# ----------------------------------------------------------------------------
# An inner eye is twice its least margin. A side is one sub-eye's ones or
# zeros, and the side that holds the least margin sets the eye. The sides
# are read again from a finished forced-tap run, without a simulation.

def side_margins(samples, bits, previous, after_one, after_zero, late=0.0):
    """Least margin (V) of each side, by name; each sample has its own pair of thresholds.

    A margin is the sample's distance past the threshold that its previous
    bit selects, on the side of its bit, less late (V, one value or one for
    each sample); it is negative on the wrong side.
    """
    values = [np.asarray(value, dtype=float) for value in (samples, after_one, after_zero)]
    late = np.asarray(late, dtype=float)
    values.append(np.full(values[0].shape, float(late)) if late.ndim == 0 else late)
    flags = [np.asarray(value) for value in (bits, previous)]
    if values[0].ndim != 1 or values[0].size == 0 or any(value.shape != values[0].shape
                                                         for value in values + flags):
        raise ScanError("side margins need a bit, a previous bit and two thresholds for each sample")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ScanError("side margins need finite samples, thresholds and late overdrives")
    if not all(np.all(np.isin(value, (0, 1))) for value in flags):
        raise ScanError("side margins need bits of 0 and 1")
    samples, after_one, after_zero, late = values
    bits, previous = (value.astype(int) for value in flags)
    threshold = np.where(previous == 1, after_one, after_zero)
    margins = {}
    for name, before, bit in SIDES:
        mine = (previous == before) & (bits == bit)
        if not mine.any():
            raise ScanError(f"no sample among the {name}")
        margins[name] = float(((samples[mine] - threshold[mine]) * (2 * bit - 1) - late[mine]).min())
    return margins


def pattern_index(index, phase, period=PERIOD_BITS):
    """Index into the model's two-period pattern of each sent bit, on the phase that sampled it."""
    index, phase = np.asarray(index), np.asarray(phase)
    if index.shape != phase.shape or index.dtype.kind not in "iu" or not np.all(np.isin(phase, (0, 1))):
        raise ScanError("a pattern index needs an integer bit index and a phase of 0 or 1 for each sample")
    first = index % period
    return np.where(first % 2 == phase, first, first + period)


def read_record(path, mode):
    """A scan's JSON record of the given mode; a missing or garbled file, or another mode, raises."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise ScanError(f"{path} is garbled: {failure}") from None
    if not isinstance(record, dict) or record.get("mode") != mode:
        raise ScanError(f"{path} is not a {mode} record")
    return record


def lane_phases(folder, sent, arrival, vdd):
    """The quiet window's samples (V), bit indices and phase of a finished scan lane."""
    data = wave.read_wrdata(Path(folder) / "lane.txt", SAVED + DESER_SAVED, layout="single")
    clocks = [(wave.crossings(data["t"], data[f"v(xlane.{clock})"], vdd / 2, "rise"), f"v(xlane.x{name}.sp)",
               f"v(xlane.x{name}.sn)") for clock, name in (("ck0", "even"), ("ck180", "odd"))]
    found = phase_samples(data, sent, arrival, clocks, QUIET_FIRST)
    return (np.concatenate([samples for samples, _ in found]), np.concatenate([index for _, index in found]),
            np.concatenate([np.full(len(index), p) for p, (_, index) in enumerate(found)]))


def case_sides(case, params, latency):
    """Sides of the transistors' and the model's eye in one forced-tap case, and cursors fitted on both.

    The transistors' sides come from the quiet window, the model's from its
    whole timed pattern on both phases, less each decision's late
    overdrive, as its eye is taken. Both are checked against the eyes of
    the record. The cursors of both are fitted on the window's bits.
    """
    sent = sent_pattern(latency)
    pairs = [[value * 1e-3 for value in pair] for pair in case["thresholds_mv"]]
    values, index, phase = lane_phases(case["folder"], sent, START + latency, params["vdd"])
    transistor = side_margins(values, sent[index], sent[index - 1], *(np.take([pair[k] for pair in pairs], phase)
                                                                       for k in (0, 1)))

    model = timed_samples(SignalPath(params), params, case["codes"], latency)
    mine = pattern_index(index, phase)
    if not np.array_equal(pattern()[mine], sent[index]):
        raise ScanError("the lane's sent bits are not the model's PRBS-7")
    own = side_margins(model.values, model.bits, model.previous,
                       *(np.take([pair[k] for pair in pairs], model.phase) for k in (0, 1)), model.late)

    for side, margins, key in (("transistors'", transistor, "transistor_eye_mv"), ("model's", own, "model_eye_mv")):
        eye_mv = 2e3 * min(margins.values())
        if abs(eye_mv - case[key]) > EYE_MATCH_MV:
            raise ScanError(f"{case['case']}: the {side} sides give an eye of {eye_mv:.3f} mV, "
                            f"the record {case[key]:.3f} mV")
    fitted = {side: eye.fit_cursors(samples, sent, index)
              for side, samples in (("transistor", values), ("model", model.values[mine]))}
    return {"transistor_mv": {name: value * 1e3 for name, value in transistor.items()},
            "model_mv": {name: value * 1e3 for name, value in own.items()},
            "cursors_mv": {side: {"precursor": found.cursors[-1] * 1e3, "h1": found.h1 * 1e3, "h2": found.h2 * 1e3,
                                  "tail": found.tail() * 1e3, "residual": found.residual_rms * 1e3}
                           for side, found in fitted.items()}}


def sides_table(rows):
    lines = []
    for row in rows:
        if "reason" in row:
            lines += [f"{row['case']}: failed, {row['reason']}", ""]
            continue
        transistor, model = row["transistor_mv"], row["model_mv"]
        least = (min(transistor, key=transistor.get), min(model, key=model.get))
        cells = [[name, f"{transistor[name]:.2f}", f"{model[name]:.2f}", f"{model[name] - transistor[name]:+.2f}",
                  " and ".join(side for side, worst in zip(("transistors", "model"), least) if worst == name)]
                 for name, *_ in SIDES]
        lines += [f"{row['case']}:", table(["side", "transistors", "model", "model - transistors", "least of"], cells)]
        for name in ("precursor", "h1", "h2", "tail", "residual"):
            lines.append(f"{name}: transistors {row['cursors_mv']['transistor'][name]:.2f} mV, "
                         f"model {row['cursors_mv']['model'][name]:.2f} mV")
        lines.append("")
    return lines


def forced_sides(top):
    record = read_record(top / "forced_tap.json", "forced-tap")
    params = json.loads((top / "model" / "params.json").read_text())
    latency = record["latency_s"]
    if abs(params["sampling"]["latency"] - latency) > 1e-15:
        raise ScanError("the model's parameters belong to another run than the record")
    rows = []
    for case in record["cases"]:
        if case["status"] != "ok":
            rows.append({"case": case["case"], "reason": case["reason"]})
            continue
        try:
            rows.append({"case": case["case"], **case_sides(case, params, latency)})
        except (ScanError, SimulationError, OSError, ValueError) as failure:  # kept as the case's reason
            rows.append({"case": case["case"], "reason": f"{type(failure).__name__}: {failure}"})
    lines = ["Sub-eye sides of the forced taps at ss: least margin (mV) of each side about the case's thresholds, "
             "and cursors (mV) fitted on the quiet window's bits", "", *sides_table(rows)]
    failed = [row for row in rows if "reason" in row]
    lines.append(f"{len(failed)} of {len(rows)} cases failed")
    write_record(top, "sides", {"mode": "sides", "corner": CORNER, "latency_s": latency, "cases": rows},
                 "\n".join(lines))
    return 1 if failed else 0


# ----------------------------------------------------------------------------
# Phase sweep
# ----------------------------------------------------------------------------

def step_name(shift):
    return f"shift_{shift:+.2f}"


def sweep_peaks(rows):
    """Peak of the transistors' and of the model's eye over the sweep, or the reason there is none."""
    if any(row["status"] != "ok" for row in rows):
        return {side: {"reason": "a step failed"} for side in ("transistor", "model")}
    peaks = {}
    for side in ("transistor", "model"):
        try:
            peaks[side] = asdict(peak([row["shift_ui"] for row in rows], [row[f"{side}_eye_mv"] for row in rows]))
        except ScanError as failure:
            peaks[side] = {"reason": str(failure)}
    return peaks


def peak_line(side, found):
    if "reason" in found:
        return f"{side} peak: none, {found['reason']}"
    if found["at_edge"]:
        return (f"{side} peak: {found['eye_mv']:.2f} mV at {found['phase_ui']:+.2f} UI, at the edge of the sweep, "
                "so no parabola")
    return (f"{side} peak: {found['eye_mv']:.2f} mV at {found['phase_ui']:+.2f} UI; parabola "
            f"{found['fine_mv']:.2f} mV at {found['fine_ui']:+.3f} UI")


def phase_sweep(top, workers, shifts):
    result = model_step(top)
    params, codes, latency = result.params, result.codes, result.latency
    path = SignalPath(params)
    pairs = threshold_pairs(params, codes)
    jobs = [LaneJob(step_name(shift), top / step_name(shift), codes, latency, result.clock_delay, shift, pairs)
            for shift in shifts]
    models = {}

    def model_eyes():
        for job in jobs:
            try:
                models[job.name] = model_side(path, params, codes, latency + job.shift_ui * UI)
            except Exception as failure:  # kept as the step's reason
                models[job.name] = f"model: {type(failure).__name__}: {failure}"

    outcomes = run_jobs(jobs, workers, model_eyes)
    rows = [compared({"step": job.name, "shift_ui": job.shift_ui, "folder": job.folder}, outcomes[job.name],
                     models[job.name]) for job in jobs]
    peaks = sweep_peaks(rows)

    lines = ["Phase sweep at ss on the trained codes: inner eye (mV, worse phase, even / odd in brackets) against "
             f"the sampling phase, and agreement (% of the transistor eye, limit {LIMIT_PCT:g}%)",
             *model_header(result),
             "", table(["shift UI", "CK0 UI", "transistors", "model", "agreement %", "verdict"],
                       [[f"{row['shift_ui']:+.2f}", f"{row['ck0_phase_ui']:+.3f}" if row["status"] == "ok" else "",
                         *eye_cells(row)] for row in rows]),
             "", *(peak_line(side, found) for side, found in peaks.items())]
    failed = [row for row in rows if row["status"] != "ok"]
    lost = [side for side, found in peaks.items() if "reason" in found]
    lines.append(f"\n{len(failed)} of {len(rows)} steps failed, "
                 f"{sum(1 for row in rows if row.get('miss'))} missed the agreement limit")
    record = {"mode": "phase-sweep", "corner": CORNER, "latency_s": latency, "clock_delay_s": result.clock_delay,
              "ui_s": UI, "codes": codes, "thresholds_mv": [[value * 1e3 for value in pair] for pair in pairs],
              "limit_pct": LIMIT_PCT, "steps": rows, "peaks": peaks}
    write_record(top, "phase_sweep", record, "\n".join(lines))
    return 1 if failed or lost else 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Transistor lane against the model at ss.")
    parser.add_argument("mode", choices=("forced-tap", "phase-sweep", "sides"))
    parser.add_argument("--out", type=Path, default=None,
                        help="top run folder (default build/scan/<mode>, build/scan/forced-tap for sides)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="transistor runs at a time")
    parser.add_argument("--shifts", default=",".join(f"{shift:g}" for shift in SHIFTS_UI),
                        help="sampling phase steps in UI, phase-sweep only")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    shifts = sorted(float(value) for value in args.shifts.split(","))
    if len(set(shifts)) != len(shifts) or any(abs(shift) >= 0.5 for shift in shifts):
        parser.error("--shifts must be distinct and within half a UI")

    sys.stdout.reconfigure(line_buffering=True)
    started = cpu_seconds()
    # each run folder gets its own .spiceinit with one ngspice thread
    os.environ.pop("SPICE_USERINIT_DIR", None)
    top = (args.out or ROOT / "build" / "scan" / ("forced-tap" if args.mode == "sides" else args.mode)).resolve()
    if args.mode == "sides":
        status = forced_sides(top)
    else:
        top.mkdir(parents=True, exist_ok=True)
        status = forced_tap(top, args.workers) if args.mode == "forced-tap" else phase_sweep(top, args.workers,
                                                                                              shifts)
    print(f"scan_cpu_s = {cpu_seconds() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
