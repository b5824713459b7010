# ============================================================================
# decision.py   decision path and second-tap DAC in time
# ============================================================================

import math

import numpy as np

from measure import wave
from model.spice import UI, FitError, bias_block, read_columns, run, supplies
from lanelib import OP_FAILED, SOLVER, SimulationError, deck, run_ngspice, sparse  # noqa: E402 (model.spice finds it)

PERIOD        = 2 * UI
# three slicers on CK0 in each deck, as on a lane phase
OVERDRIVES    = ((1e-3, 4e-3, 16e-3), (2e-3, 8e-3, 60e-3))
V0            = 60e-3     # reference overdrive of the delay law
TRIP_ERROR    = 1.0e-3    # largest trip error of the delay law, kept under the least overdrive
ERROR_STEPS   = 100
STEP_LEVEL    = 60e-3     # overdrive of the slicer that drives the summer's DAC
CYCLES        = 9
TIMING_CYCLES = 10
FIRST_READ    = 2         # cycles before the first one read
CLOCK_START   = 50e-12
CLOCK_EDGE    = 20e-12
# inputs move in the slicers' reset, selects while CK is high, and the
# driven latch after CK has fallen, as a late slicer would set it
INPUT_AFTER   = 25e-12
SELECT_AFTER  = 25e-12
LATE_AFTER    = 12e-12
PULSE         = 30e-12
EDGE          = 5e-12
STEP          = 0.5e-12
MAX_STEP      = 1e-12
STEP_TIMES    = np.arange(-20, 141) * 1e-12   # DAC step table about the DAC input's crossing
SETTLED_AT    = 0.95
Y_LOAD        = 1.5e-15   # demux input and the other phase's select
DAC_LOAD_OHM  = 214       # summer legs behind the DAC outputs where no summer is run
SLICER_LOAD   = 3.5e-15
INPUT_CM      = 0.50      # slicer input common mode where no summer output is given
DIRECTIONS    = ("rise", "fall")
CAUSES        = ("candidate", "select")

# The step chain's slicer decision and DAC select in each cycle of the timing
# deck. H (A when the select is high, B = 0 otherwise) turns twice through its
# candidate and then twice through its select, each turn after two periods at
# one level.
STEP_SIGNS    = (1, 1, -1, -1, 1, 1, 1, 1, 1, 1)
STEP_SELECTS  = (1, 1, 1, 1, 1, 1, 0, 0, 1, 1)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# CK0 comes from clk_buf's last three stages, driven by an inverted 20 ps ramp, and
# carries three slicers, their muxes and the divider as on a lane phase. The
# timing deck's step chain puts a fourth slicer on CK0 beside the summer
# node's three. The self-biased input of clk_buf needs twenty cycles to
# settle, which these stages don't, so a deck reads from its third cycle.

def source_rise(cycle):
    """Mid-edge of the source clock edge that raises CK0 in a cycle (s)."""
    return CLOCK_START + cycle * PERIOD + CLOCK_EDGE / 2


def clock_lines():
    lines = [f"Vck cks VSSD pulse({{vdd}} 0 {CLOCK_START:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} "
             f"{UI - CLOCK_EDGE:.6e} {PERIOD:.6e})"]
    stages = (("cks", "ck_second", 8, 6), ("ck_second", "ck_third", 15, 9), ("ck_third", "CK0", 24, 24))
    for k, (node_in, node_out, p, n) in enumerate(stages):
        lines += [f"Nckp{k} {node_out} {node_in} VDDD VDDD pmos_lvt nfin={p} l=20n",
                  f"Nckn{k} {node_out} {node_in} VSSD VSSD nmos_lvt nfin={n} l=20n"]
    lines.append("Xdiv CK0 CK2 CK2B CK4 VDDD VSSD clk_div")
    return lines


def pwl(name, node, first, changes):
    """A PWL source from first, moving to each (time, level) over EDGE; a level may be an expression."""
    points = [(0.0, first)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{t:.9e} " + (level if isinstance(level, str) else f"{level:.6e}") for t, level in points)
    return f"{name} {node} VSSD pwl({text})"


def input_levels(zero, memory, overdrive, signs):
    """Differential inputs that sit overdrive past the trip that each decision's predecessor leaves.

    After a zero the trip rises by the memory, after a one it falls.
    """
    values, last = [], 0
    for sign in signs:
        trip = zero + memory * (1 - 2 * last)
        values.append(trip + sign * overdrive)
        last = 1 if sign > 0 else 0
    return values


def alternating(cycles=CYCLES):
    return [1 if k % 2 == 0 else -1 for k in range(cycles)]


def slicer_chain(name, values, dac_out=None, mux_inputs=None):
    """Slicer, SR latch, mux on a fixed select and the second-tap DAC on H and HB."""
    changes = [(source_rise(k) - CLOCK_EDGE / 2 - UI + INPUT_AFTER, v) for k, v in enumerate(values) if k > 0]
    outp, outn = dac_out or (f"SP_{name}", f"SN_{name}")
    lines = [pwl(f"Vd_{name}", f"d_{name}", values[0], changes),
             f"Ep_{name} INP_{name} cm d_{name} VSSD 0.5", f"En_{name} INN_{name} cm d_{name} VSSD -0.5",
             f"Xs_{name} INP_{name} INN_{name} TP TN CK0 QP_{name} QN_{name} VDDD VSSD slicer",
             f"Xl_{name} QN_{name} QP_{name} A_{name} AB_{name} VDDD VSSD sr_latch",
             *mux_and_dac(name, mux_inputs or f"A_{name} AB_{name} A_{name} AB_{name} VDDD", outp, outn,
                          dac_out is None)]
    return lines


def mux_and_dac(name, inputs, outp, outn, own_load):
    """The mux of a chain, its Y load, and a DAC at +31 on H and HB."""
    lines = [f"Xm_{name} {inputs} CK0 VSSD VSSD Y_{name} H_{name} HB_{name} VDDD VSSD sel_mux",
             f"Cy_{name} Y_{name} VSSD {Y_LOAD:g}",
             f"Xh_{name} {outp} {outn} H_{name} HB_{name} VSSD VDDD VDDD VDDD VDDD VDDD NB_DAC VDDD VSSD tap_dac"]
    if own_load:
        lines += [f"Rp_{name} {outp} cm {{{DAC_LOAD_OHM}*rfac}}", f"Rn_{name} {outn} cm {{{DAC_LOAD_OHM}*rfac}}",
                  f"Cp_{name} {outp} VSSD {{{SLICER_LOAD:g}*cfac}}", f"Cn_{name} {outn} VSSD {{{SLICER_LOAD:g}*cfac}}"]
    return lines


def select_driver(name, selects):
    """The select of a chain's mux from two inverters, moving while CK is high in each cycle it changes."""
    changes = [(source_rise(k) + SELECT_AFTER, "{vdd}" if selects[k] else 0)
               for k in range(1, len(selects)) if selects[k] != selects[k - 1]]
    return [pwl(f"Vsel_{name}", f"sels_{name}", "{vdd}" if selects[0] else 0, changes),
            f"Nsp_{name} selb_{name} sels_{name} VDDD VDDD pmos_lvt nfin=5 l=20n",
            f"Nsn_{name} selb_{name} sels_{name} VSSD VSSD nmos_lvt nfin=5 l=20n",
            f"Nsp2_{name} SEL_{name} selb_{name} VDDD VDDD pmos_lvt nfin=10 l=20n",
            f"Nsn2_{name} SEL_{name} selb_{name} VSSD VSSD nmos_lvt nfin=7 l=20n"]


def step_chain(zero, memory, name="t"):
    """A slicer chain into the summer whose mux takes B low, so that H turns through A and then through the select."""
    return [*select_driver(name, STEP_SELECTS),
            *slicer_chain(name, input_levels(zero, memory, STEP_LEVEL, STEP_SIGNS), dac_out=("SOP", "SON"),
                          mux_inputs=f"A_{name} AB_{name} VSSD VDDD SEL_{name}")]


def step_levels(signs=STEP_SIGNS, selects=STEP_SELECTS):
    """H of the step chain in each cycle once its turns have settled."""
    return [int(sign > 0) if select else 0 for sign, select in zip(signs, selects)]


def late_chain(name="l", cycles=CYCLES):
    """An SR latch set or reset after CK has fallen, so that Y is open when its candidate moves."""
    set_changes, reset_changes = [], []
    for k in range(1, cycles):
        start = source_rise(k) + UI + LATE_AFTER
        pulses = set_changes if k % 2 == 0 else reset_changes
        pulses += [(start, "{vdd}"), (start + PULSE, 0)]
    lines = [pwl(f"Vset_{name}", f"set_{name}", 0, set_changes),
             pwl(f"Vrst_{name}", f"rst_{name}", "{vdd}", [(source_rise(0), 0)] + reset_changes)]
    for pin, node in (("SB", "set"), ("RB", "rst")):
        lines += [f"N{pin}p_{name} {pin}_{name} {node}_{name} VDDD VDDD pmos_lvt nfin=2 l=20n",
                  f"N{pin}n_{name} {pin}_{name} {node}_{name} VSSD VSSD nmos_lvt nfin=3 l=20n"]
    lines += [f"Xl_{name} SB_{name} RB_{name} A_{name} AB_{name} VDDD VSSD sr_latch",
              *mux_and_dac(name, f"A_{name} AB_{name} A_{name} AB_{name} VDDD", f"SP_{name}", f"SN_{name}", True)]
    return lines


# The summer node is a lane phase's SP and SN: the summer, both offset DACs
# and the three slicers on CK0, each with its trim DAC at code 0 and its SR
# latch, beside the DAC that a chain drives. Every cell carries its own wire
# loads.
NODE_SLICERS  = (("a", "trim_dac", "NB_DAC"), ("b", "trim_dac", "NB_DAC"), ("e", "trim_dac_err", "NB_ERR"))


def summer_lines():
    """The summer on pads and CTLE at rest, its offset DACs at code 0, and the phase's three slicers on its output."""
    zero_code = " ".join(["VSSD"] * 7)
    lines = ["Xterm RXP RXN VCM VDDD VSSD rx_term",
             "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle",
             "Xsum CP CN SOP SON NB_SUM VDDD VSSD summer",
             "Xos1 SOP SON VDDD VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD tap_dac",
             "Xos2 SOP SON VDDD VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD tap_dac"]
    for slot, trim, bias in NODE_SLICERS:
        lines += [f"Xns{slot} SOP SON TNP{slot} TNN{slot} CK0 NQP{slot} NQN{slot} VDDD VSSD slicer",
                  f"Xnt{slot} TNP{slot} TNN{slot} {zero_code} {bias} VDDD VSSD {trim}",
                  f"Xnl{slot} NQN{slot} NQP{slot} NA{slot} NAB{slot} VDDD VSSD sr_latch"]
    return lines


def saved_nodes(names, select=(), late=(), summer=False):
    saved = ["v(ck0)", "v(ck2)"]
    for name in names:
        saved += [f"v(qp_{name})", f"v(qn_{name})", f"v(a_{name})", f"v(ab_{name})", f"v(h_{name})",
                  f"v(hb_{name})"]
    for name in select:
        saved += [f"v(h_{name})", f"v(hb_{name})", f"v(y_{name})"]
    for name in late:
        saved += [f"v(a_{name})", f"v(ab_{name})", f"v(h_{name})", f"v(hb_{name})", f"v(y_{name})"]
    if summer:
        saved += ["v(sop)", "v(son)"]
    return list(dict.fromkeys(saved))


def timing_saved():
    return saved_nodes(["t"], select=["t"], late=["l"], summer=True)


def finish(lines, saved, file, cycles=CYCLES):
    end = source_rise(cycles) + PERIOD
    lines += [f".tran {STEP} {end:.6e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save " + " ".join(saved), "run", f"wrdata {file}.txt " + " ".join(saved),
              "let sim_end = time[length(time)-1]", "print sim_end", "quit", ".endc"]
    return "\n".join(lines), end


def overdrive_deck(overdrives, zero, memory, input_cm):
    """Three slicers, each overdrive past its trip, turning every cycle."""
    names = [f"d{k}" for k in range(len(overdrives))]
    lines = [supplies(), bias_block(), f"Vcm cm VSSD {input_cm:.4f}", *clock_lines(),
             "Xt TP TN VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD trim_dac"]
    for name, overdrive in zip(names, overdrives):
        lines += slicer_chain(name, input_levels(zero, memory, overdrive, alternating()))
    text, end = finish(lines, saved_nodes(names), "decision_overdrive")
    return text, names, end


def timing_deck(zero, memory, input_cm):
    """The DAC steps into the summer node through a candidate and through the select, and a late candidate.

    The select turns of the step chain also give its select and Y release
    timing, with the candidates long settled.
    """
    lines = [supplies(), bias_block(), f"Vcm cm VSSD {input_cm:.4f}", *clock_lines(),
             "Xt TP TN VSSD VSSD VSSD VSSD VSSD VSSD VSSD NB_DAC VDDD VSSD trim_dac",
             *summer_lines(), *step_chain(zero, memory, "t"), *late_chain("l", TIMING_CYCLES)]
    text, end = finish(lines, timing_saved(), "decision_timing", TIMING_CYCLES)
    return text, end


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def clock_rises(data, vdd, cycles=CYCLES):
    """CK0 rise and fall crossings of every cycle, checked against the source clock."""
    rises = wave.crossings(data["t"], data["v(ck0)"], vdd / 2, "rise")
    falls = wave.crossings(data["t"], data["v(ck0)"], vdd / 2, "fall")
    found, fallen = [], []
    for k in range(cycles):
        near = rises[np.abs(rises - source_rise(k)) < UI / 2]
        if len(near) != 1:
            raise FitError(f"decision path: {len(near)} CK0 rises near cycle {k}")
        after = falls[(falls > near[0]) & (falls < near[0] + PERIOD)]
        if len(after) == 0:
            raise FitError(f"decision path: no CK0 fall in cycle {k}")
        found.append(float(near[0]))
        fallen.append(float(after[0]))
    return np.array(found), np.array(fallen)


def later_crossing(t, a, b, level, start, stop):
    """The later of the crossings of a and b in [start, stop), or None if either has none."""
    times = []
    for v in (a, b):
        cross = wave.crossings(t, v, level, "both")
        cross = cross[(cross >= start) & (cross < stop)]
        if len(cross) == 0:
            return None
        times.append(cross[-1])
    return float(max(times))


def first_fall(t, a, b, level, start, stop):
    falls = np.concatenate([wave.crossings(t, v, level, "fall") for v in (a, b)])
    falls = falls[(falls >= start) & (falls < stop)]
    return float(falls.min()) if len(falls) else None


def level_at(t, v, instant, vdd):
    return int(wave.sample(t, v, [instant])[0] > vdd / 2)


def read_chain(data, vdd, rises, falls, name, signs):
    """Slicer output, latch output and DAC input times after each CK0 rise, by direction.

    A decision that the latch did not take by the end of its cycle is
    counted as unresolved and has no times.
    """
    t = data["t"]
    found = {way: {"slicer": [], "latch": [], "dac_input": []} for way in DIRECTIONS}
    unresolved = 0
    for k in range(FIRST_READ, CYCLES):
        want = 1 if signs[k] > 0 else 0
        if want == (1 if signs[k - 1] > 0 else 0):
            continue
        end = rises[k] + PERIOD - 2e-12
        taken = level_at(t, data[f"v(a_{name})"], end, vdd)
        q = first_fall(t, data[f"v(qp_{name})"], data[f"v(qn_{name})"], vdd / 2, rises[k], falls[k] + 5e-12)
        a = later_crossing(t, data[f"v(a_{name})"], data[f"v(ab_{name})"], vdd / 2, rises[k], end)
        h = later_crossing(t, data[f"v(h_{name})"], data[f"v(hb_{name})"], vdd / 2, rises[k], end)
        if taken != want or q is None or a is None or h is None:
            unresolved += 1
            continue
        way = DIRECTIONS[0] if want else DIRECTIONS[1]
        found[way]["slicer"].append(q - rises[k])
        found[way]["latch"].append(a - rises[k])
        found[way]["dac_input"].append(h - rises[k])
    return found, unresolved


def read_overdrives(data, vdd, names, overdrives):
    rises, falls = clock_rises(data, vdd)
    points = []
    for name, overdrive in zip(names, overdrives):
        found, unresolved = read_chain(data, vdd, rises, falls, name, alternating())
        points.append({"overdrive": overdrive, "unresolved": unresolved,
                       **{way: {key: [float(x) for x in values] for key, values in found[way].items()}
                          for way in DIRECTIONS}})
    return points, float(np.mean(falls - rises))


def read_select(data, vdd, rises, name="t", selects=STEP_SELECTS):
    """CK0 rise to H (later of H and HB) and to Y in each cycle where only the select turns, by direction of Y.

    A is high and B low whenever the select moves, so Y and H follow it.
    """
    t = data["t"]
    found = {way: {"select_to_dac": [], "release": []} for way in DIRECTIONS}
    for k in range(FIRST_READ, len(selects)):
        if selects[k] == selects[k - 1]:
            continue
        end = rises[k] + PERIOD - 2e-12
        want = selects[k]
        h = later_crossing(t, data[f"v(h_{name})"], data[f"v(hb_{name})"], vdd / 2, rises[k], end)
        y = wave.crossings(t, data[f"v(y_{name})"], vdd / 2, "both")
        y = y[(y >= rises[k]) & (y < end)]
        if h is None or len(y) != 1 or level_at(t, data[f"v(y_{name})"], end, vdd) != want:
            raise FitError(f"decision path: the select chain did not turn Y and H in cycle {k}")
        way = DIRECTIONS[0] if want else DIRECTIONS[1]
        found[way]["select_to_dac"].append(h - rises[k])
        found[way]["release"].append(float(y[0]) - rises[k])
    for way in DIRECTIONS:
        if not found[way]["select_to_dac"]:
            raise FitError(f"decision path: no select turn of direction {way}")
    return found


def read_late(data, vdd, rises, falls, name="l"):
    """Latch output (later of A and AB) to Y and to H while Y is open, by direction.

    Y is open from the CK fall to the next rise, so the latch must turn
    inside that half period with room for Y to follow.
    """
    t = data["t"]
    found = {way: {"latch_to_y": [], "latch_to_dac": []} for way in DIRECTIONS}
    for k in range(FIRST_READ, len(rises)):
        start = falls[k]
        end = start + PERIOD - 2e-12
        want = 1 if k % 2 == 0 else 0
        a = later_crossing(t, data[f"v(a_{name})"], data[f"v(ab_{name})"], vdd / 2, start, end)
        h = later_crossing(t, data[f"v(h_{name})"], data[f"v(hb_{name})"], vdd / 2, start, end)
        y = wave.crossings(t, data[f"v(y_{name})"], vdd / 2, "both")
        y = y[(y >= start) & (y < end)]
        if a is None or h is None or len(y) != 1 or level_at(t, data[f"v(y_{name})"], end, vdd) != want:
            raise FitError(f"decision path: the late candidate did not reach Y and H in cycle {k}")
        if not falls[k] < a < y[0] < rises[k] + PERIOD:
            raise FitError(f"decision path: the late candidate turned outside the open half period in cycle {k}")
        way = DIRECTIONS[0] if want else DIRECTIONS[1]
        found[way]["latch_to_y"].append(float(y[0]) - a)
        found[way]["latch_to_dac"].append(h - a)
    return found


def read_capture(data, vdd, rises):
    """CK0 rise to the CK2 edge that the divider makes from it (s), the least of the cycles."""
    edges = wave.crossings(data["t"], data["v(ck2)"], vdd / 2, "both")
    delays = []
    for k in range(FIRST_READ, len(rises)):
        after = edges[(edges > rises[k]) & (edges < rises[k] + PERIOD)]
        if len(after) != 1:
            raise FitError(f"decision path: {len(after)} CK2 edges after CK0 rise {k}")
        delays.append(float(after[0]) - rises[k])
    return min(delays)


def read_step(data, vdd, rises, levels, selects=None, cause="candidate"):
    """The summer output's response to each turn of the DAC input of one cause, from the DAC input's crossing.

    levels gives H in each cycle, as a level or a sign, and selects the DAC
    select in each cycle. A turn in a cycle where the select moves is caused
    by the select, and without selects every turn is a candidate's. Each
    turn follows two periods at one level. The response is scaled from its
    level at the crossing less 20 ps to its level two periods later.
    """
    if cause not in CAUSES:
        raise ValueError(f"a DAC turn is caused by a candidate or by the select, not by {cause!r}")
    t = data["t"]
    output = data["v(sop)"] - data["v(son)"]
    high = [value > 0 for value in levels]
    steps = {way: [] for way in DIRECTIONS}
    for k in range(FIRST_READ, len(levels) - 1):
        if high[k] == high[k - 1]:
            continue
        moved = selects is not None and selects[k] != selects[k - 1]
        if moved != (cause == "select"):
            continue
        h = later_crossing(t, data["v(h_t)"], data["v(hb_t)"], vdd / 2, rises[k], rises[k] + PERIOD)
        if h is None:
            raise FitError(f"decision path: the DAC input did not turn in cycle {k}")
        before = wave.sample(t, output, [h + STEP_TIMES[0]])[0]
        after = wave.sample(t, output, [min(h + 2 * PERIOD - 25e-12, t[-1])])[0]
        if abs(after - before) < 2e-3:
            raise FitError(f"decision path: a DAC step of {(after - before) * 1e3:.2f} mV at the summer output")
        shape = (wave.sample(t, output, h + STEP_TIMES) - before) / (after - before)
        way = DIRECTIONS[0] if high[k] else DIRECTIONS[1]
        steps[way].append(shape)
    for way in DIRECTIONS:
        if not steps[way]:
            raise FitError(f"decision path: no {cause} DAC step of direction {way}")
    return {way: [float(x) for x in np.mean(steps[way], axis=0)] for way in DIRECTIONS}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def delay_law(overdrives, delays):
    """t0, tau and the bench's trip error e of t = t0 + tau ln(V0 / (overdrive + e)), least squares.

    The overdrives are set about the trip that the slicer fit found, so a
    trip a fraction of a millivolt away in this bench bends the smallest
    overdrive's delay; e takes that up, and the model uses the law with
    e = 0 about its own trips.
    """
    overdrives = np.abs(np.asarray(overdrives, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if len(np.unique(overdrives)) < 3:
        raise FitError("a delay law needs decisions at three overdrives or more")
    best = None
    low = -min(TRIP_ERROR, 0.98 * overdrives.min())
    for error in np.linspace(low, TRIP_ERROR, ERROR_STEPS + 1):
        x = np.log(V0 / (overdrives + error))
        tau, t0 = np.polyfit(x, delays, 1)
        residual = float(np.max(np.abs(t0 + tau * x - delays)))
        square = float(np.sum((t0 + tau * x - delays) ** 2))
        if best is None or square < best[0]:
            best = (square, t0, tau, float(error), residual)
    _, t0, tau, error, residual = best
    if not tau > 0:
        raise FitError(f"the decision delay does not grow as the overdrive falls (tau {tau * 1e12:.2f} ps)")
    return {"t0": float(t0), "tau": float(tau), "trip_error": error, "residual": residual}


def law_points(points, way, key):
    overdrives, delays = [], []
    for point in points:
        for value in point[way][key]:
            overdrives.append(point["overdrive"])
            delays.append(value)
    return overdrives, delays


def fit(points, reset, select, late, capture, step, select_step):
    """The decision path in time at one corner, from the decks' readings."""
    laws = {key: {way: delay_law(*law_points(points, way, key)) for way in DIRECTIONS}
            for key in ("slicer", "dac_input")}
    latch = [a - q for point in points for way in DIRECTIONS
             for q, a in zip(point[way]["slicer"], point[way]["latch"])]
    mean = {way: {key: float(np.mean(values)) for key, values in select[way].items()} for way in DIRECTIONS}
    open_y = {way: {key: float(np.mean(values)) for key, values in late[way].items()} for way in DIRECTIONS}
    return {"v0": V0, "slicer": laws["slicer"], "dac_input": laws["dac_input"],
            "latch": float(np.median(latch)), "reset": reset, "capture": capture,
            "select_to_dac": {way: mean[way]["select_to_dac"] for way in DIRECTIONS},
            "release": {way: mean[way]["release"] for way in DIRECTIONS},
            "latch_to_y": {way: open_y[way]["latch_to_y"] for way in DIRECTIONS},
            "step_times": [float(x) for x in STEP_TIMES], "step": step, "select_step": select_step,
            "settle": {way: settle_time(step[way]) for way in DIRECTIONS},
            "select_settle": {way: settle_time(select_step[way]) for way in DIRECTIONS},
            "points": points}


def settle_time(shape, times=STEP_TIMES):
    """Time (s) after the DAC input's crossing from which the step stays within 5% of its final level."""
    shape = np.asarray(shape, dtype=float)
    outside = np.flatnonzero(np.abs(shape - 1.0) > 1 - SETTLED_AT)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(shape) - 1:
        raise FitError("the DAC step is not settled within its table")
    return float(times[outside[-1] + 1])


def run_deck(corner, title, body, name, end, runner=run):
    """One run, and once more on the sparse solver when its operating point fails under KLU.

    With the tap DAC's sign reversed the overdrive run at ss failed its
    operating point under KLU through gmin and source stepping, and the
    sparse solver found it by gmin stepping.
    """
    try:
        return runner(corner, title, body, name, expect_end=end)
    except SimulationError:
        log = corner.folder / f"{name}.log"
        if not (log.exists() and OP_FAILED in log.read_text(errors="replace")):
            raise
    print(f"{name}: operating point failed under {SOLVER}, run again with the sparse solver")
    return run_ngspice(corner, sparse(deck(corner, title, body)), name, end)


def measure(corner, params, runner=run):
    """Decision delays against overdrive, the select and Y timing, the capture edge and the DAC step."""
    slicer = params["slicer"]
    zero, memory = slicer["data_zero"], slicer["data_hysteresis"]
    input_cm = params["summer"]["output_cm"]
    points, resets = [], []
    for k, overdrives in enumerate(OVERDRIVES):
        body, names, end = overdrive_deck(overdrives, zero, memory, input_cm)
        run_deck(corner, f"decision path, overdrives {k}",
                 body.replace("decision_overdrive.txt", f"decision_overdrive{k}.txt"), f"decision_overdrive{k}", end,
                 runner)
        data = read_columns(corner.folder / f"decision_overdrive{k}.txt", saved_nodes(names))
        found, reset = read_overdrives(data, corner.vdd, names, overdrives)
        points += found
        resets.append(reset)

    body, end = timing_deck(zero, memory, input_cm)
    run_deck(corner, "decision path, DAC steps, select and late candidate", body, "decision_timing", end, runner)
    data = read_columns(corner.folder / "decision_timing.txt", timing_saved())
    rises, falls = clock_rises(data, corner.vdd, TIMING_CYCLES)
    levels = step_levels()
    return fit(points, float(np.mean(resets)), read_select(data, corner.vdd, rises),
               read_late(data, corner.vdd, rises, falls), read_capture(data, corner.vdd, rises),
               read_step(data, corner.vdd, rises, levels, STEP_SELECTS),
               read_step(data, corner.vdd, rises, levels, STEP_SELECTS, "select"))


# ----------------------------------------------------------------------------
# Timing of one decision
# ----------------------------------------------------------------------------

def delay(law, v0, overdrive):
    """The law's delay (s) at an overdrive (V); infinite at zero."""
    overdrive = abs(overdrive)
    if overdrive <= 0:
        return math.inf
    return law["t0"] + law["tau"] * math.log(v0 / overdrive)


def direction(decision):
    return DIRECTIONS[0] if decision else DIRECTIONS[1]


def slicer_deadline(feedback, phase):
    """Latest slicer output time (s after its clock crossing) for a decision to count.

    The slicer must resolve before CK falls and resets it, its Y must reach
    the demux before the capture edge, and the other phase's select latch
    before that phase's clock falls, two UI after this sample.
    """
    to_y = feedback["latch"] + max(feedback["latch_to_y"].values())
    return min(feedback["reset"], capture_deadline(feedback, phase) - to_y, 2 * UI - to_y)


def capture_deadline(feedback, phase):
    """The demux capture edge of a decision (s after its own clock crossing).

    The divider runs from CK0, so an even decision is taken on the CK2 edge
    after the next CK0 rise, and an odd decision on the first CK2 edge after
    its Y has moved.
    """
    capture = feedback["capture"]
    if phase == 0:
        return 2 * UI + capture
    release = max(feedback["release"].values())
    return UI + capture if capture > release - UI else 3 * UI + capture


def late_overdrive(feedback, phase):
    """The overdrive (V) below which the slower direction misses the slicer deadline; infinite if every one does."""
    deadline = slicer_deadline(feedback, phase)
    worst = 0.0
    for way in DIRECTIONS:
        law = feedback["slicer"][way]
        power = (law["t0"] - deadline) / law["tau"]
        worst = max(worst, math.inf if power > 50 else feedback["v0"] * math.exp(power))
    return worst


def step_value(feedback, way, elapsed, table="step"):
    """Share of a DAC turn (0 to 1) at the summer output, elapsed s after the DAC input's crossing.

    table names the step: "step" for a turn through a candidate,
    "select_step" for one through the select.
    """
    times = feedback["step_times"]
    if elapsed <= times[0]:
        return 0.0
    if elapsed >= times[-1]:
        return 1.0
    return float(np.interp(elapsed, times, feedback[table][way]))
