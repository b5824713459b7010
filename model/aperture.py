# ============================================================================
# aperture.py   slicer sensitivity window about its clock edge
# ============================================================================

import numpy as np

from model.slicer import CLOCK_EDGE, CLOCK_START, DELAY_CYCLE, PERIOD, bench_clock
from model.spice import FitError, bias_block, levels, read_columns, run, supplies
from measure import wave

# A StrongARM weighs its input over a window about its clock edge. An input
# that steps from +a to -b at time t decides a one exactly when the weight
# gathered before t exceeds b / (a + b), so the step time at which the
# decision flips gives the point of the window that holds that fraction of
# the weight. Each slicer takes one fraction, and each clock cycle one step
# time, a picosecond later than the last. The input is driven at the slicer
# pins, so the window is the slicer's own and not the summer's settling.
FRACTIONS    = {"start": 0.05, "centre": 0.50, "end": 0.95}
SWING        = 0.040      # a + b (V), twenty times the slicer's memory and offset at code 0
FIRST        = -10e-12    # step times about the predicted clock crossing
LAST         = 24e-12
GRID         = 1e-12
STEP_EDGE    = 0.5e-12
# The input returns to +a after the clock falls, when the slicer is in reset
RETURN_AFTER = PERIOD / 2 + 4e-12
READ_BEFORE  = 6e-12      # decision read this long before the next rise
# At 0.5 ps the clock run at tt with wload = 2 stopped on a timestep too small
# at a CK180 edge, and at 1 ps it ran through, as the slicer ramp does.
MAX_STEP     = 1e-12


def offsets():
    """Step times (s) about the predicted clock crossing, one a cycle."""
    count = int(round((LAST - FIRST) / GRID)) + 1
    return FIRST + GRID * np.arange(count)


def amplitudes(fraction):
    """+a before the step and -b after it (V), with b / (a + b) the fraction."""
    return SWING * (1 - fraction), -SWING * fraction


def step_source(name, fraction, crossings):
    """Differential input of one slicer as a PWL: a step from +a to -b at each cycle's step time."""
    high, low = amplitudes(fraction)
    points = [(0.0, high)]
    for crossing, offset in zip(crossings, offsets()):
        step = crossing + offset
        points += [(step - STEP_EDGE / 2, high), (step + STEP_EDGE / 2, low),
                   (crossing + RETURN_AFTER, low), (crossing + RETURN_AFTER + STEP_EDGE, high)]
    return f"Vd_{name} d_{name} 0 pwl(" + " ".join(f"{t:.12e} {v:.6e}" for t, v in points) + ")"


def predicted_crossings(insertion_delay):
    """CK0 rises from DELAY_CYCLE on: the bench clock's rising crossing plus the buffer's insertion delay."""
    first = CLOCK_START + DELAY_CYCLE * PERIOD - CLOCK_EDGE / 2
    return first + insertion_delay + PERIOD * np.arange(len(offsets()))


def aperture_deck(input_cm, crossings):
    """Three slicers on CK0 on one trim DAC at code 0; CK180 loaded as in the lane."""
    end = crossings[-1] + PERIOD
    lines = [supplies(), bias_block(), f"Vcm cm 0 {input_cm:.4f}", *bench_clock(PERIOD),
             "Xclk CKP CKN CK0 CK180 VDDD VSSD clk_buf",
             ".ic v(xclk.p_second)={vdd} v(xclk.p_third)=0 v(CK0)={vdd} "
             "v(xclk.n_second)={vdd} v(xclk.n_third)=0 v(CK180)={vdd}"]
    for clock in ("CK0", "CK180"):
        lines += [f"Xmux_{clock} VDDD VSSD VSSD VDDD VDDD {clock} VSSD VSSD Y_{clock} H_{clock} HB_{clock} "
                  "VDDD VSSD sel_mux", f"Cy_{clock} Y_{clock} VSSD 2f"]
    for name, fraction in FRACTIONS.items():
        lines += [step_source(name, fraction, crossings),
                  f"Ep_{name} INP_{name} cm d_{name} 0 0.5", f"En_{name} INN_{name} cm d_{name} 0 -0.5",
                  f"Xs_{name} INP_{name} INN_{name} TP_m TN_m CK0 QP_{name} QN_{name} VDDD VSSD slicer",
                  f"Xl_{name} QN_{name} QP_{name} Q_{name} QB_{name} VDDD VSSD sr_latch"]
    lines.append(f"Xt_m TP_m TN_m {levels(0, 7)} NB_DAC VDDD VSSD trim_dac")
    # the other phase's three slicers as its clock load, on a static input
    lines += ["Vo od 0 0.02", "Epo INP_o cm od 0 0.5", "Eno INN_o cm od 0 -0.5",
              f"Xt_o TP_o TN_o {levels(0, 7)} NB_DAC VDDD VSSD trim_dac"]
    lines += [f"Xs_o{k} INP_o INN_o TP_o TN_o CK180 QP_o{k} QN_o{k} VDDD VSSD slicer" for k in range(3)]
    saved = ["v(ck0)"] + [f"v(q_{name})" for name in FRACTIONS]
    # With the trapezoidal rule the run at tt stopped on a timestep too small
    # at a CK180 edge after a 23 fs shift of the step times; Gear ran through.
    lines += [".option method=gear", f".tran {STEP_EDGE} {end:.6e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save " + " ".join(saved), "run", "wrdata slicer_aperture.txt " + " ".join(saved),
              "let sim_end = time[length(time)-1]", "print sim_end", "quit", ".endc"]
    return "\n".join(lines), saved, end


def flip_time(steps, decisions, name):
    """Step time (s) where the decisions go from zero to one, midway between the two cycles.

    Each decision must be a zero for every earlier step time and a one for
    every later one, or the window is not read.
    """
    steps, decisions = np.asarray(steps, dtype=float), np.asarray(decisions, dtype=bool)
    if len(steps) != len(decisions) or len(steps) < 2 or np.any(np.diff(steps) <= 0):
        raise FitError(f"aperture {name}: step times and decisions do not match")
    if decisions[0] or not decisions[-1]:
        raise FitError(f"aperture {name}: the decision does not flip within the steps")
    flips = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(flips) != 1:
        raise FitError(f"aperture {name}: the decision flips {len(flips)} times")
    return float((steps[flips[0]] + steps[flips[0] + 1]) / 2)


def read_aperture(data, vdd, crossings):
    """Window points (s) after each cycle's measured CK0 crossing, from the run's vectors."""
    rises = wave.crossings(data["t"], data["v(ck0)"], vdd / 2, "rise")
    found = {}
    for name in FRACTIONS:
        steps, decisions = [], []
        for predicted, offset in zip(crossings, offsets()):
            index = int(np.argmin(np.abs(rises - predicted)))
            if abs(rises[index] - predicted) > PERIOD / 4 or index + 1 >= len(rises):
                raise FitError(f"aperture {name}: no CK0 rise near {predicted * 1e12:.1f} ps")
            steps.append(predicted + offset - rises[index])
            read = rises[index + 1] - READ_BEFORE
            decisions.append(wave.sample(data["t"], data[f"v(q_{name})"], [read])[0] > vdd / 2)
        found[name] = flip_time(steps, decisions, name)
    return found


def window(points):
    """Lead of the window's start over the clock crossing, its width and its centre (s).

    The feedback of a decision must have settled where the next sample's
    window begins, so the h2 loop counts the lead: the time from the window's
    start to the clock's crossing at VDD/2. A window that starts after the
    crossing gives a negative lead.
    """
    if not points["start"] < points["centre"] < points["end"]:
        raise FitError("aperture points are not in order: " +
                       ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in points.items()))
    return {"lead": -points["start"], "width": points["end"] - points["start"], "centre": points["centre"],
            "start": points["start"], "end": points["end"]}


def clock_delay(corner, input_cm, runner=run):
    """Insertion delay (s) from the bench clock's rising crossing to CK0, on the aperture deck's own load."""
    crossings = predicted_crossings(0.0)[:1]
    deck, _, end = aperture_deck(input_cm, crossings)
    deck = deck.replace("wrdata slicer_aperture.txt", "wrdata slicer_clock.txt")
    runner(corner, "slicer aperture clock", deck, "slicer_clock", expect_end=end)
    data = read_columns(corner.folder / "slicer_clock.txt", ["v(ck0)"] + [f"v(q_{name})" for name in FRACTIONS])
    rise = wave.crossing_after(data["t"], data["v(ck0)"], corner.vdd / 2, "rise", crossings[0] - PERIOD / 4)
    return rise - crossings[0]


def measure(corner, input_cm, insertion_delay=None, runner=run):
    """The slicer's sensitivity window at the corner (s, about the CK0 crossing).

    Without the clk_buf insertion delay of the slicer ramp, a run of the
    clock alone finds it first.
    """
    if insertion_delay is None:
        insertion_delay = clock_delay(corner, input_cm, runner)
    crossings = predicted_crossings(insertion_delay)
    deck, saved, end = aperture_deck(input_cm, crossings)
    runner(corner, "slicer aperture", deck, "slicer_aperture", expect_end=end)
    data = read_columns(corner.folder / "slicer_aperture.txt", saved)
    return window(read_aperture(data, corner.vdd, crossings))
