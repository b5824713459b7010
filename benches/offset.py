#!/usr/bin/env python3
# ============================================================================
# offset.py   mismatch bench: calibration and residual slicer offsets
# ============================================================================

import dataclasses
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lanelib import ROOT, UI, SimulationError, corner_from_environment, deck, printed, run_ngspice

sys.path.insert(0, str(ROOT))

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

SIGMA        = 10e-3      # V, threshold offset of every device
SEEDS        = range(1, 31)
# Cells whose every transistor takes a draw, by their instance in the deck
DRAWN_CELLS  = ("ctle", "summer", "tap_dac", "slicer", "trim_dac")

# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

PERIOD       = 2 * UI     # each slicer decides once a period
FIRST_EDGE   = 50e-12     # CK0's first rising edge at the bench source
SETTLE       = 1          # periods before the loop runs, from the operating point
RESETTLE     = 3          # after a code change, over four time constants of the trim DAC's output
GATE_DELAY   = 100e-12    # after the source edge, once the decision is latched
GATE_WIDTH   = 36e-12
SHRINK       = 0.55       # step ratio from one decision to the next
LOOP_CAP     = 1e-12
DECISION_BAND = 0.03      # V of the latch output over which the step changes sign

# Integration of each run, in the order tried. Either rule alone stopped on
# a time step too small in some seeds: the trapezoidal one at the reference
# input (static run at tt) and at a slicer input (slicer run at ff), Gear's
# at the reference input (static run at ff) unless its tolerances were
# tightened, and a level 1 uV away decided whether the slicer run of one
# seed at ff stopped with Gear's rule. A run that stops so is run again with
# the next choice, and the bench counts those runs; any other failure stops
# the bench.
INTEGRATION  = "* integration"
MAX_STEP     = "{max_step}"
TIGHT        = " abstol=1e-11 chgtol=1e-15"
STATIC_RULES = ((".option method=gear" + TIGHT, ""), (".option method=trap", ""),
                (".option method=trap" + TIGHT, ""), (".option method=gear", ""))
# Slicer runs: the trapezoidal rule with a 1 ps step limit. Against runs at
# 0.5 and 0.25 ps, a trip found at ff moved by up to 24 mV with the
# trapezoidal rule at 2 ps and 6.7 mV with Gear's at 1 ps, and at ss by
# 2.3 mV with Gear's at 2 ps, while the trapezoidal rule at 1 ps came within
# 0.7 mV at ff and 0.2 mV at ss (doc/notes/offset-bench-time-step.md). A
# run that stops on a small time step runs at 0.5 ps, then with Gear's rule
# at 0.25 ps.
SLICER_RULES = ((".option method=trap", "1p"), (".option method=trap", "0.5p"), (".option method=gear", "0.25p"))
retried      = []

# Seeds run two at a time, each seed's runs in a folder of its own
WORKERS      = 2

SLOTS        = ("a", "b", "e")
PHASES       = ("e", "o")
SLICERS      = tuple(phase + slot for phase in PHASES for slot in SLOTS)


class OffsetError(RuntimeError):
    """A run of the mismatch bench that can't give its figures."""


# ----------------------------------------------------------------------------
# Devices and draws
# ----------------------------------------------------------------------------

def cell_devices(netlist_text):
    """Transistors of every subcircuit: name, the four terminals and the model."""
    cells = {}
    current = None
    for line in netlist_text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Nn":
            if len(words) < 6:
                raise OffsetError(f"transistor line in {current} can't be read: {line.strip()}")
            cells[current].append((words[0].lower(), tuple(word.lower() for word in words[1:5]), words[5].lower()))
    return cells


def draw_groups(cells, instances):
    """Flattened device names in groups that share a draw.

    A transistor drawn as parallel instances, with the same four terminals
    and model inside one cell instance, is one device for mismatch.
    """
    groups = []
    for instance, cell in instances:
        if cell not in cells:
            raise OffsetError(f"no subcircuit {cell} in the netlist")
        if not cells[cell]:
            raise OffsetError(f"subcircuit {cell} holds no transistor")
        parallel = {}
        for name, terminals, model in cells[cell]:
            parallel.setdefault((terminals, model), []).append(f"n.{instance}.{name}".lower())
        groups += [sorted(names) for _, names in sorted(parallel.items())]
    return groups


def only(values, instances):
    """The draws of the devices inside these cell instances."""
    prefixes = tuple(f"n.{instance}." for instance, _ in instances)
    return {device: value for device, value in values.items() if device.startswith(prefixes)}


def draws(groups, seed, sigma=SIGMA):
    """delvtrand of every device for one seed, one normal draw per group."""
    random = np.random.default_rng(seed)
    values = {}
    for group in groups:
        value = float(random.normal(0.0, sigma))
        for device in group:
            values[device] = value
    return values


# ----------------------------------------------------------------------------
# Static front end: summer outputs and trim levels
# ----------------------------------------------------------------------------

# States of the summer's offset DACs in the characterising run: each sign
# with no magnitude, then each magnitude bit alone with each sign, from which
# any code follows by superposition. The trim DACs stay at code 0 in that run.
STATES       = [(0, 0), (1, 0)] + [(sign, 1 << bit) for bit in range(5) for sign in (0, 1)]
# No clock runs, so each state settles on its DAC's own time constants. The
# bias lines' 20 ns filters are still recovering from the switching kicks,
# which leaves up to 1.5 mV on the summer output at the larger codes; the
# verifying runs take their levels from an operating point instead.
STATE_TIME   = 1.5e-9
DACS         = ("os_e", "os_o") + tuple(f"trim_{name}" for name in SLICERS)
LIMITS       = {"os": 31, "trim": 63}
BITS         = {"os": 6, "trim": 7}


def sign_magnitude(code):
    return (1 if code < 0 else 0), abs(int(code))


def static_instances():
    found = [("xctle", "ctle")]
    for phase in PHASES:
        found += [(f"xsum_{phase}", "summer"), (f"xh2_{phase}", "tap_dac"), (f"xos1_{phase}", "tap_dac"),
                  (f"xos2_{phase}", "tap_dac")]
        found += [(f"xt_{phase}{slot}", "trim_dac") for slot in SLOTS]
    return found


def slicer_instances():
    return [(f"xs_{name}", "slicer") for name in SLICERS]


def pin_sources(dac, states, vdd, dwell):
    """Pins of one DAC's sign-magnitude code, stepping through its states, one every dwell, 5 ps edges.

    A magnitude beyond the DAC's range stands at its end stop. The sign pin
    follows the state even at zero magnitude, a code that the logic never
    sets but that the superposition of negative codes starts from.
    """
    kind = dac.split("_")[0]
    bits, limit = BITS[kind], LIMITS[kind]
    patterns = [[sign] + [(min(magnitude, limit) >> k) & 1 for k in range(bits - 2, -1, -1)]
                for sign, magnitude in (state[dac] for state in states)]
    lines = []
    for k in range(bits):
        pin = f"{dac}{bits - 1 - k}"
        levels = [pattern[k] * vdd for pattern in patterns]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(index * dwell, levels[index - 1]), (index * dwell + 5e-12, levels[index])]
        lines.append(f"V{pin} {pin} 0 {pwl(points)}" if len(points) > 1 else f"V{pin} {pin} 0 {levels[0]:.6g}")
    return lines


def static_deck(values, states, vdd, dwell=STATE_TIME, probes=()):
    """Summer outputs and trim levels at each state, read at the end of its dwell, and the probed nodes at the first."""
    lines = ["Vdd VDDD 0 {vdd}", "Vss VSSD 0 0", INTEGRATION,
             "* idle line: both pads at the driver's common mode",
             "Vcm PCM 0 {0.72*vdd}", "Vp PCM RXP 0", "Vn PCM RXN 0",
             "Xterm RXP RXN VCM VDDD VSSD rx_term",
             "Xbias IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDDD VSSD rx_bias",
             "Iref VDDD IREF 25u", "Ciref IREF VSSD 50f",
             "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle"]
    for dac in DACS:
        lines += pin_sources(dac, states, vdd, dwell)
    saved = []
    for phase in PHASES:
        offset = " ".join(f"os_{phase}{k}" for k in range(5, -1, -1))
        lines += [f"Xsum_{phase} CP CN SP_{phase} SN_{phase} NB_SUM VDDD VSSD summer",
                  f"Xh2_{phase} SP_{phase} SN_{phase} VDDD VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD tap_dac",
                  f"Xos1_{phase} SP_{phase} SN_{phase} VDDD VSSD {offset} NB_DAC VDDD VSSD tap_dac",
                  f"Xos2_{phase} SP_{phase} SN_{phase} VDDD VSSD {offset} NB_DAC VDDD VSSD tap_dac"]
        saved += [f"sp_{phase}", f"sn_{phase}"]
        for slot in SLOTS:
            name = phase + slot
            bias = "NB_ERR" if slot == "e" else "NB_DAC"
            trim = " ".join(f"trim_{name}{k}" for k in range(6, -1, -1))
            lines.append(f"Xt_{name} TP_{name} TN_{name} {trim} {bias} VDDD VSSD trim_dac")
            saved += [f"tp_{name}", f"tn_{name}"]
    end = len(states) * dwell
    lines += [".control", "set noaskquit"]
    lines += [f"alter @{device}[delvtrand]={value:.6e}" for device, value in values.items()]
    lines += [f"tran 10p {end:.6e} 0 100p", "let sim_end = time[length(time)-1]", "print sim_end"]
    for index in range(len(states)):
        for node in saved:
            lines.append(f"meas tran {node}_{index} find v({node}) at={(index + 1) * dwell - 1e-12:.6e}")
    for node in probes:
        lines.append(f"meas tran probe_{node.replace('.', '_')} find v({node}) at={dwell - 1e-12:.6e}")
    lines.append(".endc")
    return "\n".join(lines), saved, end


def read_static(text, saved, count):
    """Per state: each phase's summer output (differential, common mode) and each trim DAC's output (V)."""
    levels = {node: np.array([printed(text, f"{node}_{index}") for index in range(count)]) for node in saved}
    result = {}
    for phase in PHASES:
        result[f"sum_{phase}"] = levels[f"sp_{phase}"] - levels[f"sn_{phase}"]
        result[f"cm_{phase}"] = (levels[f"sp_{phase}"] + levels[f"sn_{phase}"]) / 2
        for slot in SLOTS:
            name = phase + slot
            result[f"tp_{name}"], result[f"tn_{name}"] = levels[f"tp_{name}"], levels[f"tn_{name}"]
            result[f"trim_{name}"] = levels[f"tp_{name}"] - levels[f"tn_{name}"]
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise OffsetError(f"the static run gave no finite {name}")
    return result


def superposed(levels, code):
    """Level of a binary DAC at a code from the states' levels: the signed zero plus each set bit's own step."""
    sign, magnitude = sign_magnitude(code)
    at = {state: index for index, state in enumerate(STATES)}
    zero = levels[at[(sign, 0)]]
    return zero + sum(levels[at[(sign, 1 << bit)]] - zero for bit in range(5) if magnitude >> bit & 1)


# ----------------------------------------------------------------------------
# Trim DACs: the output at every code from the cell currents at code 0
# ----------------------------------------------------------------------------
# Each cell of a trim DAC is a degenerated current source that the code only
# steers, so its output at any code follows from the cells' currents at code
# 0, each the voltage on its degeneration resistor over the resistor. The
# netlist gives the steering: a cell's home switch joins its drain to TRP (an
# A half) or TRN (a B half) while its control is low, and a set control moves
# the cell onto SIDE, which is on TRP for sign 0 and on TRN for sign 1. A
# control Ck is bit k of the magnitude; a segment line Tj is set once the
# magnitude holds j segments of 8 (the cell's decoder is judged on
# transistors by the verifying runs, which apply the codes found to its pins).
SEGMENT      = 8
SUFFIX       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def resistance(value, rfac):
    """A resistor value of the form 'number[suffix]*rfac' (ohm)."""
    found = re.fullmatch(r"'?\s*([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?\s*\*\s*rfac\s*'?", value.lower())
    if not found:
        raise OffsetError(f"resistor value {value} is not a number times rfac")
    return float(found[1]) * SUFFIX.get(found[2], 1.0) * rfac


def trim_dac_lines(netlist_text):
    """Each element line of the trim_dac subcircuit, as lower-case words."""
    body = re.search(r"(?ims)^\.subckt\s+trim_dac\b.*?^\.ends", netlist_text)
    if not body:
        raise OffsetError("no subcircuit trim_dac in the netlist")
    return [line.lower().split() for line in body[0].split("\n")[1:-1] if line.strip()]


def between(lines, kind, a, b):
    """The one value of the element of a kind (r or c) between nodes a and b."""
    found = [words[3] for words in lines if len(words) >= 4 and words[0][0] == kind and {words[1], words[2]} == {a, b}]
    if len(found) != 1:
        raise OffsetError(f"trim_dac: {len(found)} {'resistors' if kind == 'r' else 'capacitors'} between {a} and {b}")
    return found[0]


def trim_cells(netlist_text):
    """Cells of the trim DAC: degeneration node, resistor value, home (trp or trn) and control; and its loads."""
    lines = trim_dac_lines(netlist_text)
    transistors = [words[:6] for words in lines if words[0][0] == "n" and len(words) >= 6]
    cells = []
    for name, drain, gate, source, _, model in transistors:
        if model != "nmos_lvt" or gate != "mirror" or drain == "mirror":
            continue
        homes = [words for words in transistors if words[5] == "pmos_lvt" and words[1] == drain
                 and words[3] in ("trp", "trn")]
        if len(homes) != 1:
            raise OffsetError(f"trim_dac: cell {name} has {len(homes)} home switches")
        control = homes[0][2]
        if not re.fullmatch(r"c[0-5]|t[1-7]", control):
            raise OffsetError(f"trim_dac: cell {name} is steered by {control}, not a code bit or a segment line")
        cells.append({"cell": name, "node": source, "value": between(lines, "r", source, "vss"),
                      "home": homes[0][3], "control": control})
    if not cells:
        raise OffsetError("trim_dac holds no current cell")
    return cells, {node: between(lines, "r", "vdd", node) for node in ("trp", "trn")}


def trim_lines(netlist_text):
    """The trim DAC's load resistor and decap on each output, as SPICE expressions; TRP and TRN must match."""
    lines = trim_dac_lines(netlist_text)
    found = {(node, kind): between(lines, kind, "vdd", node).strip("'") for node in ("trp", "trn") for kind in "rc"}
    if found["trp", "r"] != found["trn", "r"] or found["trp", "c"] != found["trn", "c"]:
        raise OffsetError("trim_dac: TRP and TRN have different loads")
    return {"load": found["trp", "r"], "decap": found["trp", "c"]}


def control_set(control, magnitude):
    if control[0] == "c":
        return bool(magnitude >> int(control[1:]) & 1)
    return magnitude // SEGMENT >= int(control[1:])


def cell_currents(cells, code):
    """Current of the cells steered onto TRP and onto TRN at a code, for cell currents given in each cell's 'current'."""
    sign, magnitude = sign_magnitude(code)
    side = "trn" if sign else "trp"
    total = {"trp": 0.0, "trn": 0.0}
    for cell in cells:
        total[side if control_set(cell["control"], magnitude) else cell["home"]] += cell["current"]
    return total


def trim_output(zero, cells, loads, code):
    """TRP and TRN (V) at a code, from their levels at code 0 and the cells' currents."""
    at_zero, at_code = cell_currents(cells, 0), cell_currents(cells, code)
    return tuple(zero[node] - loads[node] * (at_code[node] - at_zero[node]) for node in ("trp", "trn"))


# ----------------------------------------------------------------------------
# Slicers: trip points by a tracking loop
# ----------------------------------------------------------------------------

def plan(segments):
    """Times of each segment: its start, loop windows and read-out.

    segments holds (levels, first step in V, decisions) in run order. The
    loop's step shrinks by SHRINK from one decision to the next, starting
    again at the first step in each segment, so a segment reaches
    first / (1 - SHRINK) from where the last one ended.
    """
    timeline = []
    start = 0.0
    for levels, first, decisions in segments:
        settle = SETTLE if not timeline else RESETTLE
        edges = FIRST_EDGE + PERIOD * (round(start / PERIOD) + settle + np.arange(decisions))
        windows = [(edge + GATE_DELAY, first * SHRINK ** k) for k, edge in enumerate(edges)]
        # the odd phase's last window closes half a period after the even one's
        end = float(edges[-1] + 1.5 * PERIOD)
        timeline.append({"levels": levels, "start": start, "windows": windows, "read": end - 2e-12, "end": end})
        start = end - FIRST_EDGE
    return timeline


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def stepped(name, node, timeline, key):
    """A source that holds levels[key] of each segment, moving 5 ps after the segment starts."""
    points = [(0.0, timeline[0]["levels"][key])]
    for entry, before in zip(timeline[1:], timeline[:-1]):
        points += [(entry["start"], before["levels"][key]), (entry["start"] + 5e-12, entry["levels"][key])]
    return f"V{name} {node} 0 {pwl(points)}"


def gate_source(name, timeline, delay):
    """Loop windows of one phase: each window's height is its step in volts."""
    points = [(0.0, 0.0)]
    for entry in timeline:
        for time, step in entry["windows"]:
            time += delay
            points += [(time, 0.0), (time + 2e-12, step), (time + 2e-12 + GATE_WIDTH, step),
                       (time + 4e-12 + GATE_WIDTH, 0.0)]
    return f"V{name} {name} 0 {pwl(points)}"


def slicer_deck(timeline, values, line):
    """Six slicers, each on the summer's and its trim DAC's Thevenin levels, with its own loop.

    levels of a segment hold, per slicer x: in_x (differential level at the
    summer output), cm_x (its common mode), tp_x and tn_x (the trim DAC's
    output levels). The summer output is a source behind its 214 ohm loads,
    and each trim level a source behind the DAC's own load and decap (line,
    from trim_lines), so the kickback meets the impedance of the lane.
    """
    end = timeline[-1]["end"]
    lines = ["Vdd VDDD 0 {vdd}", "Vss VSSD 0 0", INTEGRATION,
             "* bench clocks, CK180 half a period after CK0",
             f"Vck_e CKS_e 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.6e})",
             f"Vck_o CKS_o 0 PULSE(0 {{vdd}} {FIRST_EDGE + PERIOD / 2:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} "
             f"{PERIOD:.6e})",
             gate_source("g_e", timeline, 0.0), gate_source("g_o", timeline, PERIOD / 2)]
    for name in SLICERS:
        phase = name[0]
        lines += [f"* slicer {name}",
                  stepped(f"in_{name}", f"IN_{name}", timeline, f"in_{name}"),
                  stepped(f"cm_{name}", f"CM_{name}", timeline, f"cm_{name}"),
                  stepped(f"tp_{name}", f"TPS_{name}", timeline, f"tp_{name}"),
                  stepped(f"tn_{name}", f"TNS_{name}", timeline, f"tn_{name}"),
                  # the loop's level s_x adds to the summer output at this slicer
                  f"Bp_{name} SPS_{name} 0 V = v(CM_{name}) + 0.5 * (v(IN_{name}) + v(S_{name}))",
                  f"Bn_{name} SNS_{name} 0 V = v(CM_{name}) - 0.5 * (v(IN_{name}) + v(S_{name}))",
                  f"Rp_{name} SPS_{name} INP_{name} {{214*rfac}}",
                  f"Rn_{name} SNS_{name} INN_{name} {{214*rfac}}",
                  f"Rtp_{name} TPS_{name} TP_{name} {{{line['load']}}}",
                  f"Rtn_{name} TNS_{name} TN_{name} {{{line['load']}}}",
                  f"Ctp_{name} TP_{name} VDDD {{{line['decap']}}}",
                  f"Ctn_{name} TN_{name} VDDD {{{line['decap']}}}",
                  f"Xs_{name} INP_{name} INN_{name} TP_{name} TN_{name} CK_{name} QP_{name} QN_{name} "
                  f"VDDD VSSD slicer",
                  f"Xr_{name} QN_{name} QP_{name} Q_{name} QB_{name} VDDD VSSD sr_latch",
                  f"Nlp_{name} L_{name} Q_{name} VDDD VDDD pmos_lvt nfin=2 l=20n",
                  f"Nln_{name} L_{name} Q_{name} VSSD VSSD nmos_lvt nfin=2 l=20n",
                  f"Nbp_{name} CKB_{name} CKS_{phase} VDDD VDDD pmos_lvt nfin=4 l=20n",
                  f"Nbn_{name} CKB_{name} CKS_{phase} VSSD VSSD nmos_lvt nfin=4 l=20n",
                  f"Ncp_{name} CK_{name} CKB_{name} VDDD VDDD pmos_lvt nfin=8 l=20n",
                  f"Ncn_{name} CK_{name} CKB_{name} VSSD VSSD nmos_lvt nfin=8 l=20n",
                  f"Cck_{name} CK_{name} VSSD 2f",
                  f"Cs_{name} S_{name} 0 {LOOP_CAP}",
                  f"Bs_{name} 0 S_{name} I = {-LOOP_CAP / (GATE_WIDTH + 2e-12):.6g} * v(g_{phase}) * "
                  f"tanh((v(Q_{name}) - {{vdd/2}}) / {DECISION_BAND})"]
    control = [".control", "set noaskquit"]
    control += [f"alter @{device}[delvtrand]={value:.6e}" for device, value in values.items()]
    control += [f"tran 1p {end:.6e} 0 {MAX_STEP}", "let sim_end = time[length(time)-1]", "print sim_end"]
    for index, entry in enumerate(timeline):
        for name in SLICERS:
            control.append(f"meas tran r{index}_{name} find v(s_{name}) at={entry['read']:.6e}")
    control.append(".endc")
    return "\n".join(lines + control)


def tracked(text, count):
    """Each slicer's loop level (V) at the end of each segment."""
    return [{name: printed(text, f"r{index}_{name}") for name in SLICERS} for index in range(count)]


# ----------------------------------------------------------------------------
# Seed: characterise, calibrate, verify
# ----------------------------------------------------------------------------

# Characterising segments: trim code of the data and error slicers, the
# loop's first step (V) and its decisions. The first reaches 133 mV from
# zero, the second 111 mV from the first's trip points and the third 244 mV
# from the second's, with last steps of 0.50, 0.23 and 0.15 mV; the second
# calibration runs on tables that the first verification has corrected, so
# the characterisation need not be finer.
CHARACTERISE = ((0,    0,  60e-3,  9),
                (32,   16, 50e-3,  10),
                (-32, -16, 110e-3, 12))
# The verifying segments start at the summer output's own level. After the
# first calibration the loop reaches 67 mV about it, to 0.14 mV, so that the
# tables of a slicer that the first search left far off can still be
# corrected; after the second it reaches 22 mV, to 0.08 mV.
VERIFY_FIRST = (30e-3, 10)
VERIFY       = (10e-3, 9)


def reach(loop):
    """Furthest level (V) that a loop of (first step, decisions) reaches from where it starts."""
    return loop[0] / (1 - SHRINK)


VERIFY_REACH = reach(VERIFY)
VERIFY_DWELL = 0.2e-9     # the static run at the codes found holds its operating point
# Input noise of the replayed decisions at the slicers: the model's 1 mV rms
# at the pads through its noise gain of 1.6 to 1.8
NOISE        = 1.7e-3


def run_rules(corner, title, body, name, end, rules):
    """One deck, run again with the next integration rule while it stops on a time step too small."""
    for index, (rule, step) in enumerate(rules):
        try:
            text = body.replace(INTEGRATION, rule, 1).replace(MAX_STEP, step)
            return run_ngspice(corner, deck(corner, title, text), name, expect_end=end)
        except SimulationError:
            log = corner.folder / f"{name}.log"
            stopped = log.exists() and "Timestep too small" in log.read_text(errors="replace")
            if not stopped or index == len(rules) - 1:
                raise
            retried.append(name)
            print(f"{name}: time step too small with '{rule}' {step}, run again with "
                  f"'{rules[index + 1][0]}' {rules[index + 1][1]}")


def slicer_levels(static, index, trims=None, input_levels=None):
    """Levels of one slicer segment: summer common mode and level, and each trim DAC's outputs.

    static holds the run's levels at each state; index picks the state. The
    trim levels come from that state unless trims gives (TRP, TRN) for each
    slicer, and the summer level is 0 unless input_levels gives each phase's.
    """
    levels = {}
    for name in SLICERS:
        phase = name[0]
        tp, tn = trims[name] if trims else (static[f"tp_{name}"][index], static[f"tn_{name}"][index])
        levels[f"in_{name}"] = float(input_levels[phase] if input_levels else 0.0)
        levels[f"cm_{name}"] = float(static[f"cm_{phase}"][index])
        levels[f"tp_{name}"] = float(tp)
        levels[f"tn_{name}"] = float(tn)
    return levels


def summer_states(state):
    """One state of both summer offset DACs, the trim DACs at code 0."""
    return {dac: (state if dac.startswith("os") else (0, 0)) for dac in DACS}


def characterise(corner, values, seed, cells, loads, line):
    """Summer output at every offset code and each slicer's trip at every trim code, for one seed (V)."""
    static_values = only(values, static_instances())
    probes = [f"xt_{name}.{cell['node']}" for name in SLICERS for cell in cells]
    text, saved, end = static_deck(static_values, [summer_states(state) for state in STATES], corner.vdd,
                                   probes=probes)
    text = run_rules(corner, f"static front end, seed {seed}", text, f"static_{seed:02d}", end, STATIC_RULES)
    static = read_static(text, saved, len(STATES))
    index_of = {state: index for index, state in enumerate(STATES)}
    zero = index_of[(0, 0)]

    # each slicer's trim DAC: its cells' currents at code 0 and its output at every code
    rfac = corner.params["rfac"]
    load = {node: resistance(value, rfac) for node, value in loads.items()}
    outputs = {}
    for name in SLICERS:
        own = [dict(cell, current=printed(text, f"probe_xt_{name}_{cell['node']}") / resistance(cell["value"], rfac))
               for cell in cells]
        start = {"trp": static[f"tp_{name}"][zero], "trn": static[f"tn_{name}"][zero]}
        outputs[name] = {code: trim_output(start, own, load, code) for code in range(-63, 64)}

    segments = [(slicer_levels(static, zero, trims={name: outputs[name][error if name[1] == "e" else data]
                                                     for name in SLICERS}), first, decisions)
                for data, error, first, decisions in CHARACTERISE]
    timeline = plan(segments)
    text = run_rules(corner, f"slicer trips, seed {seed}", slicer_deck(timeline, only(values, slicer_instances()), line),
                     f"trips_{seed:02d}", timeline[-1]["end"], SLICER_RULES)
    trips = tracked(text, len(timeline))

    table = {"seed": seed, "summer": {}, "trip": {}, "level": {}, "zero": {}, "gain": {}}
    for phase in PHASES:
        table["summer"][phase] = [float(superposed(static[f"sum_{phase}"], code)) for code in range(-31, 32)]
    for name in SLICERS:
        error = name[1] == "e"
        level = {code: tp - tn for code, (tp, tn) in outputs[name].items()}
        zero, high, low = (segment[error] for segment in CHARACTERISE)
        gain = {}
        for side, code, trip in (("positive", high, trips[1][name]), ("negative", low, trips[2][name])):
            step = level[code] - level[zero]
            if abs(step) < 1e-3:
                raise OffsetError(f"seed {seed}: trim DAC {name} moved by {step * 1e3:.3f} mV over its test codes")
            gain[side] = float((trip - trips[0][name]) / step)
        table["level"][name] = [float(level[code]) for code in range(-63, 64)]
        table["zero"][name] = {"trip": float(trips[0][name]), "level": float(level[zero])}
        table["gain"][name] = gain
        table["trip"][name] = trip_line(table, name)
    return table


def verify(corner, values, seed, codes, name, line, loop=VERIFY):
    """Each slicer's residual trip (V) with the codes found, and each phase's summer output (V).

    The summer output and the trim levels come from the operating point at
    those codes, and each slicer's loop runs about the summer output's own
    level.
    """
    state = {dac: sign_magnitude(codes[dac]) for dac in DACS}
    text, saved, end = static_deck(only(values, static_instances()), [state], corner.vdd, dwell=VERIFY_DWELL)
    static = read_static(run_rules(corner, f"static front end at the codes found, seed {seed}", text,
                                   f"{name}_static_{seed:02d}", end, STATIC_RULES), saved, 1)
    summer = {phase: static[f"sum_{phase}"][0] for phase in PHASES}
    segments = [(slicer_levels(static, 0, input_levels=summer), *loop)]
    timeline = plan(segments)
    text = run_rules(corner, f"residual trips, seed {seed}", slicer_deck(timeline, only(values, slicer_instances()), line),
                     f"{name}_{seed:02d}", timeline[-1]["end"], SLICER_RULES)
    return tracked(text, 1)[0], summer


def trip_line(table, name):
    """Trip (V) at trim codes -63 to 63: through the trip at code 0, on each sign's gain against the trim level."""
    zero, gain = table["zero"][name], table["gain"][name]
    return [zero["trip"] + gain["negative" if code < 0 else "positive"] * (level - zero["level"])
            for code, level in zip(range(-63, 64), table["level"][name])]


def corrected(table, codes, residual, summer, loop=VERIFY_FIRST):
    """A seed's tables made to agree with the transistors at the codes found.

    Each phase's summer table moves to the summer output at its code. Each
    slicer's gain on the side of its code is set so that the line through
    the trip at code 0 meets the trip measured at the code found. A residual
    at the edge of the reach of the loop that measured it, or a code of 0,
    leaves that slicer's line as it was.
    """
    table = json.loads(json.dumps(table))
    for phase in PHASES:
        shift = summer[phase] - table["summer"][phase][codes[f"os_{phase}"] + 31]
        table["summer"][phase] = [level + shift for level in table["summer"][phase]]
    for name in SLICERS:
        phase, code = name[0], codes[f"trim_{name}"]
        level = table["level"][name][code + 63] - table["zero"][name]["level"]
        if code == 0 or abs(residual[name]) > 0.98 * reach(loop) or abs(level) < 1e-4:
            continue
        trip = residual[name] + table["summer"][phase][codes[f"os_{phase}"] + 31]
        side = "negative" if code < 0 else "positive"
        table["gain"][name][side] = (trip - table["zero"][name]["trip"]) / level
        table["trip"][name] = trip_line(table, name)
    return table


# ----------------------------------------------------------------------------
# Calibration through rx_ctrl
# ----------------------------------------------------------------------------

def calibrate(folder, tables):
    """rx_ctrl's calibration on each seed's tables, all seeds in one Icarus run."""
    from model.train import build, simulate
    build_dir = build(folder)
    config = {"noise": NOISE, "seeds": tables}
    outcome = simulate(build_dir, "offsets", "calibrate_seeds", folder / "calibration", config)
    if outcome.get("error") or outcome.get("test_failed"):
        raise OffsetError(f"calibration run failed: {outcome.get('error', 'test failed')}")
    found = outcome["seeds"]
    if [entry["seed"] for entry in found] != [table["seed"] for table in tables]:
        raise OffsetError("the calibration run did not return every seed in order")
    return found


# ----------------------------------------------------------------------------
# Seeds in parallel
# ----------------------------------------------------------------------------

def seed_corner(corner, seed):
    """The corner with a run folder of the seed's own, so that two workers never share one."""
    folder = corner.folder / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


def in_worker(job):
    """One seed's step in a worker: its result and the runs that it integrated again."""
    function, args = job
    retried.clear()
    return function(*args), list(retried)


def per_seed(jobs):
    """Each (function, arguments) job, WORKERS at a time, results in the order of the jobs."""
    results = []
    with ProcessPoolExecutor(WORKERS) as pool:
        for result, again in pool.map(in_worker, jobs):
            retried.extend(again)
            results.append(result)
    return results


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst(residuals):
    """Largest magnitude over every seed and slicer, with the seed and slicer where it falls."""
    best = None
    for seed, values in residuals.items():
        for name, value in values.items():
            if not np.isfinite(value):
                raise OffsetError(f"seed {seed}: residual of slicer {name} is not finite")
            if best is None or abs(value) > abs(best[0]):
                best = (value, seed, name)
    if best is None:
        raise OffsetError("no residual was measured")
    return best


def report(entry, residual, run, loop=VERIFY):
    codes = entry["codes"]
    shown = " ".join(f"{key}={codes[key]}" for key in DACS)
    trips = " ".join(f"{name}={residual[name] * 1e3:+.2f}" for name in SLICERS)
    beyond = [name for name in SLICERS if abs(residual[name]) > 0.98 * reach(loop)]
    print(f"{run} seed {entry['seed']:2d}: state {entry['state']} cause {entry['cause']} {shown} | residual mV {trips}"
          + (f" | beyond the loop's reach: {' '.join(beyond)}" if beyond else ""))


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = corner_from_environment()
    cells = cell_devices(corner.netlist.read_text())
    groups = draw_groups(cells, static_instances() + slicer_instances())
    count = int(os.environ.get("OFFSET_SEEDS", len(SEEDS)))
    seeds = list(SEEDS)[:count]
    print(f"devices = {sum(len(group) for group in groups)}")
    print(f"draws = {len(groups)}")
    print(f"sigma_mv = {SIGMA * 1e3:g}")

    trims, loads = trim_cells(corner.netlist.read_text())
    line = trim_lines(corner.netlist.read_text())
    print(f"trim_cells = {len(trims)}")
    drawn = {seed: draws(groups, seed) for seed in seeds}
    tables = per_seed([(characterise, (seed_corner(corner, seed), drawn[seed], seed, trims, loads, line))
                       for seed in seeds])

    # first calibration on the characterised tables, then again on tables
    # that agree with the transistors at the codes of the first
    first = calibrate(corner.folder / "first", tables)
    checked = per_seed([(verify, (seed_corner(corner, entry["seed"]), drawn[entry["seed"]], entry["seed"],
                                  entry["codes"], "first", line, VERIFY_FIRST)) for entry in first])
    moved = []
    for table, entry, (residual, summer) in zip(tables, first, checked):
        moved.append(corrected(table, entry["codes"], residual, summer, VERIFY_FIRST))
        report(entry, residual, "first", VERIFY_FIRST)
    found = calibrate(corner.folder / "final", moved)
    checked = per_seed([(verify, (seed_corner(corner, entry["seed"]), drawn[entry["seed"]], entry["seed"],
                                  entry["codes"], "final", line)) for entry in found])
    residuals = {}
    for entry, (residual, _) in zip(found, checked):
        residuals[entry["seed"]] = residual
        report(entry, residual, "final")
    (corner.folder / "offsets.json").write_text(json.dumps({"tables": tables, "first": first, "moved": moved,
                                                           "found": found, "residuals": residuals}, indent=1))
    value, seed, name = worst(residuals)
    calibrated = sum(1 for entry in found if entry["state"] == 3 and entry["done"])
    beyond = sum(1 for values in residuals.values() for level in values.values() if abs(level) > 0.98 * VERIFY_REACH)
    # a residual at the loop's reach is a lower bound
    print(f"residuals_beyond_reach = {beyond}")
    print(f"runs_integrated_again = {len(retried)}")
    print(f"worst_seed = {seed}")
    print(f"worst_slicer = {name}")
    print(f"seeds = {len(seeds)}")
    print(f"seeds_calibrated = {calibrated}")
    print(f"residual_mv = {abs(value) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, SimulationError, RuntimeError, ValueError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
