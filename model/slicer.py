# ============================================================================
# slicer.py   slicer trips, trim steps and systematic offset
# ============================================================================

import math
import re

import numpy as np

from model.spice import (FitError, UI, bias_block, complex_columns, includes, levels, printed, read_columns, run,
                         supplies)
from measure import wave

# Trip points from two slow ramps, one rising and one falling, 2 mV a
# decision. A StrongARM can remember its last decision when its clock edges
# are slow (a weak bench clock moved its trip by tens of mV at ss), so the
# slicers are clocked by clk_buf with three slicers and a mux on each phase,
# as in the lane. Each case is measured after a run of zeros (rising ramp,
# CK0) and after a run of ones (falling ramp, CK180). The same run gives the
# insertion delay of clk_buf on CK180, which carries exactly the lane's load.
# The divider is left off CK0, because its flip-flops have no reset and
# stop the transient's operating point.
CYCLES      = 80
LOW         = -0.080
HIGH        = 0.080
STEP        = 0.5e-12
# A StrongARM's trip on a slow ramp moves by about 2 mV between a 1 ps and a
# 2 ps limit, so the ramp runs at 1 ps.
MAX_STEP    = 1e-12
DATA_CODE   = 12
ERROR_CODE  = 6
CLOCK_SWING = 0.35
CLOCK_EDGE  = 20e-12
CLOCK_START = 100e-12
DELAY_CYCLE = 20          # clk_buf settles through its coupling capacitors first
PERIOD      = 2 * UI

RAMPS = (("rise", 1, "CK0", (("data_up", DATA_CODE, "NB_DAC"), ("data_down", -DATA_CODE, "NB_DAC"),
                             ("error_up", ERROR_CODE, "NB_ERR"))),
         ("fall", -1, "CK180", (("data_up", DATA_CODE, "NB_DAC"), ("data_down", -DATA_CODE, "NB_DAC"),
                                ("error_down", -ERROR_CODE, "NB_ERR"))))

# ----------------------------------------------------------------------------
# Ramp windows
# ----------------------------------------------------------------------------
# The ramp of the whole span rises from LOW over the clock's start and
# CYCLES + 2 periods, 1.98 mV a decision. A run takes only a window of it
# about each group of expected trips, joined by jumps of a whole number of
# periods, so the ramp keeps its phase against the clock and the sampled
# levels, and with them the trips, fall on the grid of the whole span. The
# falling ramp is the same ramp inverted, so both phases share the windows.
# A slicer in a later window has decided the same way since the start; a
# jump only moves its input, far from its trip.
SLOPE       = (HIGH - LOW) * (CYCLES + 2) / CYCLES / (CLOCK_START + (CYCLES + 2) * PERIOD)
FIRST_READ  = 4           # periods before the first decision read
RUN         = 8           # decisions on the slow ramp before a trip
AFTER       = 4           # decisions after it
# A jump comes 62 ps after the bench clock rises, between the sampling
# edges of both phases (26 ps and 97 ps after it at tt).
JUMP_AFTER  = 62e-12
JUMP_EDGE   = 10e-12
# A slicer trips at 0.94 to 1.09 times the difference of its trim DAC's
# outputs at the three corners (tools/slicer_sensitivity.py, data and error
# DACs at codes +-1). Each window reaches past its expected trips
# by the margin, and a trip found with fewer decisions about it than RUN and
# AFTER sends the ramp over the whole span.
GAIN        = 1.0         # trip per volt of TRN - TRP
MARGIN      = 0.10        # of the expected trip
MARGIN_V    = 3e-3


def expected_levels(outputs):
    """Ramp level (V) about which each case should trip, from its trim DAC's open-circuit outputs."""
    found = {}
    for ramp, sign, _, cases in RAMPS:
        for name, code, bias in cases:
            dac = outputs[code, bias]
            found[f"{name}_{ramp}"] = sign * GAIN * (dac["tn"]["level"] - dac["tp"]["level"])
    return found


def windows(expected):
    """Windows of ramp level (V) in rising order: each expected trip with its margin, RUN and AFTER, overlaps joined."""
    step = SLOPE * PERIOD
    spans = sorted((level - MARGIN * abs(level) - MARGIN_V - RUN * step,
                    level + MARGIN * abs(level) + MARGIN_V + AFTER * step) for level in expected.values())
    joined = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return [tuple(span) for span in joined]


def line_time(level):
    """Time (s) at which the whole span's ramp reaches a level."""
    return (level - LOW) / SLOPE


def line_level(time, ahead=0):
    """Level (V) of the whole span's ramp at a time, a number of periods ahead."""
    return LOW + SLOPE * (time + ahead * PERIOD)


def ramp_plan(spans):
    """Start time of each stretch of the ramp with the periods it runs ahead of the whole span's line, and the end (s).

    The first stretch reaches its window at the first decision read, or
    starts at LOW at time 0 if its window reaches lower. Each next one
    starts at a jump after the last window, at or below its own window. The
    run lasts past DELAY_CYCLE for the insertion delay.
    """
    ahead = max(0, math.floor((line_time(spans[0][0]) - CLOCK_START - FIRST_READ * PERIOD) / PERIOD))
    stretches = [(0.0, ahead)]
    for (_, last), (first, _) in zip(spans[:-1], spans[1:]):
        jump = CLOCK_START + math.ceil((line_time(last) - CLOCK_START) / PERIOD - ahead) * PERIOD + JUMP_AFTER
        following = math.floor((line_time(first) - jump) / PERIOD)
        if following > ahead:
            stretches.append((jump, following))
            ahead = following
    cycles = math.ceil((line_time(spans[-1][1]) - CLOCK_START) / PERIOD) - ahead + 2
    return stretches, CLOCK_START + max(cycles, DELAY_CYCLE + 2) * PERIOD


def ramp_source(stretches, end):
    """The ramp as a PWL source, each stretch on the whole span's line, a whole number of periods ahead."""
    points = [(0.0, line_level(0.0, stretches[0][1]))]
    for (_, before), (jump, ahead) in zip(stretches[:-1], stretches[1:]):
        points += [(jump, line_level(jump, before)), (jump + JUMP_EDGE, line_level(jump + JUMP_EDGE, ahead))]
    # the last point lies a period past the end, so that no breakpoint falls beside it
    points.append((end + PERIOD, line_level(end + PERIOD, stretches[-1][1])))
    return "Vramp ramp 0 pwl(" + " ".join(f"{time:.12e} {value:.12e}" for time, value in points) + ")"


# ----------------------------------------------------------------------------
# Trim DACs as Thevenin sources
# ----------------------------------------------------------------------------
# Each trim DAC holds one code for the whole run, so it stands in as its
# open-circuit output from an operating point, behind its output admittance
# from an AC run of the same deck. The slicer's kickback meets the cells and
# switches behind an output as well as its decap: at code +12 at tt TRP
# holds 42 fF at the node and 8 fF behind 880 ohm against the 40 fF decap,
# and the decap alone moved the trips by up to 0.36 mV.
RESISTANCE_AT  = 1e7           # Hz, the conductance
CAPACITANCE_AT = 1e9           # Hz, the whole capacitance
SWITCH_AT      = 10 ** 10.5    # Hz, the part behind the switches


# each bias line's trim DAC cell
DAC_CELL = {"NB_DAC": "trim_dac", "NB_ERR": "trim_dac_err"}


def trim_outputs(corner, dacs=None, name="trim"):
    """Each trim DAC, by (code, bias line), those of the ramps unless given: the Thevenin form of TRP and TRN."""
    if dacs is None:
        dacs = {(code, bias) for _, _, _, cases in RAMPS for _, code, bias in cases}
    dacs = sorted(dacs)
    lines = [supplies(), bias_block()]
    for code, bias in dacs:
        tag = dac_tag(code, bias)
        lines += [f"Xt_{tag} tp_{tag} tn_{tag} {levels(code, 7)} {bias} VDDD VSSD {DAC_CELL[bias]}",
                  f"Iac_tp_{tag} 0 tp_{tag} dc 0 ac 1", f"Iac_tn_{tag} 0 tn_{tag} dc 0 ac 0"]
    nodes = [f"{output}_{dac_tag(code, bias)}" for code, bias in dacs for output in ("tp", "tn")]
    columns = " ".join(f"real(v({node})) imag(v({node}))" for node in nodes)
    # Two AC runs, driving TRP and then TRN, because with one DAC for each
    # driven output the operating point at ff failed in gmin stepping and
    # took 37 s in source stepping. keepopinfo keeps each run's operating
    # point as a plot, and the levels come from the first.
    lines += [".option keepopinfo", ".control", "set wr_singlescale",
              "ac dec 10 1e7 1e11", f"wrdata {name}_tp.txt " + columns,
              "print " + " ".join(f"op1.v({node})" for node in nodes),
              *(f"alter @iac_{output}_{dac_tag(code, bias)}[acmag] = {int(output == 'tn')}"
                for code, bias in dacs for output in ("tp", "tn")),
              "ac dec 10 1e7 1e11", f"wrdata {name}_tn.txt " + columns, ".endc"]
    text = run(corner, "trim DAC outputs at the slicers' codes", "\n".join(lines), f"{name}_outputs")
    driven = {output: complex_columns(corner.folder / f"{name}_{output}.txt", nodes) for output in ("tp", "tn")}
    found = {}
    for code, bias in dacs:
        found[code, bias] = {}
        for output in ("tp", "tn"):
            node = f"{output}_{dac_tag(code, bias)}"
            try:
                form = admittance_form(driven[output]["f"], 1 / driven[output][node])
            except FitError as failure:
                raise FitError(f"trim DAC at code {code} on {bias}, {output.upper()}: {failure}") from None
            level = printed(text, f"op1.v({node})")
            if not 0 < level <= corner.vdd:
                raise FitError(f"trim DAC at code {code} on {bias}: {output.upper()} at {level:.4f} V")
            found[code, bias][output] = {"level": level, **form}
    return found


def admittance_form(f, admittance):
    """Resistance, the capacitance at the node and a capacitance behind a resistance, from an output's admittance.

    The conductance G comes from RESISTANCE_AT and the whole capacitance
    C0 + C1 from CAPACITANCE_AT. At SWITCH_AT, (Y - G) / jw = C0 + C1 / (1 +
    jw R1 C1) gives C0 and R1 in closed form.
    """
    at = {}
    for name, frequency in (("resistance", RESISTANCE_AT), ("capacitance", CAPACITANCE_AT), ("switch", SWITCH_AT)):
        index = int(np.argmin(np.abs(f - frequency)))
        if abs(f[index] / frequency - 1) > 1e-6:
            raise FitError(f"the AC run has no point at {frequency:.4g} Hz")
        at[name] = (index, 2 * np.pi * frequency)
    conductance = admittance[at["resistance"][0]].real
    whole = admittance[at["capacitance"][0]].imag / at["capacitance"][1]
    index, omega = at["switch"]
    reduced = (admittance[index] - conductance) / (1j * omega)
    # C1 / (1 + (w R1 C1)^2), the part of C1 still seen at SWITCH_AT
    seen = reduced.imag ** 2 / (whole - reduced.real) if whole > reduced.real else -1.0
    node = reduced.real - seen
    behind = whole - node
    if not (1e-7 < conductance < 1e-2 and 0 < node and 0 < behind < whole and seen > 0):
        raise FitError(f"admittance {conductance:.4g} S, {whole * 1e15:.4g} fF is no trim output")
    time_constant = -reduced.imag / seen / omega
    return {"resistance": 1 / conductance, "node": node, "behind": behind, "switch": time_constant / behind}


def dac_tag(code, bias):
    return f"{bias.lower()}_{'m' if code < 0 else 'p'}{abs(code)}"


def thevenin(tag, output, form):
    """One trim output: its level behind its resistance, with its capacitances."""
    node = f"{output}_{tag}"
    return [f"V{node} {node}_s 0 {form['level']:.9g}", f"R{node} {node}_s {node} {form['resistance']:.9g}",
            f"C{node} {node} VDDD {form['node']:.9g}", f"Rb{node} {node} {node}_b {form['switch']:.9g}",
            f"Cb{node} {node}_b VDDD {form['behind']:.9g}"]


# ----------------------------------------------------------------------------
# Ramp run
# ----------------------------------------------------------------------------

def bench_clock(period):
    """The bench clock from two 50 ohm sources, each leg starting at its common mode so clk_buf starts balanced."""
    high, low = "{vdd/2+%g}" % (CLOCK_SWING / 2), "{vdd/2-%g}" % (CLOCK_SWING / 2)
    lines = []
    for leg, first, second in (("p", high, low), ("n", low, high)):
        points = [(0, "{vdd/2}"), (CLOCK_START - CLOCK_EDGE / 2, "{vdd/2}"), (CLOCK_START, first),
                  (CLOCK_START + period / 2 - CLOCK_EDGE, first), (CLOCK_START + period / 2, second),
                  (CLOCK_START + period - CLOCK_EDGE, second), (CLOCK_START + period, first)]
        text = " ".join(f"{t:.6e} {v}" for t, v in points)
        lines += [f"Vck{leg} ck{leg}_s 0 pwl({text}) r={CLOCK_START:.6e}", f"Rck{leg} ck{leg}_s CK{leg.upper()} 50"]
    return lines


def ramp_deck(input_cm, outputs, plan):
    """The ramp run's deck and its saved vectors."""
    lines = [includes("spice/rx_phase.spice"), supplies(),
             f"Vcm cm 0 {input_cm:.4f}",
             ramp_source(*plan),
             *bench_clock(PERIOD),
             "Xclk CKP CKN CK0 CK180 VDDD VSSD clk_buf",
             "* The buffer's resting state is held for the operating point, which",
             "* failed at ff without it; the chain is free from the first time step.",
             ".ic v(xclk.p_second)={vdd} v(xclk.p_third)=0 v(CK0)={vdd} "
             "v(xclk.n_second)={vdd} v(xclk.n_third)=0 v(CK180)={vdd}"]
    names = []
    for ramp, sign, clock, cases in RAMPS:
        lines += [f"Ep_{ramp} inp_{ramp} cm ramp 0 {0.5 * sign}", f"En_{ramp} inn_{ramp} cm ramp 0 {-0.5 * sign}",
                  "* summer output resistance",
                  f"Rp_{ramp} inp_{ramp} INP_{ramp} {{250*rfac}}", f"Rn_{ramp} inn_{ramp} INN_{ramp} {{250*rfac}}",
                  "* the phase's mux as clock load",
                  f"Xmux_{ramp} VDDD VSSD VSSD VDDD VDDD {clock} VSSD VSSD Y_{ramp} H_{ramp} HB_{ramp} VDDD VSSD sel_mux",
                  f"Cy_{ramp} Y_{ramp} VSSD 2f"]
        for name, code, bias in cases:
            tag = f"{name}_{ramp}"
            lines += [f"Xs_{tag} INP_{ramp} INN_{ramp} TP_{tag} TN_{tag} {clock} QP_{tag} QN_{tag} VDDD VSSD slicer",
                      f"* trim DAC at code {code}",
                      *thevenin(tag, "tp", outputs[code, bias]["tp"]), *thevenin(tag, "tn", outputs[code, bias]["tn"]),
                      f"Xl_{tag} QN_{tag} QP_{tag} Q_{tag} QB_{tag} VDDD VSSD sr_latch"]
            names.append(f"v(q_{tag})")
    saved = ["v(ramp)", "v(ck0)", "v(ck180)", "v(ckp)", "v(ckn)"] + names
    lines += [f".tran {STEP} {plan[1]} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save " + " ".join(saved), "run", "wrdata slicer_ramp.txt " + " ".join(saved),
              "let sim_end = time[length(time)-1]", "print sim_end", ".endc"]
    return "\n".join(lines), saved


class OutsideWindow(FitError):
    """A slicer that did not trip, or tripped too near the end of its window."""


def trip(level, decision, segment, sign, name, about=(RUN, AFTER)):
    """Trip (V at the slicer input) where the decisions last change, between two levels on one stretch of the ramp.

    level, decision and segment hold the ramp level, the decision read as a
    one above the trip and the stretch of the ramp of each sample; sign is
    -1 on the falling ramp, whose input is the ramp inverted. about gives
    the decisions needed on the trip's stretch before and after it.
    """
    flips = np.flatnonzero(decision[1:] != decision[:-1])
    if len(flips) == 0 or decision[0] or not decision[-1]:
        raise OutsideWindow(f"slicer {name} never tripped")
    last = int(flips[-1])
    start = int(np.flatnonzero(segment == segment[last])[0])
    stop = int(np.flatnonzero(segment == segment[last])[-1])
    if last - start + 1 < about[0] or stop - last < about[1]:
        raise OutsideWindow(f"slicer {name} tripped with {last - start + 1} decisions before it and "
                            f"{stop - last} after it in its window")
    return sign * float(np.mean(level[last:last + 2]))


def read_ramp(data, vdd, stretches, about=(RUN, AFTER)):
    """Trips of every case and the clk_buf insertion delay from the ramp run's vectors."""
    trips = {}
    for ramp, sign, clock, cases in RAMPS:
        # decisions read at each clock fall, input taken at the rise that sampled it
        rises = wave.crossings(data["t"], data[f"v({clock.lower()})"], vdd / 2, "rise")
        falls = wave.crossings(data["t"], data[f"v({clock.lower()})"], vdd / 2, "fall")
        falls = falls[falls > max(CLOCK_START + FIRST_READ * PERIOD, rises[0])]
        sampled = rises[np.searchsorted(rises, falls) - 1]
        ramp_level = wave.sample(data["t"], data["v(ramp)"], sampled)
        segment = np.searchsorted([start for start, _ in stretches[1:]], sampled)
        for name, _, _ in cases:
            decision = wave.sample(data["t"], data[f"v(q_{name}_{ramp})"], falls) > vdd / 2
            if sign < 0:
                decision = ~decision
            trips[f"{name}_{ramp}"] = trip(ramp_level, decision, segment, sign, f"{name} on the {ramp} ramp", about)

    # insertion delay after DELAY_CYCLE periods, from the bench clock's falling crossing to CK180 rising
    after = CLOCK_START + DELAY_CYCLE * PERIOD - CLOCK_EDGE
    bench = wave.crossing_after(data["t"], data["v(ckp)"] - data["v(ckn)"], 0.0, "fall", after)
    ck180 = wave.crossing_after(data["t"], data["v(ck180)"], vdd / 2, "rise", bench)
    return trips, ck180 - bench


def measure(corner, input_cm):
    """Trips on a rising ramp (after zeros) and a falling one (after ones), and the clk_buf insertion delay."""
    outputs = trim_outputs(corner)
    # the whole span reads any trip with a decision on each side, as it always did
    plans = [(ramp_plan(windows(expected_levels(outputs))), (RUN, AFTER)), (ramp_plan([(LOW, HIGH)]), (1, 1))]
    for index, (plan, about) in enumerate(plans):
        deck, saved = ramp_deck(input_cm, outputs, plan)
        run(corner, "slicer trips on rising and falling ramps", deck, "slicer_ramp", expect_end=plan[1])
        try:
            return read_ramp(read_columns(corner.folder / "slicer_ramp.txt", saved), corner.vdd, plan[0], about)
        except OutsideWindow as outside:
            if index == len(plans) - 1:
                raise
            print(f"slicer ramp: {outside}; run again over the whole span")


def fit(trips):
    """Signed trim steps, trips at code 0 and the memory of the last decision.

    A positive step raises the threshold. The data trip at code 0 is the
    mean of codes +c and -c on both ramps, and the hysteresis is half the
    difference between the trip after zeros and after ones. The error slicer
    is the same cell, so it is given the data slicer's trip at code 0 and
    memory, and its step comes from its +c trip after zeros and its -c trip
    after ones.
    """
    up = [trips["data_up_rise"], trips["data_up_fall"]]
    down = [trips["data_down_rise"], trips["data_down_fall"]]
    data_step = (np.mean(up) - np.mean(down)) / (2 * DATA_CODE)
    zero = (np.mean(up) + np.mean(down)) / 2
    memory = (up[0] - up[1] + down[0] - down[1]) / 4
    error_step = ((trips["error_up_rise"] - memory) - (trips["error_down_fall"] + memory)) / (2 * ERROR_CODE)
    # plausible steps: about twice the largest that the slicer's trim pair
    # gives on the trim DAC's 9 kohm loads (data 1.72 mV and error 3.17 mV
    # at ss in tools/slicer_sensitivity.py)
    for kind, step, high in (("data", data_step, 3.5e-3), ("error", error_step, 7e-3)):
        if not 0.2e-3 < abs(step) < high:
            raise FitError(f"{kind} trim step {step * 1e3:.3f} mV is not a trim step")
    return {"data_step": float(data_step), "data_zero": float(zero), "data_hysteresis": float(memory),
            "error_step": float(error_step), "error_zero": float(zero), "error_hysteresis": float(memory),
            "noise": 0.0, "trips": trips}


def threshold(params, code, error=False):
    """Trip point (V at the slicer input) of a data or error slicer at a trim code, between its two memories.

    The error slicer follows its table of trips where the fit holds one,
    straight on from its end segments beyond it.
    """
    slicer = params["slicer"]
    if error and "error_table" in slicer:
        codes, trips = table_columns(slicer["error_table"])
        return float(extended(code, codes, trips))
    if error:
        return slicer["error_zero"] + code * slicer["error_step"]
    return slicer["data_zero"] + code * slicer["data_step"]


def code_for(params, level, error=False):
    """The nearest trim code (-63 to 63) whose trip lies at a level (V at the slicer input)."""
    slicer = params["slicer"]
    if error and "error_table" in slicer:
        codes, trips = table_columns(slicer["error_table"])
        value = extended(level, trips, codes)
    elif error:
        value = (level - slicer["error_zero"]) / slicer["error_step"]
    else:
        value = (level - slicer["data_zero"]) / slicer["data_step"]
    return int(np.clip(round(float(value)), -63, 63))


def table_columns(table):
    codes, trips = (np.array(column, dtype=float) for column in zip(*table))
    if len(codes) < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(trips) <= 0):
        raise FitError("the error trim table does not rise with the code")
    return codes, trips


def extended(x, xs, ys):
    """Piecewise-linear through the points, straight on from the end segments."""
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.interp(x, xs, ys)


# ----------------------------------------------------------------------------
# Error trim table
# ----------------------------------------------------------------------------
# The error slicer's level sits near 130 mV and its calibration adds up to
# about 20 codes either way, so the table spans the codes that both use. Each
# trip is bisected on a static input, read from the SR latch after the third
# clock edge as in slicer_trim.sp, all codes at once, each slicer with a clock
# chain of its own. With one first inverter for all ten slicers, as
# slicer_trim.sp has for its two, the slow clock edge put the trips 1.7 to
# 4.5% below slicer_trim.sp at codes 16 to 40. The trim DACs stand in as
# their Thevenin forms on the lane's bias, which gave the trips of real DACs
# within 0.1 mV in a fifth of the time.
TABLE_CODES  = (-16, -8, 0, 8, 16, 24, 32, 40, 48, 56)
TABLE_STEPS  = 14
TABLE_SPAN   = (2.5e-3, 6.5e-3)   # V a code, about the error step at every corner
TABLE_MARGIN = 0.012              # V beyond either end of each span
TABLE_READ   = PERIOD - 13e-12    # after the third clock rise, before the fourth
TABLE_RUN    = 540e-12


def table_spans():
    """Bisection limits (V) of each code's trip."""
    spans = {}
    for code in TABLE_CODES:
        ends = sorted((code * TABLE_SPAN[0], code * TABLE_SPAN[1]))
        spans[code] = (ends[0] - TABLE_MARGIN, ends[1] + TABLE_MARGIN)
    return spans


def table_deck(input_cm, outputs, spans):
    """Every code's error slicer on its own input and clock chain, bisected together."""
    lines = [supplies(), f"Vcm cm 0 {input_cm:.4f}",
             f"Vck cks 0 PULSE(0 {{vdd}} 50p 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})"]
    control = [".control", "set noaskquit", "op", "let supply = v(vddd)", 'set supply = "$&supply"', "setplot const",
               "let half = $supply/2"]
    for k, code in enumerate(TABLE_CODES):
        tag = f"table_{k}"
        lines += [f"Nck1_{k} ckb{k} cks VDDD VDDD pmos_lvt nfin=4 l=20n",
                  f"Nck2_{k} ckb{k} cks VSSD VSSD nmos_lvt nfin=4 l=20n",
                  f"Nck3_{k} ck{k} ckb{k} VDDD VDDD pmos_lvt nfin=8 l=20n",
                  f"Nck4_{k} ck{k} ckb{k} VSSD VSSD nmos_lvt nfin=8 l=20n", f"Cck{k} ck{k} VSSD 2f",
                  f"Vin{k} d{k} 0 0", f"Ep{k} inp{k} cm d{k} 0 0.5", f"En{k} inn{k} cm d{k} 0 -0.5",
                  f"Rp{k} inp{k} INP{k} {{250*rfac}}", f"Rn{k} inn{k} INN{k} {{250*rfac}}",
                  f"Xs{k} INP{k} INN{k} TP_{tag} TN_{tag} ck{k} QP{k} QN{k} VDDD VSSD slicer",
                  *thevenin(tag, "tp", outputs[code, "NB_ERR"]["tp"]),
                  *thevenin(tag, "tn", outputs[code, "NB_ERR"]["tn"]),
                  f"Xl{k} QN{k} QP{k} Q{k} QB{k} VDDD VSSD sr_latch",
                  f"Nq{k}a lq{k} Q{k} VDDD VDDD pmos_lvt nfin=2 l=20n", f"Nq{k}b lq{k} Q{k} VSSD VSSD nmos_lvt nfin=2 l=20n"]
        control += [f"let lo{k} = {spans[code][0]:.6g}", f"let hi{k} = {spans[code][1]:.6g}"]
    control += ["let n = 0", f"while n lt {TABLE_STEPS}", "  setplot const"]
    for k in range(len(TABLE_CODES)):
        control += [f"  let mid{k} = (lo{k}+hi{k})/2", f"  alter vin{k} dc = $&mid{k}"]
    control += [f"  tran 1p {TABLE_RUN:.6e}"]
    for k in range(len(TABLE_CODES)):
        control += [f"  meas tran edge{k} when v(ck{k})=$&half rise=3", f"  let at{k} = edge{k} + {TABLE_READ:.6e}",
                    f"  meas tran q{k} find v(q{k}) at=$&at{k}", f"  let one{k} = q{k} gt half",
                    f'  set one{k} = "$&one{k}"']
    control += ["  set run = $curplot", "  setplot const", "  destroy $run"]
    for k in range(len(TABLE_CODES)):
        control += [f"  if $one{k} gt 0.5", f"    let hi{k} = mid{k}", "  else", f"    let lo{k} = mid{k}", "  end"]
    control += ["  let n = n + 1", "end"]
    control += [f'echo "table_trip_{k} = $&lo{k} $&hi{k}"' for k in range(len(TABLE_CODES))]
    control += ["quit", ".endc"]
    return "\n".join(lines + control)


def read_table(text, spans):
    """[code, trip] of each code from the bisection's last bracket; a trip at a limit of its span fails."""
    table = []
    for k, code in enumerate(TABLE_CODES):
        found = re.findall(rf"(?m)^table_trip_{k} = (\S+) (\S+)\s*$", text)
        if not found:
            raise FitError(f"error trim table: no trip printed for code {code}")
        low, high = (float(value) for value in found[-1])
        step = (spans[code][1] - spans[code][0]) / 2 ** TABLE_STEPS
        if not (spans[code][0] + 2 * step < low <= high < spans[code][1] - 2 * step):
            raise FitError(f"error trim table: code {code} trips at the end of its span, "
                           f"{spans[code][0] * 1e3:.1f} to {spans[code][1] * 1e3:.1f} mV")
        table.append([code, (low + high) / 2])
    table_columns(table)
    return table


def error_table(corner, input_cm):
    """The error slicer's trip (V) against its trim code over TABLE_CODES, on the lane's bias."""
    outputs = trim_outputs(corner, {(code, "NB_ERR") for code in TABLE_CODES}, name="table")
    spans = table_spans()
    text = run(corner, "error trim table", table_deck(input_cm, outputs, spans), "error_table")
    return read_table(text, spans)


def hysteresis(params, error=False):
    """Rise of the trip after a 0 and fall after a 1 (V)."""
    return params["slicer"].get("error_hysteresis" if error else "data_hysteresis", 0.0)
