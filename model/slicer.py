# ============================================================================
# slicer.py   slicer trips, trim steps and systematic offset
# ============================================================================

import numpy as np

from model.spice import (FitError, UI, bias_block, includes, levels, read_columns, run, supplies)
from measure import wave

# Trip points from two slow ramps, one rising and one falling, 2 mV a
# decision over +-80 mV, because the memory reached about 35 mV at ss with
# doubled wire loads. A StrongARM can remember its last decision when its clock edges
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

RAMPS = (("rise", 1, "CK0", (("data_up", DATA_CODE, "NB_DAC"), ("data_down", -DATA_CODE, "NB_DAC"),
                             ("error_up", ERROR_CODE, "NB_ERR"))),
         ("fall", -1, "CK180", (("data_up", DATA_CODE, "NB_DAC"), ("data_down", -DATA_CODE, "NB_DAC"),
                                ("error_down", -ERROR_CODE, "NB_ERR"))))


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


def measure(corner, input_cm):
    """Trips on a rising ramp (after zeros) and a falling one (after ones), and the clk_buf insertion delay."""
    period = 2 * UI
    end = CLOCK_START + (CYCLES + 2) * period
    lines = [includes("spice/rx_phase.spice"), supplies(), bias_block(),
             f"Vcm cm 0 {input_cm:.4f}",
             f"Vramp ramp 0 pwl(0 {LOW} {end} {HIGH + (HIGH - LOW) / CYCLES * 2})",
             *bench_clock(period),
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
                  f"Xmux_{ramp} VDDD VSSD VDDD {clock} VSSD VSSD Y_{ramp} YB_{ramp} VDDD VSSD sel_mux",
                  f"Cy_{ramp} Y_{ramp} VSSD 2f"]
        for name, code, bias in cases:
            tag = f"{name}_{ramp}"
            lines += [f"Xs_{tag} INP_{ramp} INN_{ramp} TP_{tag} TN_{tag} {clock} QP_{tag} QN_{tag} VDDD VSSD slicer",
                      f"Xt_{tag} TP_{tag} TN_{tag} {levels(code, 7)} {bias} VDDD VSSD trim_dac",
                      f"Xl_{tag} QN_{tag} QP_{tag} Q_{tag} QB_{tag} VDDD VSSD sr_latch"]
            names.append(f"v(q_{tag})")
    saved = ["v(ramp)", "v(ck0)", "v(ck180)", "v(ckp)", "v(ckn)"] + names
    lines += [f".tran {STEP} {end} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save " + " ".join(saved), "run", "wrdata slicer_ramp.txt " + " ".join(saved),
              "let sim_end = time[length(time)-1]", "print sim_end", ".endc"]
    run(corner, "slicer trips on rising and falling ramps", "\n".join(lines), "slicer_ramp", expect_end=end)
    data = read_columns(corner.folder / "slicer_ramp.txt", saved)

    trips = {}
    for ramp, sign, clock, cases in RAMPS:
        # decisions read at each clock fall, input taken at the rise that sampled it
        rises = wave.crossings(data["t"], data[f"v({clock.lower()})"], corner.vdd / 2, "rise")
        falls = wave.crossings(data["t"], data[f"v({clock.lower()})"], corner.vdd / 2, "fall")
        falls = falls[falls > max(CLOCK_START + 4 * period, rises[0])]
        sampled = rises[np.searchsorted(rises, falls) - 1]
        ramp_level = wave.sample(data["t"], data["v(ramp)"], sampled)
        for name, _, _ in cases:
            decision = wave.sample(data["t"], data[f"v(q_{name}_{ramp})"], falls) > corner.vdd / 2
            if sign < 0:
                decision = ~decision
            flips = np.flatnonzero(decision[1:] != decision[:-1])
            if len(flips) == 0 or decision[0] or not decision[-1]:
                raise FitError(f"slicer {name} never tripped on the {ramp} ramp "
                               f"({LOW * 1e3:.0f} to {HIGH * 1e3:.0f} mV)")
            trips[f"{name}_{ramp}"] = sign * float(np.mean(ramp_level[flips[-1]:flips[-1] + 2]))

    # insertion delay after DELAY_CYCLE periods, from the bench clock's falling crossing to CK180 rising
    after = CLOCK_START + DELAY_CYCLE * period - CLOCK_EDGE
    bench = wave.crossing_after(data["t"], data["v(ckp)"] - data["v(ckn)"], 0.0, "fall", after)
    ck180 = wave.crossing_after(data["t"], data["v(ck180)"], corner.vdd / 2, "rise", bench)
    return trips, ck180 - bench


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
    # plausible steps: about twice the largest that the trim DAC's 9 kohm
    # loads give (the data step is 3.43 mV at ss)
    for kind, step, high in (("data", data_step, 7e-3), ("error", error_step, 14e-3)):
        if not 0.2e-3 < abs(step) < high:
            raise FitError(f"{kind} trim step {step * 1e3:.3f} mV is not a trim step")
    return {"data_step": float(data_step), "data_zero": float(zero), "data_hysteresis": float(memory),
            "error_step": float(error_step), "error_zero": float(zero), "error_hysteresis": float(memory),
            "noise": 0.0, "trips": trips}


def threshold(params, code, error=False):
    """Trip point (V at the slicer input) of a data or error slicer at a trim code, between its two memories."""
    slicer = params["slicer"]
    if error:
        return slicer["error_zero"] + code * slicer["error_step"]
    return slicer["data_zero"] + code * slicer["data_step"]


def hysteresis(params, error=False):
    """Rise of the trip after a 0 and fall after a 1 (V)."""
    return params["slicer"].get("error_hysteresis" if error else "data_hysteresis", 0.0)
