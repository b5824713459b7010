#!/usr/bin/env python3
# ============================================================================
# lane.py   transistor lane: PRBS-7 through pads and channel
# ============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lanelib import (ROOT, UI, BIT_RATE, SimulationError, bench_body, code_bits, corner_from_environment,
                     deck, printed, run_ngspice)
from measure import eye, power, prbs, stimulus, wave

# The project root goes ahead of this folder, so that "model" is the package
# and not the model bench script beside this one.
sys.path.insert(0, str(ROOT))
from model import tap_dac  # noqa: E402
from model.bench import model_sequence, run_model  # noqa: E402
from model.fit import cpu_seconds  # noqa: E402
from model.path import Path as SignalPath  # noqa: E402

# ----------------------------------------------------------------------------
# Run sizing
# ----------------------------------------------------------------------------

START        = 0.3e-9     # differential zero before the first bit
SETTLE_BITS  = 32         # received bits after the first usable word that are not compared
WINDOW_BITS  = 128        # eye window: a whole PRBS-7 period and eight whole words
QUIET_FIRST  = 32         # first sent bit of the quiet window, behind the first compared bit (22 at tt)
# The neighbour's window holds the same bits at the same clock phase as the
# quiet one, two PRBS-7 periods later; the neighbour starts right after the
# quiet window, and the package settles well within the 126 bits between.
NOISY_FIRST  = QUIET_FIRST + 2 * 127
# The cursors of each phase are fitted on every settled sample from the quiet
# window to the end of the neighbour's: 191 a phase, which hold each of the
# 127 positions of the PRBS-7 at least once in either phase.
FIT_FIRST    = QUIET_FIRST
FIT_BITS     = NOISY_FIRST + WINDOW_BITS - QUIET_FIRST
PIPELINE_UI  = 40         # demux, 1:2 stage and word reading behind the slicers, with a word spare
WORD_BITS    = 16
IREF         = 25e-6
CLOCK_SWING  = 0.35       # volts per leg of the bench clock, about mid-rail
CLOCK_EDGE   = 20e-12
STEP         = 0.5e-12
# The lane powers up from zero supply: its operating point is then all rails
# at zero, and the self-biased clock buffer and the divider, which has no
# reset, find their own states as the supply rises. 2 ns is over twice the
# period of the package's resonance, so the rail overshoots by about 20 mV;
# the first bit reaches the pads after the 6.4 ns flight.
POWER_UP     = 2e-9
RESET        = (2.505e-9, 2.695e-9)   # RSTN of the 1:2 stage low, once the supply is up
# rx_bias filters each bias line through 10 kohm and 2 pF, and 25 uA charges
# those 8 pF from zero in about 100 ns, so the lines start by .ic near the
# levels of the operating point at full supply (the tap DAC deck). The rising
# supply kicks them through the gates of the tails they feed (NB_DAC by about
# 8 mV at tt), and they take 20 ns time constants to recover, so each line
# starts below its level by the kick that a power-up of the front end alone
# measures (bias_start).
BIAS_LINES   = ("nb_ctle", "nb_sum", "nb_dac", "nb_err")
BIAS_CHECK   = 0.5e-9     # after the supply is up
# A 2 ps limit moved the clock edges by 0.2 ps and the slicer inputs by 0.1 mV
# against 1 ps over the first 2.5 ns of the tt lane, at 57% of the time points.
MAX_STEP     = 2e-12

CELL_MODELS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/verilog/stdcell"
DESER_SOURCES = [ROOT / "build/logic/rx_deser2.synth.v",
                 *(CELL_MODELS / f"asap7sc7p5t_{group}.v" for group in
                   ("AO_RVT_TT_201020", "INVBUF_RVT_TT_201020", "OA_RVT_TT_201020", "SEQ_RVT_TT_220101",
                    "SIMPLE_RVT_TT_201020"))]
DESER_REPLAY = ROOT / "benches/deser2_replay.sv"
INCLUDES = ["spice/rx_phase.spice", "spice/rx_lane.spice", "spice/channel.spice",
            "spice/driver.spice", "spice/package.spice"]


def includes(*names):
    return "\n".join(f'.include "{ROOT / name}"' for name in names)


# ----------------------------------------------------------------------------
# Channel flight delay
# ----------------------------------------------------------------------------

CHANNEL_BENCH = ROOT / "benches/channel.sp"


def channel_delay(corner):
    return flight_delay(corner, CHANNEL_BENCH)


def flight_delay(corner, bench, name="channel"):
    """Flight delay (s) of the channel of a bench deck written as benches/channel.sp is."""
    text = run_ngspice(corner, deck(corner, "channel flight delay", bench_body(bench)), name)
    return read_flight(text, name)


def read_flight(text, name="channel"):
    """Flight delay (s) from the log of a channel run, checked against its own window."""
    values = {}
    for key in ("group_delay_ns", "window_ns", "flight_delay_ns", "sim_end"):
        found = re.findall(rf"(?m)^{key} = (\S+)\s*$", text)
        if not found:
            raise SimulationError(f"{name}: no {key} in the log")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name}: {key} = {found[-1]} is not a number") from None
    window = values["window_ns"] * 1e-9
    flight = values["flight_delay_ns"] * 1e-9
    if not values["group_delay_ns"] > 0:
        raise SimulationError(f"{name}: the group delay of {values['group_delay_ns']:.4g} ns is not positive")
    if values["sim_end"] < window * 0.999:
        raise SimulationError(f"{name}: the transient stopped at {values['sim_end'] * 1e9:.4g} ns, short of its "
                              f"{values['window_ns']:.4g} ns window")
    if not 0 < flight < window:
        raise SimulationError(f"{name}: a flight delay of {values['flight_delay_ns']:.4g} ns lies outside its "
                              f"{values['window_ns']:.4g} ns window")
    return flight


# ----------------------------------------------------------------------------
# Codes as static levels
# ----------------------------------------------------------------------------

def levels(code, bits, high="VDDD", low="VSSD"):
    return " ".join(high if bit else low for bit in code_bits(code, bits))


PHASES = {"even": "e", "odd": "o"}


def phase_codes(codes, phase):
    """Pin levels of one rx_phase: trims A, B, E, then h2 and offset."""
    p = PHASES[phase]
    return " ".join([levels(codes[f"trim_{p}a"], 7), levels(codes[f"trim_{p}b"], 7), levels(codes[f"trim_{p}e"], 7),
                     levels(codes[f"h2_{p}"], 6), levels(codes[f"os_{p}"], 6)])


# ----------------------------------------------------------------------------
# Front end and bias lines
# ----------------------------------------------------------------------------

def front_end(codes, clock_even="VSSD", clock_odd="VSSD", iref=f"{IREF}"):
    """Termination, bias, CTLE and both phases; with the clocks held low the slicers stay in reset."""
    lines = [
        "Xterm RXP RXN VCM VDDD VSSD rx_term",
        "Xbias IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDDD VSSD rx_bias",
        "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle",
        f"Iref VDDD IREF {iref}", "Ciref IREF VSSD 50f",
    ]
    for phase, clock in (("even", clock_even), ("odd", clock_odd)):
        lines.append(f"X{phase} CP CN {clock} VSSD Y_{phase} VSSD VSSD "
                     f"D0_{phase} D1_{phase} D2_{phase} D3_{phase} E0_{phase} E1_{phase} E2_{phase} E3_{phase} "
                     f"{phase_codes(codes, phase)} VSSD VSSD NB_SUM NB_DAC NB_ERR VDDD VSSD rx_phase")
    return "\n".join(lines)


def bias_start(corner, bias, codes):
    """Starting levels of the bias lines that land on their operating point once the supply is up."""
    check = POWER_UP + BIAS_CHECK
    body = "\n".join([
        includes("spice/rx_phase.spice"),
        f"Vdd VDDD 0 pwl(0 0 {POWER_UP} {{vdd}})",
        "Vss VSSD 0 0",
        "Vcm RXP 0 {0.72*vdd}", "Rn RXP RXN 1",
        front_end(codes, iref=f"pwl(0 0 {POWER_UP} {IREF})"),
        ".ic " + " ".join(f"v({line})={bias[line]:.5f}" for line in BIAS_LINES),
        f".tran {STEP} {check} 0 {MAX_STEP}",
        ".control", "run",
        *(f"meas tran kick_{line} find v({line}) at={check}" for line in BIAS_LINES),
        "let sim_end = time[length(time)-1]", "print sim_end",
        ".endc",
    ])
    text = run_ngspice(corner, deck(corner, "bias lines through the power-up", body), "bias_start", expect_end=check)
    kick = {line: printed(text, f"kick_{line}") - bias[line] for line in BIAS_LINES}
    return {line: bias[line] - kick[line] for line in BIAS_LINES}, kick


def bias_levels(corner, codes):
    """Bias lines at the operating point of the front end at full supply."""
    lines = [includes("spice/rx_phase.spice"), "Vdd VDDD 0 {vdd}", "Vss VSSD 0 0",
             "Vcm RXP 0 {0.72*vdd}", "Rn RXP RXN 1", front_end(codes),
             ".control", "op", "print " + " ".join(f"v({line})" for line in BIAS_LINES), ".endc"]
    text = run_ngspice(corner, deck(corner, "bias lines at the operating point", "\n".join(lines)), "bias_op")
    return {line: printed(text, f"v({line})") for line in BIAS_LINES}


# ----------------------------------------------------------------------------
# Lane run
# ----------------------------------------------------------------------------

# The bench clock and the bit pattern are B sources, which set no breakpoints.
# After each breakpoint of a pulse or PWL source ngspice restarts the step at a
# tenth and doubles it back, and the clock and the bits put about three of them
# in every UI, so the run now steps at its 2 ps limit nearly everywhere, with a
# quarter fewer time points (doc/notes/lane-run-cpu.md).

def clock_card(name, node, first, second, delay):
    """One leg of the bench clock: first until delay, then CLOCK_EDGE ramps to second and back every 2 UI."""
    period, high_end = f"{2 * UI:.6e}", f"{UI + CLOCK_EDGE:.6e}"
    phase = f"(time-{delay:.6e}-{period}*floor((time-{delay:.6e})/{period}))"
    shape = f"max(0, min(min({phase}/{CLOCK_EDGE:g}, 1), ({high_end}-{phase})/{CLOCK_EDGE:g}))"
    return f"{name} {node} 0 V = time < {delay:.6e} ? {first:.6g} : {first:.6g} + ({second - first:.6g})*{shape}"


def pattern_card(points, name="Bbits", node="BITS"):
    """A PWL pattern as a B source; it holds its last level, as a PWL source does."""
    times = np.array([t for t, _ in points], dtype=float)
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise SimulationError("pattern times must be strictly increasing")
    # a B source's pwl() carries its last segment on, so a flat one is added
    held = [*points, (points[-1][0] + 1.0, points[-1][1])]
    values = [f"{t:.9e}, {v:.6g}" for t, v in held]
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for k in range(0, len(values), 4):
        lines.append("+ " + ", ".join(values[k:k + 4]) + ("," if k + 4 < len(values) else ")"))
    return "\n".join(lines)


def lane_deck(corner, codes, latency, clock_delay, bits, start, end, neighbour_on, bias, name="lane"):
    """Whole lane: package, driver, channel, lane and clocks; the 1:2 stage runs afterwards."""
    period = 2 * UI
    # CK0 must rise at the slicers when a bit's pulse peaks there, so the bench
    # clock leads by the buffer's insertion delay.
    target = start + latency - clock_delay - CLOCK_EDGE / 2
    delay = target - period * math.floor(target / period)
    pins = []
    for p in PHASES.values():
        pins.append(f"{levels(codes[f'trim_{p}a'], 7)} {levels(codes[f'trim_{p}b'], 7)} {levels(codes[f'trim_{p}e'], 7)}")
    lane = ["Xlane RXP RXN CKP CKN IREF VDDD VSSD",
            f"+ {pins[0]}", f"+ {pins[1]}",
            f"+ {levels(codes['h2_e'], 6)} {levels(codes['h2_o'], 6)}",
            f"+ {levels(codes['os_e'], 6)} {levels(codes['os_o'], 6)}",
            "+ VSSD VSSD",
            "+ " + " ".join(f"DOUT{k}" for k in range(7, -1, -1)),
            "+ " + " ".join(f"EOUT{k}" for k in range(7, -1, -1)),
            "+ CK1G75 rx_lane"]
    low, high = 0.5 * corner.vdd - CLOCK_SWING / 2, 0.5 * corner.vdd + CLOCK_SWING / 2
    card = pattern_card(stimulus.pattern_points(stimulus.nrz_levels(bits), BIT_RATE, start))
    return "\n".join([
        includes(*INCLUDES),
        "* supplies through the package, powered up from zero (see POWER_UP)",
        f"Vboard VDDB 0 pwl(0 0 {POWER_UP} {{vdd}})",
        f"Xpkg VDDB 0 VDDD VSSD package neighbour=1 start={neighbour_on:.6e}",
        f"Iref VDDD IREF pwl(0 0 {POWER_UP} {IREF})", "Ciref IREF VSSD 50f",
        f"* bench clock, {0.5e-9 / UI:g} GHz from 50 ohm with {CLOCK_EDGE * 1e12:g} ps edges",
        clock_card("Bckp", "CKP_S", low, high, delay),
        clock_card("Bckn", "CKN_S", high, low, delay),
        "Rckp CKP_S CKP 50", "Rckn CKN_S CKN 50",
        "* driver and channel",
        card,
        "Xdrv BITS TXP TXN 0 driver cm={0.72*vdd}",
        "Xch TXP TXN RXP RXN 0 channel",
        "* lane",
        *lane,
        "* bias lines at their levels at full supply less the power-up's kick (see BIAS_LINES)",
        ".ic " + " ".join(f"v(xlane.{line})={bias[line]:.5f}" for line in BIAS_LINES),
        "* Gear integration: with the trapezoidal rule the Newton iteration at the",
        "* package's lead node failed at a CK0 edge at ff (doc/notes/lane-operating-point.md)",
        ".option method=gear",
        f".tran {STEP} {end} 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED + DESER_SAVED + CLOCK_SAVED),
        "run",
        f"wrdata {name}.txt " + " ".join(SAVED + DESER_SAVED),
        f"wrdata {name}_clocks.txt " + " ".join(CLOCK_SAVED),
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        "rusage traniter tranpoints",
        ".endc",
    ])


SAVED = ["v(xlane.xeven.sp)", "v(xlane.xeven.sn)", "v(xlane.xodd.sp)", "v(xlane.xodd.sn)",
         "v(xlane.ck0)", "v(xlane.ck180)", "v(rxp)", "v(rxn)", "v(vddd)", "v(vssd)", "i(vboard)"]


# The demux outputs and CK1G75, which the 1:2 stage takes after the run, in
# the order of its input vector
DESER_SAVED = ["v(ck1g75)"] + [f"v(dout{k})" for k in range(7, -1, -1)] + [f"v(eout{k})" for k in range(7, -1, -1)]

# Each leg of the bench clock at its source, in a file of their own
CLOCK_SAVED = ["v(ckp_s)", "i(bckp)", "v(ckn_s)", "i(bckn)"]


# ----------------------------------------------------------------------------
# 1:2 stage, run after the lane
# ----------------------------------------------------------------------------

def deser_model(folder, sources=DESER_SOURCES):
    """The 1:2 stage in its replay bench, compiled into folder: by default the synthesised netlist."""
    missing = [str(path) for path in [*sources, DESER_REPLAY] if not Path(path).exists()]
    if missing:
        raise SimulationError(f"the 1:2 stage needs {missing[0]} (make synth)")
    target = Path(folder) / "deser2_replay.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "deser2_replay",
                           str(DESER_REPLAY), *(str(path) for path in sources)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog could not build the 1:2 stage: {done.stdout.strip()[:400]}")
    return target


def deser_events(data, vdd):
    """Input levels of the 1:2 stage as (time, vector) pairs, each saved node taken at vdd/2.

    The vector is {CK1G75, RSTN, DOUT[7:0], EOUT[7:0]}. The last pair holds
    the levels at the end of the record.
    """
    width = len(DESER_SAVED) + 1
    end = float(data["t"][-1])
    changes = []
    first = 0
    # RSTN is the bench's own pulse, the other inputs are saved nodes
    for position, name in enumerate(["v(ck1g75)", "rstn", *DESER_SAVED[1:]]):
        bit = width - 1 - position
        if name == "rstn":
            level, times, levels = 1, np.asarray(RESET), np.array([0, 1])
        else:
            level, times, levels = wave.logic_levels(data["t"], data[name], vdd / 2)
        first |= level << bit
        changes += [(time, bit, new) for time, new in zip(times, levels) if time <= end]
    events = [(float(data["t"][0]), first)]
    vector = first
    for time, bit, new in sorted(changes):
        vector = (vector & ~(1 << bit)) | (int(new) << bit)
        if time == events[-1][0]:
            events[-1] = (time, vector)
        else:
            events.append((time, vector))
    if events[-1][0] < end:
        events.append((end, vector))
    return events


def run_deser(model, data, vdd, folder):
    """Replay the saved demux outputs through the 1:2 stage in Icarus; its word record."""
    events = deser_events(data, vdd)
    folder = Path(folder)
    (folder / "deser2_events.txt").write_text("".join(f"{time * 1e12:.3f} {vector:05x}\n" for time, vector in events))
    words = folder / "deser2_words.txt"
    words.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(Path(model).resolve()), "+events=deser2_events.txt",
                           "+words=deser2_words.txt"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "deser2.log").write_text(done.stdout)
    if done.returncode != 0 or not words.exists():
        raise SimulationError(f"the 1:2 stage did not run: {done.stdout.strip()[:400]}")
    return read_deser_words(words.read_text(), events[-1][0])


def read_deser_words(text, end):
    """The replay's output lines as (times, word clock, data words), the last line of each instant kept.

    An unknown level is -1. The replay must have reached end.
    """
    times, clock, data, _ = read_deser_record(text, end)
    return times, clock, data


def read_deser_record(text, end):
    """The replay's output lines as (times, word clock, data words, error words), the last line of each
    instant kept.

    An unknown level is -1. The replay must have reached end.
    """
    rows = {}
    finished = None
    for line in text.split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "end" and len(fields) == 2:
            finished = float(fields[1]) * 1e-12
            continue
        if len(fields) != 4:
            raise SimulationError(f"the 1:2 stage wrote a garbled line: {line!r}")
        try:
            time = float(fields[0]) * 1e-12
        except ValueError:
            raise SimulationError(f"the 1:2 stage wrote a garbled line: {line!r}") from None
        clock = int(fields[1]) if fields[1] in ("0", "1") else -1
        words = [int(word, 16) if all(c in "0123456789abcdefABCDEF" for c in word) else -1 for word in fields[2:]]
        rows[time] = (clock, *words)
    if finished is None or finished < end - 1e-15:
        raise SimulationError(f"the 1:2 stage stopped before the end of the record at {end * 1e9:.4f} ns")
    if not rows:
        raise SimulationError("the 1:2 stage gave no output")
    times = np.array(sorted(rows))
    columns = np.array([rows[time] for time in times], dtype=np.int64)
    return times, columns[:, 0], columns[:, 1], columns[:, 2]


# ----------------------------------------------------------------------------
# Figures of a lane run
# ----------------------------------------------------------------------------

def received_words(record, end):
    """Words read at each rising edge of the word clock, a quarter period later, up to end.

    record is the 1:2 stage's (times, word clock, data words), as run_deser gives it.
    """
    times, clock, words = (np.asarray(part) for part in record)
    rising = np.flatnonzero((clock[1:] == 1) & (clock[:-1] == 0)) + 1
    edges = times[rising]
    if len(edges) < 4:
        raise SimulationError("the 1:2 stage gave fewer than four word clock edges")
    period = float(np.median(np.diff(edges)))
    if abs(period - WORD_BITS * UI) > 0.05 * WORD_BITS * UI:
        raise SimulationError(f"word clock period {period * 1e12:.1f} ps is not {WORD_BITS} UI")
    instants = edges + period / 4
    instants = instants[instants < end]
    read = words[np.searchsorted(times, instants, side="right") - 1]
    if np.any(read < 0):
        raise SimulationError(f"a word is unknown when read at {instants[np.argmax(read < 0)] * 1e9:.4f} ns")
    return instants, read


def sampling_distance(edges, instant):
    """Worst distance in UI between clock edges and the sampling instants instant + 2k UI."""
    if len(edges) == 0:
        raise SimulationError("no clock edge to compare with the sampling instant")
    phase = ((np.asarray(edges) - instant) / UI) % 2.0
    phase = np.where(phase > 1.0, phase - 2.0, phase)
    return float(np.max(np.abs(phase)))


def clock_spacing(ck0, ck180):
    """Mean spacing in UI from each CK0 rise to the next CK180 rise."""
    ck0, ck180 = np.asarray(ck0), np.asarray(ck180)
    following = np.searchsorted(ck180, ck0, side="right")
    keep = following < len(ck180)
    if np.count_nonzero(keep) < 2:
        raise SimulationError("fewer than two CK0 edges with a CK180 edge after them")
    return float(np.mean(ck180[following[keep]] - ck0[keep]) / UI)


def sent_pattern(latency):
    """The PRBS-7 of one run: the bits in flight, settling, both eye windows and the pipeline."""
    return prbs.prbs7(int(math.ceil(latency / UI)) + NOISY_FIRST + WINDOW_BITS + PIPELINE_UI)


def window_times(start, latency, first):
    """Times at the slicers of the sent bits first .. first + WINDOW_BITS."""
    t0 = start + latency + first * UI
    return t0, t0 + WINDOW_BITS * UI


@dataclass(frozen=True)
class WindowEye:
    """Inner eye of each phase in one window, and the worse of the two."""
    height_mv: float
    opening_mv: float
    phases: tuple


def window_eye(data, sent, arrival, clocks, first, thresholds):
    """Inner eye over the sent bits first .. first + WINDOW_BITS, each phase about its own thresholds.

    thresholds holds one (after a one, after a zero) pair in volts for each clock of clocks.
    """
    if len(thresholds) != len(clocks):
        raise SimulationError(f"{len(thresholds)} threshold pairs for {len(clocks)} phases")
    phases = window_samples(data, sent, arrival, clocks, first)
    eyes = tuple(eye.inner_eye(*phase, *pair) for phase, pair in zip(phases, thresholds))
    return WindowEye(min(e.height_mv for e in eyes), min(e.opening_mv for e in eyes), eyes)


def phase_samples(data, sent, arrival, clocks, first, count=WINDOW_BITS):
    """Samples at the slicer inputs over the sent bits first .. first + count, with each sample's index
    into the sent bits, for each clock of clocks."""
    phases, found = [], 0
    for clock, plus, minus in clocks:
        index = np.rint((clock - arrival) / UI).astype(int)
        keep = (index >= first) & (index < first + count) & (index >= 1) & (clock < data["t"][-1])
        samples = wave.sample(data["t"], data[plus] - data[minus], clock[keep])
        found += len(samples)
        phases.append((samples, index[keep]))
    if found != count:
        raise SimulationError(f"the window of {count} bits from bit {first} holds {found} samples")
    return phases


def window_samples(data, sent, arrival, clocks, first):
    """Samples at the slicer inputs over the sent bits first .. first + WINDOW_BITS, with each sample's bit and
    the bit before it, for each clock of clocks."""
    return [(samples, sent[index], sent[index - 1])
            for samples, index in phase_samples(data, sent, arrival, clocks, first)]


def model_samples(params, codes, sent, latency):
    """The model's summer output at each sent bit from an idle line, with its second-tap and offset DACs
    at the codes and fed by the sent bits."""
    levels = 2.0 * np.asarray(sent, dtype=float) - 1.0
    before = np.concatenate([[0, 0], sent[:-2]])
    shift = np.zeros(levels.size)
    for p, name in enumerate(PHASES.values()):
        mine = np.arange(levels.size) % 2 == p
        high = tap_dac.h2_shift(params, codes[f"h2_{name}"], 1)
        low = tap_dac.h2_shift(params, codes[f"h2_{name}"], 0)
        shift[mine] = tap_dac.offset_shift(params, codes[f"os_{name}"]) + np.where(before[mine] == 1, high, low)
    return model_sequence(SignalPath(params), levels, latency, shift)


def first_tap_figures(phases, sent, thresholds, data_step, model=None):
    """Cursors fitted on each phase's samples and the sent bits, h1 against the half-spacing of the
    trained thresholds in mV and data steps, the h1 that the logic's data levels read, and the same
    on the model's samples where given.

    phases holds (samples, index into sent) for each phase, model the
    model's sample at every sent bit.
    """
    figures, fitted = {}, []
    for name, (samples, index), (after_one, after_zero) in zip(PHASES, phases, thresholds):
        found = eye.fit_cursors(samples, sent, index)
        placed = (after_one - after_zero) / 2
        fitted.append(found.h1)
        figures[f"h1_{name}_measured_mv"] = found.h1 * 1e3
        figures[f"h1_{name}_placed_mv"] = placed * 1e3
        figures[f"h1_{name}_miss_steps"] = abs(found.h1 - placed) / data_step
        figures[f"h1_{name}_level_mv"] = eye.level_h1(samples, sent, index) * 1e3
        figures[f"h2_{name}_measured_mv"] = found.h2 * 1e3
        figures[f"main_{name}_measured_mv"] = found.main * 1e3
        figures[f"precursor_{name}_measured_mv"] = found.precursor() * 1e3
        figures[f"tail_{name}_measured_mv"] = found.tail() * 1e3
        figures[f"fit_{name}_residual_mv"] = found.residual_rms * 1e3
        figures[f"fit_{name}_samples"] = found.samples
        if model is not None:
            own = eye.fit_cursors(np.asarray(model)[index], sent, index)
            figures[f"h1_{name}_model_mv"] = own.h1 * 1e3
            figures[f"h2_{name}_model_mv"] = own.h2 * 1e3
            figures[f"h1_{name}_level_model_mv"] = eye.level_h1(np.asarray(model)[index], sent, index) * 1e3
    figures["h1_phase_split_steps"] = abs(fitted[0] - fitted[1]) / data_step
    return figures


def lane_figures(corner, data, record, sent, start, latency, thresholds, data_step, model=None):
    vdd = corner.vdd
    arrival = start + latency
    instants, words = received_words(record, data["t"][-1])

    # Words that can hold sent bits: read after the first bit reached the slicers
    usable = instants > arrival + WORD_BITS * UI
    received = prbs.words_to_bits(words[usable], WORD_BITS)
    try:
        result = prbs.compare(sent, received, SETTLE_BITS, min_bits=250)
        locked = 1
        errors_at = np.asarray(result.error_indices) - result.offset
    except prbs.NoLockError as miss:
        # Every bit still counts as compared, at the best alignment found.
        result = SimpleNamespace(bits_compared=miss.bits_compared, bit_errors=miss.bit_errors,
                                 first_sent_index=SETTLE_BITS - miss.offset)
        locked = 0
        errors_at = None
    first_word = instants[usable][0]
    first_compared = result.first_sent_index
    last = first_compared + result.bits_compared
    if first_compared > QUIET_FIRST or last < NOISY_FIRST + WINDOW_BITS:
        raise SimulationError(f"the compared bits {first_compared}..{last} do not hold the eye windows "
                              f"{QUIET_FIRST}..{NOISY_FIRST + WINDOW_BITS}")
    first_time = start + first_compared * UI
    figures = {"bit_errors": result.bit_errors, "bits_compared": result.bits_compared, "locked": locked,
               "first_compared_launch_ns": first_time * 1e9,
               "first_compared_bit_ns": (first_time + latency) * 1e9, "first_word_ns": first_word * 1e9}
    if errors_at is not None:
        for name, first in (("quiet", QUIET_FIRST), ("neighbour", NOISY_FIRST)):
            inside = (errors_at >= first) & (errors_at < first + WINDOW_BITS)
            figures[f"{name}_window_bit_errors"] = int(np.count_nonzero(inside))

    # Sampling instants at the slicers and the distance from the pulse's best instant
    ck0 = wave.crossings(data["t"], data["v(xlane.ck0)"], vdd / 2, "rise")
    ck180 = wave.crossings(data["t"], data["v(xlane.ck180)"], vdd / 2, "rise")
    figures["clock_to_sample_ui"] = sampling_distance(ck0[ck0 > arrival], arrival)
    figures["ck180_to_sample_ui"] = sampling_distance(ck180[ck180 > arrival], arrival + UI)
    figures["ck180_spacing_ui"] = clock_spacing(ck0[ck0 > arrival], ck180)

    # Inner eye at the data slicer inputs, about the selected first-tap
    # thresholds, without and with the neighbour
    clocks = ((ck0, "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"), (ck180, "v(xlane.xodd.sp)", "v(xlane.xodd.sn)"))
    quiet = window_eye(data, sent, arrival, clocks, QUIET_FIRST, thresholds)
    loud = window_eye(data, sent, arrival, clocks, NOISY_FIRST, thresholds)
    figures["eye_height_mv"] = quiet.height_mv
    figures["eye_opening_mv"] = quiet.opening_mv
    figures["eye_even_mv"] = quiet.phases[0].height_mv
    figures["eye_odd_mv"] = quiet.phases[1].height_mv
    figures["neighbour_eye_height_mv"] = loud.height_mv
    figures["neighbour_eye_opening_mv"] = loud.opening_mv
    figures["eye_loss_pct"] = 100.0 * (quiet.height_mv - loud.height_mv) / quiet.height_mv

    # Cursors of each phase on every settled sample, h1 against the trained data slicers
    figures.update(first_tap_figures(phase_samples(data, sent, arrival, clocks, FIT_FIRST, FIT_BITS), sent,
                                     thresholds, data_step, model))

    # DOUT and EOUT after each rising edge of CK1G75, once words carry sent bits
    outputs = [data[name] for name in DESER_SAVED[1:]]
    shortest, longest = wave.launch_delays(data["t"], data["v(ck1g75)"], outputs, vdd / 2,
                                           after=arrival + WORD_BITS * UI)
    figures["demux_launch_min_ps"] = shortest * 1e12
    figures["demux_launch_max_ps"] = longest * 1e12

    # Board supply's energy over the quiet window (eight whole words), and the die rail in each window
    rail = data["v(vddd)"] - data["v(vssd)"]
    t0, t1 = window_times(start, latency, QUIET_FIRST)
    figures["energy_supply_pj"] = power.energy_per_bit(data["t"], data["i(vboard)"], vdd, t0, t1, WINDOW_BITS)
    figures["quiet_rail_ripple_mvpp"] = power.ripple_mvpp(data["t"], rail, t0, t1)
    figures["rail_ripple_mvpp"] = power.ripple_mvpp(data["t"], rail, *window_times(start, latency, NOISY_FIRST))

    # Pad common mode at the first compared bit against the idle line just
    # before the first bit arrives, with the supply long up
    pad = (data["v(rxp)"] + data["v(rxn)"]) / 2
    idle = arrival - 4 * UI
    if idle < POWER_UP + 1e-9:
        raise SimulationError("the first bit arrives before the supply has settled")
    at_idle = wave.sample(data["t"], pad, [idle])[0]
    at_first = wave.sample(data["t"], pad, [first_time + latency])[0]
    figures["pad_cm_error_mv"] = abs(at_first - at_idle) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Energy of the whole lane
# ----------------------------------------------------------------------------

# The energy rows stand at the typical corner at 14 Gb/s, so only that run
# adds the 1:2 stage on the cell SPICE and the routed control logic. The
# flow that routes the logic runs beside the transistor lane on FLOW_CORES.
WHOLE_ENERGY_RATE = 14e9
FLOW_CORES        = 2
ENERGY_PARTS      = {"supply": "energy_supply_pj", "deser2": "deser2_energy_pj", "ctrl": "ctrl_energy_pj",
                     "clock_sources": "energy_clock_sources_pj"}


def sums_every_block(corner, rate=None):
    """True for the run whose energy counts every block: tt, nominal wire loads, 14 Gb/s."""
    rate = BIT_RATE if rate is None else rate
    return corner.name == "tt" and corner.params.get("wload", 1.0) == 1.0 and rate == WHOLE_ENERGY_RATE


def whole_energy(figures):
    """The lane's energy per bit (pJ) from pad to word, with each part's share in percent."""
    missing = [name for name in ENERGY_PARTS.values() if name not in figures]
    if missing:
        raise SimulationError(f"the energy sum lacks {missing[0]}")
    parts = {part: float(figures[name]) for part, name in ENERGY_PARTS.items()}
    empty = [part for part, value in parts.items() if not value > 0]
    if empty:
        name = ENERGY_PARTS[empty[0]]
        raise SimulationError(f"{name} = {parts[empty[0]]:.6g} is not a positive energy")
    total = sum(parts.values())
    shares = {f"energy_share_{part}_pct": 100.0 * value / total for part, value in parts.items()}
    return {"energy_pj": total, **shares}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = cpu_seconds()
    corner = corner_from_environment()
    whole = sums_every_block(corner)
    if whole:
        import flow
        routing = ThreadPoolExecutor(max_workers=1).submit(flow.run_flow, corner.folder / "flow", FLOW_CORES)

    # the model run of this corner: block fits, sampling instant and the codes that rx_ctrl found
    print(f"bit_rate_gbps = {BIT_RATE * 1e-9:.6g}")
    result = run_model(corner)
    latency, buffer_delay, codes = result.latency, result.clock_delay, result.codes
    print(f"clk_buf_delay_ps = {buffer_delay * 1e12:.3f}")
    print(f"latency_ns = {latency * 1e9:.4f}")
    print(f"model_eye_height_mv = {result.eye_height * 1e3:.3f}")
    print(f"model_adapt_time_us = {result.figures['adapt_time_us']:.4g}")
    print(f"model_timing_margin_ui = {result.figures['timing_margin_ui']:.4g}")
    for phase, p in PHASES.items():
        after_one, after_zero = result.thresholds[p]
        print(f"threshold_{p}_after_one_mv = {after_one * 1e3:.4f}")
        print(f"threshold_{p}_after_zero_mv = {after_zero * 1e3:.4f}")
    for name, value in codes.items():
        print(f"code_{name} = {value}")
    if codes["fp"] or codes["fm"]:
        raise SimulationError("the trained codes leave a mux forced")

    corner.flight = channel_delay(corner)
    print(f"channel_delay_ns = {corner.flight * 1e9:.4f}")

    # One run: flight, settling, the quiet window, the neighbour's start, its
    # window, and the pipeline behind the slicers
    sent = sent_pattern(latency)
    end = START + latency + (NOISY_FIRST + WINDOW_BITS + PIPELINE_UI) * UI
    neighbour_on = window_times(START, latency, QUIET_FIRST)[1]
    print(f"neighbour_start_ns = {neighbour_on * 1e9:.4f}")
    model = deser_model(corner.folder)
    start_levels, kick = bias_start(corner, bias_levels(corner, codes), codes)
    for line in BIAS_LINES:
        print(f"bias_kick_{line}_mv = {kick[line] * 1e3:.3f}")
    text = lane_deck(corner, codes, latency, buffer_delay, sent, START, end, neighbour_on, start_levels, "lane")
    run_ngspice(corner, deck(corner, "Bantra lane, PRBS-7, neighbour on after the quiet window", text), "lane", end)

    data = wave.read_wrdata(corner.folder / "lane.txt", SAVED + DESER_SAVED, layout="single")
    record = run_deser(model, data, corner.vdd, corner.folder)
    thresholds = tuple(result.thresholds[p] for p in PHASES.values())
    figures = lane_figures(corner, data, record, sent, START, latency, thresholds,
                           result.params["slicer"]["data_step"],
                           model_samples(result.params, codes, sent, result.latency))
    figures["agreement_pct"] = agreement(result.eye_height * 1e3, figures["eye_height_mv"])

    # Bench clock sources over the window of the board supply's energy
    t0, t1 = window_times(START, latency, QUIET_FIRST)
    figures["energy_clock_sources_pj"] = clock_energy(corner.folder / "lane_clocks.txt", t0, t1, WINDOW_BITS)

    # The 1:2 stage on the cell SPICE beside the routed logic on the lane's words
    if whole:
        import ctrl_power
        import deser2_spice
        with ThreadPoolExecutor(max_workers=1) as pool:
            stage = pool.submit(deser2_spice.stage_figures, corner, data, START, latency)
            routed = routing.result()
            pairs = ctrl_power.lane_bytes(deser_events(data, corner.vdd))
            figures.update(ctrl_power.ctrl_energy_figures(corner.folder / "ctrl_power", routed.results,
                                                          result.params, pairs, codes))
            figures.update(stage.result())
        figures.update(whole_energy(figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")


def clock_energy(path, t0, t1, bits):
    """Energy per bit (pJ) that both legs of the bench clock deliver over t0..t1, each as its source's v*i.

    Each leg's source sits behind its own 50 ohm, so the figure holds that
    resistor's loss as well as the power into clk_buf's input.
    """
    data = wave.read_wrdata(path, CLOCK_SAVED, layout="single")
    legs = (("v(ckp_s)", "i(bckp)"), ("v(ckn_s)", "i(bckn)"))
    return sum(power.energy_per_bit(data["t"], data[current], data[voltage], t0, t1, bits)
               for voltage, current in legs)


def agreement(model_mv, transistor_mv):
    """Model eye against the transistors' in percent of the transistors' eye, either sign."""
    if not transistor_mv > 0:
        raise SimulationError(f"the transistor eye of {transistor_mv:.3f} mV is closed, so no agreement can be taken")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


if __name__ == "__main__":
    main()
