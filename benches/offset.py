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

from lanelib import (OP_FAILED, ROOT, SOLVER, UI, SimulationError, corner_from_environment, deck, printed,
                     run_ngspice, sparse)

sys.path.insert(0, str(ROOT))

from model.fit import cpu_seconds  # noqa: E402

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

SIGMA        = 10e-3      # V, threshold offset of every device
SEEDS        = range(1, 31)
# Trim DAC cell of each kind of slicer
TRIM_CELLS   = {"data": "trim_dac", "error": "trim_dac_err"}
# Cells whose every transistor takes a draw, by their instance in the deck
DRAWN_CELLS  = ("ctle", "summer", "tap_dac", "slicer") + tuple(TRIM_CELLS.values())

# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

PERIOD       = 2 * UI     # each slicer decides once a period
FIRST_EDGE   = 50e-12     # CK0's first rising edge at the bench source
# The first decision after the operating point starts from fully reset
# nodes and missed a trip 1 mV away, so the loop counts from the second.
SETTLE       = 1          # periods before the loop runs, from the operating point
RESETTLE     = 3          # after a code change, over four time constants of the trim DAC's output
GATE_DELAY   = 100e-12    # after the source edge, once the decision is latched
GATE_WIDTH   = 36e-12
SHRINK       = 0.55       # step ratio from one decision to the next
LOOP_CAP     = 1e-12
DECISION_BAND = 0.03      # V of the latch output over which the step changes sign

# Loops as (first step in V, decisions), each about a start level of its
# own. The trip at code 0 needs about 1 mV for the calibration's tables,
# and its loop starts where the slicer's draws put it (nominal_slicer).
# Every residual is measured to the final resolution, since it is the
# figure wherever the next calibration keeps its codes. Its loop starts at
# the summer output. At ss with wload = 2, loops started at the tables'
# value moved residuals by up to 0.89 mV against loops started there, by
# the slicer's memory of its last decision. The first decision that a loop
# counts still went the wrong way for a trip 0.23 mV away, after which the
# loop comes back at most 0.22 first steps beyond its start, so no loop
# starts with a step of less than 10 mV.
ZERO_LOOP    = (18e-3,  6)     # 40 mV about the trip that the draws predict, to 0.91 mV
FIRST_LOOP   = (10e-3,  9)     # 22 mV, to 0.084 mV
WIDER_LOOP   = (30e-3,  11)    # 67 mV, to 0.076 mV
WIDER_ZERO   = (60e-3,  8)     # 133 mV, to 0.91 mV
WIDE_ZERO    = (110e-3, 8)     # 244 mV, to 1.7 mV
WIDE_LOOP    = (110e-3, 13)    # 244 mV, to 0.084 mV
# A loop that never turned after its first decision ends at its reach, and
# runs again from there with the next loop
ZERO_LADDER  = (ZERO_LOOP, WIDER_ZERO, WIDE_ZERO)
FIRST_LADDER = (FIRST_LOOP, WIDER_LOOP, WIDE_LOOP)
widened      = []

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

# Slicer runs: the trapezoidal rule with a 1 ps step limit. Against runs at
# 0.5 and 0.25 ps, a trip found at ff moved by up to 24 mV with the
# trapezoidal rule at 2 ps and 6.7 mV with Gear's at 1 ps, and at ss by
# 2.3 mV with Gear's at 2 ps, while the trapezoidal rule at 1 ps came within
# 0.7 mV at ff and 0.2 mV at ss (doc/notes/offset-bench-time-step.md). A
# run that stops on a small time step runs at 0.5 ps, then with Gear's rule
# at 0.25 ps, and the bench counts those runs. Any other failure stops the
# bench.
INTEGRATION  = "* integration"
MAX_STEP     = "{max_step}"
SLICER_RULES = ((".option method=trap", "1p"), (".option method=trap", "0.5p"), (".option method=gear", "0.25p"))
retried      = []

# Seeds run one at a time, each seed's runs in a folder of its own, so that
# the bench holds one core beside the lanes
WORKERS      = 1

SLOTS        = ("a", "b", "e")
PHASES       = ("e", "o")
SLICERS      = tuple(phase + slot for phase in PHASES for slot in SLOTS)


def kind(name):
    """The kind of a slicer, data or error, from the second letter of its name."""
    return "error" if name[1] == "e" else "data"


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
# Front end and trim DACs: operating points
# ----------------------------------------------------------------------------

# States of the summer's offset DACs: each sign with no magnitude, then each
# magnitude bit alone with each sign, from which any code follows by
# superposition. Each state is an operating point of its own.
STATES       = [(0, 0), (1, 0)] + [(sign, 1 << bit) for bit in range(5) for sign in (0, 1)]
DACS         = ("os_e", "os_o") + tuple(f"trim_{name}" for name in SLICERS)
LIMITS       = {"os": 31, "trim": 63}
BITS         = {"os": 6, "trim": 7}
# The front end and the trim DACs meet only at the bias lines' gates, so
# each runs in a deck of its own. Apart, the trim levels moved by 0.6 uV.
BIAS         = ["Vdd VDDD 0 {vdd}", "Vss VSSD 0 0",
                "Xbias IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDDD VSSD rx_bias",
                "Iref VDDD IREF 25u", "Ciref IREF VSSD 50f"]


def sign_magnitude(code):
    return (1 if code < 0 else 0), abs(int(code))


def static_instances():
    """Cell instances of the front end and trim DACs, in the order of their draws."""
    found = [("xctle", "ctle")]
    for phase in PHASES:
        found += [(f"xsum_{phase}", "summer"), (f"xh2_{phase}", "tap_dac"), (f"xos1_{phase}", "tap_dac"),
                  (f"xos2_{phase}", "tap_dac")]
        found += [(f"xt_{phase}{slot}", TRIM_CELLS[kind(phase + slot)]) for slot in SLOTS]
    return found


def front_instances():
    return [(instance, cell) for instance, cell in static_instances() if cell not in TRIM_CELLS.values()]


def trim_instances():
    return [(instance, cell) for instance, cell in static_instances() if cell in TRIM_CELLS.values()]


def slicer_instances():
    return [(f"xs_{name}", "slicer") for name in SLICERS]


def pin_lines(states, vdd):
    """Sources on each DAC's sign-magnitude pins at its (sign, magnitude) state.

    A magnitude beyond the DAC's range stands at its end stop. The sign pin
    follows the state even at zero magnitude, a code that the logic never
    sets but that the superposition of negative codes starts from.
    """
    lines = []
    for dac, (sign, magnitude) in states.items():
        kind = dac.split("_")[0]
        bits, limit = BITS[kind], LIMITS[kind]
        pattern = [sign] + [(min(magnitude, limit) >> k) & 1 for k in range(bits - 2, -1, -1)]
        lines += [f"V{dac}{bits - 1 - k} {dac}{bits - 1 - k} 0 {level * vdd:.6g}" for k, level in enumerate(pattern)]
    return lines


def front_deck(states, vdd):
    """Pads, CTLE, both summers and their tap DACs, the offset DACs at their states."""
    lines = BIAS + ["* idle line: both pads at the driver's common mode",
                    "Vcm PCM 0 {0.72*vdd}", "Vp PCM RXP 0", "Vn PCM RXN 0",
                    "Xterm RXP RXN VCM VDDD VSSD rx_term",
                    "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle"]
    lines += pin_lines({dac: states[dac] for dac in ("os_e", "os_o")}, vdd)
    for phase in PHASES:
        offset = " ".join(f"os_{phase}{k}" for k in range(5, -1, -1))
        lines += [f"Xsum_{phase} CP CN SP_{phase} SN_{phase} NB_SUM VDDD VSSD summer",
                  f"Xh2_{phase} SP_{phase} SN_{phase} VDDD VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD tap_dac",
                  f"Xos1_{phase} SP_{phase} SN_{phase} VDDD VSSD {offset} NB_DAC VDDD VSSD tap_dac",
                  f"Xos2_{phase} SP_{phase} SN_{phase} VDDD VSSD {offset} NB_DAC VDDD VSSD tap_dac"]
    return lines


def trim_deck(states, vdd):
    """The six trim DACs, each of its slicer's kind on that kind's bias line, each at its own state."""
    lines = BIAS + pin_lines({f"trim_{name}": states[f"trim_{name}"] for name in SLICERS}, vdd)
    for name in SLICERS:
        bias = "NB_ERR" if kind(name) == "error" else "NB_DAC"
        trim = " ".join(f"trim_{name}{k}" for k in range(6, -1, -1))
        lines.append(f"Xt_{name} TP_{name} TN_{name} {trim} {bias} VDDD VSSD {TRIM_CELLS[kind(name)]}")
    return lines


def zero_states(states=None):
    """Every DAC at code 0, or the offset DACs at a state and the trim DACs at code 0."""
    return {dac: (states if states and dac.startswith("os") else (0, 0)) for dac in DACS}


def read_raw(text):
    """Node voltages of a one-point ASCII raw file by lower-case node name, without device-internal nodes."""
    head, found, values = text.partition("Values:")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not found or not count or not points or int(points[1]) != 1:
        raise OffsetError("the operating point's raw file is not one point of named variables")
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2])
    numbers = values.split()
    if len(names) != int(count[1]) or len(numbers) != len(names) + 1:
        raise OffsetError("the operating point's raw file holds a different number of names and values")
    levels = {}
    for name, number in zip(names, numbers[1:]):
        node = re.fullmatch(r"v\(([^#()]+)\)", name.lower())
        if node:
            level = float(number)
            if not np.isfinite(level):
                raise OffsetError(f"the operating point gave no finite level at {node[1]}")
            levels[node[1]] = level
    if not levels:
        raise OffsetError("the operating point's raw file holds no node voltage")
    return levels


def operating_point(corner, title, lines, values, guess, name):
    """Every node voltage (V) of an operating point, Newton starting from the guessed levels.

    Without a guess the operating point takes ngspice's dynamic gmin
    stepping, 2 to 3 s for either deck at tt. From the levels of a nearby
    operating point it takes a few iterations.
    """
    lines = lines + [f".nodeset v({node})={level:.9g}" for node, level in guess.items()]
    alters = [f"alter @{device}[delvtrand]={value:.6e}" for device, value in values.items()]
    control = [".control", "set noaskquit", *alters, "op", "set filetype=ascii", f"write {name}.raw all", ".endc"]
    raw = corner.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    run_ngspice(corner, deck(corner, title, "\n".join(lines + control)), name)
    if not raw.exists():
        raise OffsetError(f"{name}: ngspice wrote no operating point")
    levels = read_raw(raw.read_text())
    raw.unlink()
    return levels


def shifted(nominal, own, reference):
    """Nominal levels moved by a seed's own offset from the nominal at a reference state."""
    return {node: level + own.get(node, reference.get(node, 0.0)) - reference.get(node, 0.0)
            for node, level in nominal.items()}


def node_phase(node):
    """The phase whose offset code moves a front-end node, or None for the shared nodes."""
    found = re.fullmatch(r"x[a-z0-9]+_([eo])\..+|(?:sp|sn)_([eo])|os_([eo])\d", node)
    return next((group for group in found.groups() if group), None) if found else None


def superposed(levels, code):
    """Level of a binary DAC at a code from the states' levels: the signed zero plus each set bit's own step."""
    sign, magnitude = sign_magnitude(code)
    at = {state: index for index, state in enumerate(STATES)}
    zero = levels[at[(sign, 0)]]
    return zero + sum(levels[at[(sign, 1 << bit)]] - zero for bit in range(5) if magnitude >> bit & 1)


def front_guess(states, codes):
    """Front-end node levels at each phase's offset code, superposed from the levels at the STATES."""
    guess = {}
    for node, zero in states[0].items():
        phase = node_phase(node)
        guess[node] = zero if phase is None else superposed([levels[node] for levels in states], codes[f"os_{phase}"])
    return guess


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


def trim_dac_lines(netlist_text, cell):
    """Each element line of a trim DAC subcircuit (trim_dac or trim_dac_err), as lower-case words."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text)
    if not body:
        raise OffsetError(f"no subcircuit {cell} in the netlist")
    return [line.lower().split() for line in body[0].split("\n")[1:-1] if line.strip()]


def between(lines, cell, element, a, b):
    """The one value of the element of a type (r or c) between nodes a and b."""
    found = [words[3] for words in lines
             if len(words) >= 4 and words[0][0] == element and {words[1], words[2]} == {a, b}]
    if len(found) != 1:
        raise OffsetError(f"{cell}: {len(found)} {'resistors' if element == 'r' else 'capacitors'} "
                          f"between {a} and {b}")
    return found[0]


def trim_cells(netlist_text, cell):
    """Cells of a trim DAC: degeneration node, resistor value, home (trp or trn) and control; and its loads."""
    lines = trim_dac_lines(netlist_text, cell)
    transistors = [words[:6] for words in lines if words[0][0] == "n" and len(words) >= 6]
    cells = []
    for name, drain, gate, source, _, model in transistors:
        if model != "nmos_lvt" or gate != "mirror" or drain == "mirror":
            continue
        homes = [words for words in transistors if words[5] == "pmos_lvt" and words[1] == drain
                 and words[3] in ("trp", "trn")]
        if len(homes) != 1:
            raise OffsetError(f"{cell}: cell {name} has {len(homes)} home switches")
        control = homes[0][2]
        if not re.fullmatch(r"c[0-5]|t[1-7]", control):
            raise OffsetError(f"{cell}: cell {name} is steered by {control}, not a code bit or a segment line")
        cells.append({"cell": name, "node": source, "value": between(lines, cell, "r", source, "vss"),
                      "home": homes[0][3], "control": control})
    if not cells:
        raise OffsetError(f"{cell} holds no current cell")
    return cells, {node: between(lines, cell, "r", "vdd", node) for node in ("trp", "trn")}


def trim_lines(netlist_text, cell):
    """A trim DAC's load resistor and decap on each output, as SPICE expressions; TRP and TRN must match."""
    lines = trim_dac_lines(netlist_text, cell)
    found = {(node, element): between(lines, cell, element, "vdd", node).strip("'")
             for node in ("trp", "trn") for element in "rc"}
    if found["trp", "r"] != found["trn", "r"] or found["trp", "c"] != found["trn", "c"]:
        raise OffsetError(f"{cell}: TRP and TRN have different loads")
    return {"load": found["trp", "r"], "decap": found["trp", "c"]}


def trim_dacs(netlist_text):
    """Each kind's trim DAC: its cells, its loads, and the load and decap that the slicer runs put behind it."""
    found = {}
    for sort, cell in TRIM_CELLS.items():
        cells, loads = trim_cells(netlist_text, cell)
        found[sort] = {"cells": cells, "loads": loads, "line": trim_lines(netlist_text, cell)}
    return found


def slicer_lines(dacs):
    """The load and decap behind each slicer's trim levels, those of its own kind of trim DAC."""
    return {name: dacs[kind(name)]["line"] for name in SLICERS}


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


def trim_outputs(levels, name, cells, loads, rfac):
    """(TRP, TRN) of one trim DAC at codes -63 to 63, from the node levels of its operating point at code 0.

    cells and loads must be those of the DAC's own kind (trim_dacs), since
    the two kinds' loads differ.
    """
    load = {node: resistance(value, rfac) for node, value in loads.items()}
    own = [dict(cell, current=levels[f"xt_{name}.{cell['node']}"] / resistance(cell["value"], rfac)) for cell in cells]
    start = {"trp": levels[f"tp_{name}"], "trn": levels[f"tn_{name}"]}
    return {code: trim_output(start, own, load, code) for code in range(-63, 64)}


# Trim DAC states without mismatch from which the node levels at any code
# follow: each sign with each count of segments, and each binary bit alone.
# The decoder's lines are right at every code built so, which a guess from
# code 0 alone leaves wrong, and with such a guess the operating point of
# the trim DACs took ngspice's gmin stepping again. Each state is a deck of its
# own: all 22 in one deck took 191 s at ff, where gmin and source stepping
# failed and only the transient operating point converged.
TRIM_STATES  = [(sign, magnitude) for sign in (0, 1)
                for magnitude in [SEGMENT * count for count in range(8)] + [1, 2, 4]]


def library_deck(state, vdd):
    """One trim DAC of each kind, data on NB_DAC and error on NB_ERR, at one state."""
    pins = " ".join(f"trim_l{k}" for k in range(6, -1, -1))
    return BIAS + pin_lines({"trim_l": state}, vdd) + [
        f"Xl_d TP_d TN_d {pins} NB_DAC VDDD VSSD {TRIM_CELLS['data']}",
        f"Xl_e TP_e TN_e {pins} NB_ERR VDDD VSSD {TRIM_CELLS['error']}"]


def library_state(levels):
    """Each kind's node levels at one state by node within the DAC, its outputs as trp and trn."""
    found = {}
    for sort, letter in (("data", "d"), ("error", "e")):
        prefix = f"xl_{letter}."
        found[sort] = {node[len(prefix):]: level for node, level in levels.items() if node.startswith(prefix)}
        found[sort]["trp"], found[sort]["trn"] = levels[f"tp_{letter}"], levels[f"tn_{letter}"]
    return found


def trim_guess(library, own, codes):
    """Trim-deck node levels at each DAC's code: the seed's own at code 0, each DAC moved as the library's."""
    guess = {node: level for node, level in own.items() if not node.startswith("trim_")}
    for name in SLICERS:
        states = library[kind(name)]
        sign, magnitude = sign_magnitude(codes[f"trim_{name}"])
        base, signed, zero = states[(sign, SEGMENT * (magnitude // SEGMENT))], states[(sign, 0)], states[(0, 0)]
        for node, level in base.items():
            level += sum(states[(sign, 1 << bit)][node] - signed[node] for bit in range(3) if magnitude >> bit & 1)
            target = f"t{node[2]}_{name}" if node in ("trp", "trn") else f"xt_{name}.{node}"
            guess[target] = own.get(target, zero[node]) + level - zero[node]
    return guess


# ----------------------------------------------------------------------------
# Slicers: trip points by a tracking loop
# ----------------------------------------------------------------------------

def at_reach(levels):
    """Whether a loop, from its level after each decision (V), never turned after its first decision."""
    steps = np.sign(np.diff(levels))
    return len(steps) > 1 and bool(np.all(steps[1:] == steps[1]))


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


def slicer_deck(timeline, values, lines, names=SLICERS):
    """Slicers, each on the summer's and its trim DAC's Thevenin levels, with its own loop.

    levels of a segment hold, per slicer x: in_x (differential level at the
    summer output), cm_x (its common mode), tp_x and tn_x (the trim DAC's
    output levels). The summer output is a source behind its 214 ohm loads,
    and each trim level a source behind the load and decap of that slicer's
    own kind of DAC (lines[x], from trim_lines), so the kickback meets the
    impedance of the lane. The clock and loop sources are the same whichever
    slicers the deck holds, and so is every time point: a slicer's trip in a
    deck of its own came out the same to all seven printed digits as beside
    the other five.
    """
    end = timeline[-1]["end"]
    deck_lines = ["Vdd VDDD 0 {vdd}", "Vss VSSD 0 0", INTEGRATION,
                  "* bench clocks, CK180 half a period after CK0",
                  f"Vck_e CKS_e 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.6e})",
                  f"Vck_o CKS_o 0 PULSE(0 {{vdd}} {FIRST_EDGE + PERIOD / 2:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} "
                  f"{PERIOD:.6e})",
                  gate_source("g_e", timeline, 0.0), gate_source("g_o", timeline, PERIOD / 2)]
    for name in names:
        phase, line = name[0], lines[name]
        deck_lines += [f"* slicer {name}",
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
        for name in names:
            control.append(f"meas tran r{index}_{name} find v(s_{name}) at={entry['read']:.6e}")
            # the loop's level after each window of this slicer's phase
            delay = PERIOD / 2 if name[0] == "o" else 0.0
            control += [f"meas tran w{index}_{k}_{name} find v(s_{name}) at={time + delay + GATE_WIDTH + 6e-12:.6e}"
                        for k, (time, _) in enumerate(entry["windows"])]
    control.append(".endc")
    return "\n".join(deck_lines + control)


def tracked(text, count, names=SLICERS):
    """Each slicer's loop level (V) at the end of each segment."""
    return [{name: printed(text, f"r{index}_{name}") for name in names} for index in range(count)]


def decisions(text, timeline, names=SLICERS):
    """Each slicer's loop level (V) at the start and after each window of each segment."""
    found = []
    for index, entry in enumerate(timeline):
        windows = range(len(entry["windows"]))
        found.append({name: [0.0 if index == 0 else printed(text, f"r{index - 1}_{name}")]
                      + [printed(text, f"w{index}_{k}_{name}") for k in windows] for name in names})
    return found


def run_rules(corner, title, body, name, end, rules):
    """One deck, run again with the next integration rule while it stops on a time step too small.

    A run whose operating point fails under KLU runs once more on the sparse
    solver first: at ff, seed 6's slicer run failed it with every rule.
    """
    for index, (rule, step) in enumerate(rules):
        text = deck(corner, title, body.replace(INTEGRATION, rule, 1).replace(MAX_STEP, step))
        log = corner.folder / f"{name}.log"
        try:
            return run_ngspice(corner, text, name, expect_end=end)
        except SimulationError:
            if log.exists() and OP_FAILED in log.read_text(errors="replace"):
                retried.append(f"{name}:sparse")
                print(f"{name}: operating point failed under {SOLVER}, run again with the sparse solver")
                try:
                    return run_ngspice(corner, sparse(text), name, expect_end=end)
                except SimulationError:
                    pass
            stopped = log.exists() and "Timestep too small" in log.read_text(errors="replace")
            if not stopped or index == len(rules) - 1:
                raise
            retried.append(name)
            print(f"{name}: time step too small with '{rule}' {step}, run again with "
                  f"'{rules[index + 1][0]}' {rules[index + 1][1]}")


def measure(corner, values, lines, name, title, levels, ladder, starts):
    """Trip (V) of each slicer in starts, about the input level, and the slicers still at the reach of the last loop.

    levels[x] holds slicer x's in, cm, tp and tn (V), and lines[x] the load
    and decap behind its tp and tn. Each loop starts at the input level plus
    starts[x]. A slicer whose loop never turned after its first decision
    runs again from where it ended with the next loop of the ladder.
    """
    found = {}
    offsets = dict(starts)
    pending = list(starts)
    for index, loop in enumerate(ladder):
        segment = {f"{key}_{slicer}": levels[slicer][key] + (offsets[slicer] if key == "in" else 0.0)
                   for slicer in pending for key in ("in", "cm", "tp", "tn")}
        timeline = plan([(segment, *loop)])
        own = only(values, [(f"xs_{slicer}", "slicer") for slicer in pending])
        run = name if index == 0 else f"{name}_w{index}"
        text = run_rules(corner, title, slicer_deck(timeline, own, lines, pending), run, timeline[-1]["end"],
                         SLICER_RULES)
        ends = tracked(text, 1, pending)[0]
        levels_after = decisions(text, timeline, pending)[0]
        if index > 0:
            widened.extend(f"{run}:{slicer}" for slicer in pending)
        for slicer in pending:
            found[slicer] = offsets[slicer] + ends[slicer]
            offsets[slicer] = found[slicer]
        pending = [slicer for slicer in pending if at_reach(levels_after[slicer])]
        if not pending:
            break
    return found, set(pending)


# ----------------------------------------------------------------------------
# Nominal operating points and trim gain, once per bench run
# ----------------------------------------------------------------------------

# Trim codes at which the slicer without mismatch gives the trip per trim
# level that the first calibration's tables take, near the codes that the
# seeds need
GAIN_CODES   = {"data": 20, "error": 10}
GAIN_LADDER  = ((60e-3, 9), (110e-3, 10))
# Slicer devices whose draw moves the trip at code 0 by more than 0.4 mV in
# 10 mV (doc/notes/slicer-offset-budget.md), by pair. The first of each pair
# is drawn alone by PROBE in a slicer without mismatch, and the second moves
# the trip the other way as much (within 0.01 V/V of it at tt, both drawn).
# The trip that the draws predict is only where a loop starts.
PROBED       = {"n2": "n3", "n5": "n6", "n7": "n8", "np1": "np2", "np3": "np4"}
PROBE        = 20e-3


def nominal_front(corner, index):
    """Front-end node levels without mismatch at one of the STATES."""
    return operating_point(corner, f"front end without mismatch, state {index}",
                           front_deck(zero_states(STATES[index]), corner.vdd), {}, {}, f"front_{index:02d}")


def nominal_trims(corner):
    """Trim DAC node levels without mismatch at code 0."""
    return operating_point(corner, "trim DACs without mismatch, code 0", trim_deck(zero_states(), corner.vdd), {}, {},
                           "trims")


def nominal_library(corner, index):
    """Both kinds of trim DAC without mismatch at one of TRIM_STATES."""
    return library_state(operating_point(corner, f"trim DAC without mismatch, state {index}",
                                         library_deck(TRIM_STATES[index], corner.vdd), {}, {}, f"library_{index:02d}"))


def nominal_slicer(corner, dacs, nominal):
    """Trim gain and trip at code 0 of a slicer without mismatch, and the trip's move per volt of each PROBED draw.

    gain holds the trip per trim level (V/V) for each kind of trim DAC and
    each sign of code, zero the trip at code 0 and its trim level (V) for
    each kind, and move the trip's move (V/V) per draw of the first device
    of each PROBED pair. One run holds each
    kind's DAC at code 0 and at its gain code of each sign, and each probed
    draw alone at code 0 of the data DAC. The slicers are alike without
    mismatch, so each may stand for either kind, on the levels of that kind's
    DAC (xt_ea or xt_ee at code 0) and behind its load and decap.
    """
    front, trims = nominal["front"][0], nominal["trims"]
    rfac = corner.params["rfac"]
    outputs = {sort: trim_outputs(trims, name, dacs[sort]["cells"], dacs[sort]["loads"], rfac)
               for sort, name in (("data", "ea"), ("error", "ee"))}
    slots = {"ea": ("data", 0), "eb": ("data", GAIN_CODES["data"]), "ee": ("data", -GAIN_CODES["data"]),
             "oa": ("error", 0), "ob": ("error", GAIN_CODES["error"]), "oe": ("error", -GAIN_CODES["error"])}
    slots.update({f"e{device}": ("data", 0) for device in PROBED})
    levels, lines = {}, {}
    for slot, (sort, code) in slots.items():
        tp, tn = outputs[sort][code]
        phase = slot[0]
        levels[slot] = {"in": 0.0, "cm": (front[f"sp_{phase}"] + front[f"sn_{phase}"]) / 2, "tp": tp, "tn": tn}
        lines[slot] = dacs[sort]["line"]
    probes = {f"n.xs_e{device}.{device}": PROBE for device in PROBED}
    trips, bounded = measure(corner, probes, lines, "slicer", "slicer without mismatch", levels, GAIN_LADDER,
                             {slot: 0.0 for slot in slots})
    if bounded:
        raise OffsetError(f"the run without mismatch ended at its reach in {' '.join(sorted(bounded))}")
    found = {"gain": {}, "zero": {}, "move": {}}
    for sort in ("data", "error"):
        zero = next(slot for slot, value in slots.items() if value == (sort, 0))
        found["zero"][sort] = {"trip": float(trips[zero]), "level": float(levels[zero]["tp"] - levels[zero]["tn"])}
        found["gain"][sort] = {}
        for side, sign in (("positive", 1), ("negative", -1)):
            slot = next(slot for slot, value in slots.items() if value == (sort, sign * GAIN_CODES[sort]))
            step = levels[slot]["tp"] - levels[slot]["tn"] - (levels[zero]["tp"] - levels[zero]["tn"])
            found["gain"][sort][side] = float((trips[slot] - trips[zero]) / step)
            if not -10 < found["gain"][sort][side] < -0.5:
                raise OffsetError(f"{sort} trim gain {found['gain'][sort][side]:.3f} on the {side} side "
                                  "is not a trim gain")
    found["move"] = {device: float((trips[f"e{device}"] - trips["ea"]) / PROBE) for device in PROBED}
    return found


def zero_start(slicer, values, name, level):
    """Trip at code 0 (V) that a slicer's draws predict from the slicer without mismatch, at its trim level (V)."""
    sort = kind(name)
    zero, gain = slicer["zero"][sort], slicer["gain"][sort]
    start = zero["trip"] + (gain["positive"] + gain["negative"]) / 2 * (level - zero["level"])
    draw = {device: values.get(f"n.xs_{name}.{device}", 0.0) for pair in PROBED.items() for device in pair}
    return start + sum(move * (draw[device] - draw[PROBED[device]]) for device, move in slicer["move"].items())


# ----------------------------------------------------------------------------
# Seed: characterise, calibrate, verify
# ----------------------------------------------------------------------------

# The most calibrations. Each after the first runs on tables that agree with
# the transistors at every code measured so far, and the bench stops once a
# calibration keeps every seed's codes.
CALIBRATIONS = 4
# A slicer keeps the residual of an earlier verifying run while every level
# of its deck lies within this of the levels that it was measured at, which
# moves its trip by about twice this.
LEVEL_MOVE   = 10e-6
# Input noise of the replayed decisions at the slicers: the model's 1 mV rms
# at the pads through its noise gain of 1.6 to 1.8
NOISE        = 1.7e-3


def slicer_levels(front, trims):
    """Each slicer's in (summer output), cm, tp and tn (V) from the front end's and trim DACs' node levels."""
    levels = {}
    for name in SLICERS:
        sp, sn = front[f"sp_{name[0]}"], front[f"sn_{name[0]}"]
        levels[name] = {"in": sp - sn, "cm": (sp + sn) / 2, "tp": trims[f"tp_{name}"], "tn": trims[f"tn_{name}"]}
    return levels


def characterise(corner, values, seed, dacs, nominal, slicer):
    """A seed's tables: the summer output at every offset code, trim levels and trips at every trim code (V).

    The trip at code 0 is measured, and the trip at other codes follows the
    trim level on the nominal trim gain until verifying runs correct it.
    Also the seed's own node levels at the STATES and of its trim DACs at
    code 0, from which its later operating points start.
    """
    front_values, trim_values = only(values, front_instances()), only(values, trim_instances())

    # front end at each state, from the nominal levels moved by the seed's own at the first
    fronts = []
    for index, state in enumerate(STATES):
        guess = nominal["front"][0] if index == 0 else shifted(nominal["front"][index], fronts[0], nominal["front"][0])
        fronts.append(operating_point(corner, f"front end at state {index}, seed {seed}",
                                      front_deck(zero_states(state), corner.vdd), front_values, guess,
                                      f"front_{seed:02d}_{index:02d}"))
    trims = operating_point(corner, f"trim DACs at code 0, seed {seed}", trim_deck(zero_states(), corner.vdd),
                            trim_values, nominal["trims"], f"trims_{seed:02d}")

    # trips at code 0
    levels = slicer_levels(fronts[0], trims)
    for name in SLICERS:
        levels[name]["in"] = 0.0
    starts = {name: zero_start(slicer, values, name, levels[name]["tp"] - levels[name]["tn"]) for name in SLICERS}
    zero, bounded = measure(corner, values, slicer_lines(dacs), f"zero_{seed:02d}",
                            f"slicer trips at code 0, seed {seed}", levels, ZERO_LADDER, starts)
    if bounded:
        raise OffsetError(f"seed {seed}: trip at code 0 beyond every loop's reach in {' '.join(sorted(bounded))}")

    rfac = corner.params["rfac"]
    table = {"seed": seed, "summer": {}, "trip": {}, "level": {}, "zero": {}, "gain": {}, "points": {}}
    for phase in PHASES:
        summer = [levels_at[f"sp_{phase}"] - levels_at[f"sn_{phase}"] for levels_at in fronts]
        table["summer"][phase] = [float(superposed(summer, code)) for code in range(-31, 32)]
    for name in SLICERS:
        dac = dacs[kind(name)]
        outputs = trim_outputs(trims, name, dac["cells"], dac["loads"], rfac)
        table["level"][name] = [float(tp - tn) for tp, tn in (outputs[code] for code in range(-63, 64))]
        table["zero"][name] = {"trip": float(zero[name]), "level": table["level"][name][63]}
        table["gain"][name] = dict(slicer["gain"][kind(name)])
        table["points"][name] = []
        table["trip"][name] = trip_line(table, name)
    return {"table": table, "own": {"fronts": fronts, "trims": trims}}


def verify(corner, values, seed, codes, lines, own, library, name, ladder, earlier=()):
    """Residual trips (V) at the codes found, with the summer output and levels.

    The summer output and the trim levels come from operating points at
    those codes, started from levels built from the seed's own (own) and
    the trim DAC library's. A slicer whose every level lies within
    LEVEL_MOVE of those of an earlier verifying run's measurement keeps that
    residual, and only the others run.
    """
    states = {dac: sign_magnitude(codes[dac]) for dac in DACS}
    front = operating_point(corner, f"front end at the codes found, seed {seed}", front_deck(states, corner.vdd),
                            only(values, front_instances()), front_guess(own["fronts"], codes),
                            f"{name}_front_{seed:02d}")
    trims = operating_point(corner, f"trim DACs at the codes found, seed {seed}", trim_deck(states, corner.vdd),
                            only(values, trim_instances()), trim_guess(library, own["trims"], codes),
                            f"{name}_trims_{seed:02d}")
    levels = slicer_levels(front, trims)
    residual, bounded, basis = {}, set(), {}
    for slicer in SLICERS:
        for check in reversed(earlier):
            if max(abs(levels[slicer][key] - check["basis"][slicer][key]) for key in levels[slicer]) <= LEVEL_MOVE:
                residual[slicer], basis[slicer] = check["residual"][slicer], check["basis"][slicer]
                if slicer in check["bounded"]:
                    bounded.add(slicer)
                break
    again = [slicer for slicer in SLICERS if slicer not in residual]
    if again:
        found, beyond = measure(corner, values, lines, f"{name}_{seed:02d}", f"residual trips, seed {seed}", levels,
                                ladder, {slicer: 0.0 for slicer in again})
        residual.update(found)
        bounded |= beyond
        basis.update({slicer: levels[slicer] for slicer in again})
    return {"codes": dict(codes), "residual": residual, "bounded": sorted(bounded), "again": again,
            "summer": {phase: levels[phase + "a"]["in"] for phase in PHASES}, "levels": levels, "basis": basis}


# Beyond a side's outermost measured point the line keeps the slope from
# code 0 to that point where the two lie at least this far apart in trim
# level, and the table's gain where they lie closer. At ss with wload = 2 a
# point one code from code 0 came out 0.34 mV from code 0's trip for 1.2 mV
# of trim level, and the busy test four codes beyond it failed on that slope.
MIN_SPAN     = 5e-3


def trip_line(table, name):
    """Trip (V) at trim codes -63 to 63 against the trim level.

    Straight from the trip at code 0 through each measured (code, trip)
    point of a side in turn. Beyond the side's outermost point it runs on
    the chord from code 0 to that point, or on the table's gain for that
    side where the chord spans less than MIN_SPAN of trim level. A side
    without a measured point follows the table's gain for that side.
    """
    level, zero = table["level"][name], table["zero"][name]
    line = [0.0] * 127
    line[63] = zero["trip"]
    for side, sign in (("positive", 1), ("negative", -1)):
        known = [(0, zero["trip"])] + sorted(((code, trip) for code, trip in table["points"][name] if code * sign > 0),
                                             key=lambda point: abs(point[0]))
        for code in range(sign, 64 * sign, sign):
            if len(known) == 1:
                line[code + 63] = zero["trip"] + table["gain"][name][side] * (level[code + 63] - zero["level"])
                continue
            outer, outer_trip = known[-1]
            if abs(code) > abs(outer):
                chord = level[outer + 63] - zero["level"]
                slope = ((outer_trip - zero["trip"]) / chord if abs(chord) >= MIN_SPAN
                         else table["gain"][name][side])
                line[code + 63] = outer_trip + slope * (level[code + 63] - level[outer + 63])
                continue
            index = next(k for k in range(1, len(known)) if abs(known[k][0]) >= abs(code))
            (near, near_trip), (far, far_trip) = known[index - 1], known[index]
            if abs(level[far + 63] - level[near + 63]) < 1e-6:
                raise OffsetError(f"seed {table['seed']}: trim levels of {name} at codes {near} and {far} are the same")
            slope = (far_trip - near_trip) / (level[far + 63] - level[near + 63])
            line[code + 63] = near_trip + slope * (level[code + 63] - level[near + 63])
    return line


# A measured point replaces every earlier one whose trim level lies within
# this of its own. Two codes across a segment boundary can sit 0.08 mV
# apart, closer than a loop resolves their trips, and the line beyond them
# then ran flat, so that the busy test four codes on saw the same trip.
CLOSE_LEVEL  = 0.5e-3


def corrected(table, codes, residual, summer, bounded=()):
    """A seed's tables made to agree with the transistors at the codes found.

    Each phase's summer table moves to the summer output at its code. Each
    slicer's trip at the code found (its residual plus that summer output)
    becomes a measured point of its trip line, in place of any earlier point
    within CLOSE_LEVEL of its trim level, or its trip at code 0 where the
    code is 0. A residual that only bounds the trip (in bounded), or a code
    whose level is within 0.1 mV of code 0's, leaves that slicer's line as
    it was.
    """
    table = json.loads(json.dumps(table))
    for phase in PHASES:
        shift = summer[phase] - table["summer"][phase][codes[f"os_{phase}"] + 31]
        table["summer"][phase] = [level + shift for level in table["summer"][phase]]
    for name in SLICERS:
        phase, code = name[0], codes[f"trim_{name}"]
        level = table["level"][name][code + 63] - table["zero"][name]["level"]
        if name in bounded or (code != 0 and abs(level) < 1e-4):
            continue
        trip = residual[name] + table["summer"][phase][codes[f"os_{phase}"] + 31]
        if code == 0:
            table["zero"][name]["trip"] = trip
        else:
            levels = table["level"][name]
            table["points"][name] = [point for point in table["points"][name] if point[0] != code
                                     and abs(levels[point[0] + 63] - levels[code + 63]) >= CLOSE_LEVEL] + [[code, trip]]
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
# Runs in parallel
# ----------------------------------------------------------------------------

def run_corner(corner, name):
    """The corner with a run folder of its own, so that two workers never share one."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


def seed_corner(corner, seed):
    return run_corner(corner, f"seed_{seed:02d}")


def in_worker(job):
    """One step in a worker: its result, the runs that it integrated again and the loops that it widened."""
    function, args = job
    retried.clear()
    widened.clear()
    return function(*args), list(retried), list(widened)


def per_seed(jobs):
    """Each (function, arguments) job, WORKERS at a time, results in the order of the jobs."""
    results = []
    with ProcessPoolExecutor(WORKERS) as pool:
        for result, again, wider in pool.map(in_worker, jobs):
            retried.extend(again)
            widened.extend(wider)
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


def report(entry, check, run):
    codes = entry["codes"]
    shown = " ".join(f"{key}={codes[key]}" for key in DACS)
    trips = " ".join(f"{name}={check['residual'][name] * 1e3:+.2f}" for name in SLICERS)
    again = f" | measured: {' '.join(check['again'])}" if check["again"] and len(check["again"]) < len(SLICERS) else ""
    beyond = f" | beyond every loop's reach: {' '.join(check['bounded'])}" if check["bounded"] else ""
    print(f"{run} seed {entry['seed']:2d}: state {entry['state']} cause {entry['cause']} {shown} | residual mV {trips}"
          + again + beyond)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = cpu_seconds()
    corner = corner_from_environment()
    netlist = corner.netlist.read_text()
    groups = draw_groups(cell_devices(netlist), static_instances() + slicer_instances())
    count = int(os.environ.get("OFFSET_SEEDS", len(SEEDS)))
    seeds = list(SEEDS)[:count]
    print(f"devices = {sum(len(group) for group in groups)}")
    print(f"draws = {len(groups)}")
    print(f"sigma_mv = {SIGMA * 1e3:g}")

    dacs = trim_dacs(netlist)
    lines = slicer_lines(dacs)
    print(f"trim_cells = {len(dacs['data']['cells'])}")
    print(f"error_trim_cells = {len(dacs['error']['cells'])}")
    print("trim loads: " + " ".join(f"{sort}={resistance(dac['loads']['trp'], corner.params['rfac']) / 1e3:g}k"
                                    for sort, dac in dacs.items()))
    drawn = {seed: draws(groups, seed) for seed in seeds}

    # operating points and trim gain without mismatch
    alone = run_corner(corner, "nominal")
    levels = per_seed([(nominal_front, (alone, index)) for index in range(len(STATES))] + [(nominal_trims, (alone,))]
                      + [(nominal_library, (alone, index)) for index in range(len(TRIM_STATES))])
    nominal = {"front": levels[:len(STATES)], "trims": levels[len(STATES)]}
    library = {sort: {state: found[sort] for state, found in zip(TRIM_STATES, levels[len(STATES) + 1:])}
               for sort in ("data", "error")}
    slicer = per_seed([(nominal_slicer, (alone, dacs, nominal))])[0]
    print("nominal trim gain: " + " ".join(f"{sort}_{side}={value:+.3f}" for sort, sides in slicer["gain"].items()
                                           for side, value in sides.items()))
    print("trip move per draw: " + " ".join(f"{device}={move:+.2f}" for device, move in slicer["move"].items()))

    characterised = per_seed([(characterise, (seed_corner(corner, seed), drawn[seed], seed, dacs, nominal, slicer))
                              for seed in seeds])
    tables = [entry["table"] for entry in characterised]
    own = {entry["table"]["seed"]: entry["own"] for entry in characterised}

    # calibrate, measure every code that changed, correct the tables there
    checks, history = {seed: [] for seed in seeds}, []
    for calibration in range(1, CALIBRATIONS + 1):
        found = calibrate(corner.folder / f"calibration_{calibration}", tables)
        history.append(found)
        jobs = []
        for entry in found:
            seed, earlier = entry["seed"], checks[entry["seed"]]
            if earlier and earlier[-1]["codes"] == entry["codes"]:
                continue
            jobs.append((verify, (seed_corner(corner, seed), drawn[seed], seed, entry["codes"], lines, own[seed],
                                  library, f"pass{calibration}", FIRST_LADDER, earlier)))
        if not jobs:
            break
        by_seed = {entry["seed"]: entry for entry in found}
        for (_, args), check in zip(jobs, per_seed(jobs)):
            checks[args[2]].append(check)
            report(by_seed[args[2]], check, f"pass {calibration}")
        latest = {seed: found_checks[-1] for seed, found_checks in checks.items()}
        tables = [corrected(table, latest[table["seed"]]["codes"], latest[table["seed"]]["residual"],
                            latest[table["seed"]]["summer"], latest[table["seed"]]["bounded"]) for table in tables]

    residuals, finals = {}, {}
    for entry in found:
        final = checks[entry["seed"]][-1]
        if final["codes"] != entry["codes"]:
            raise OffsetError(f"seed {entry['seed']}: the final codes were never measured")
        residuals[entry["seed"]], finals[entry["seed"]] = final["residual"], final
        report(entry, dict(final, again=[]), "final")
    (corner.folder / "offsets.json").write_text(json.dumps({"slicer": slicer, "tables": tables, "calibrations": history,
                                                           "residuals": residuals}, indent=1))
    value, seed, name = worst(residuals)
    calibrated = sum(1 for entry in found if entry["state"] == 3 and entry["done"])
    beyond = sum(len(check["bounded"]) for check in finals.values())
    # a residual at the reach of every loop is a lower bound
    print(f"residuals_beyond_reach = {beyond}")
    print(f"runs_integrated_again = {len(retried)}")
    print(f"loops_widened = {len(widened)}")
    print(f"calibrations = {len(history)}")
    print(f"worst_seed = {seed}")
    print(f"worst_slicer = {name}")
    print(f"seeds = {len(seeds)}")
    print(f"seeds_calibrated = {calibrated}")
    print(f"residual_mv = {abs(value) * 1e3:.3f}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, SimulationError, RuntimeError, ValueError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
