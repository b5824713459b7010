# ============================================================================
# frontend.py   front-end benches shared by termination, CTLE and summer
# ============================================================================

import re

import numpy as np

from model.spice import FitError, bias_block, complex_columns, includes, levels, read_columns, run, supplies

# Frequency grid of every AC run, k * STEP for k = 1 .. COUNT
STEP  = 20e6
COUNT = 2000

# DC sweep of the differential pad voltage
SWEEP_SPAN = 0.70
SWEEP_STEP = 0.01

# Summers on the CTLE output in the DC sweep, with their DAC codes and D
SUMMER_CASES = (
    ("zero",         0,    0,  1),
    ("h2_up",       31,    0,  1),
    ("h2_down",    -31,    0,  1),
    ("h2_up_dlow",  31,    0,  0),
    ("os_up",        0,   31,  1),
    ("os_down",      0,  -31,  1),
)

ZERO_CODES = {"trim_a": 0, "trim_b": 0, "trim_e": 0, "h2": 0, "offset": 0}

# The small-signal deck holds both phases at rest, with every latch of the
# decision path holding a state that nothing drives; at ff with the tap DAC's
# switches crossed its operating point failed in gmin and source stepping with
# the 1 Tohm shunt of the lane decks, and found its point with 1 Gohm, which
# draws under a nanoampere from any node (the CTLE output common mode moved by
# 13 uV at ff). The DC sweep, which holds no latch, takes the same shunt so
# that both fits of the CTLE see the same circuit.
FRONT_SHUNT = 1e9


def phase_codes(codes):
    """Pin levels of one rx_phase: trims A, B, E, then h2 and offset."""
    return " ".join([levels(codes["trim_a"], 7), levels(codes["trim_b"], 7), levels(codes["trim_e"], 7),
                     levels(codes["h2"], 6), levels(codes["offset"], 6)])


def lane_front(codes):
    """Termination, bias, CTLE and both phases; with the clocks held low the slicers stay in reset."""
    lines = ["Xterm RXP RXN VCM VDDD VSSD rx_term", bias_block(), "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle"]
    for phase in ("even", "odd"):
        lines.append(f"X{phase} CP CN VSSD VSSD Y_{phase} VSSD VSSD "
                     f"D0_{phase} D1_{phase} D2_{phase} D3_{phase} E0_{phase} E1_{phase} E2_{phase} E3_{phase} "
                     f"{phase_codes(codes)} VSSD VSSD NB_SUM NB_DAC NB_ERR VDDD VSSD rx_phase")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Small-signal front end
# ----------------------------------------------------------------------------

def ac_response(corner):
    """Pad admittance per leg, CTLE and even summer transfer, from the driver through the channel."""
    body = "\n".join([
        includes("spice/rx_phase.spice", "spice/channel.spice", "spice/driver.spice"),
        supplies(),
        "Vbits BITS 0 dc 0 ac 1",
        "Xdrv BITS TXP TXN 0 driver cm={0.72*vdd}",
        "Xch TXP TXN CHP CHN 0 channel",
        "* 0 V sources sense the current into each pad",
        "Vsp CHP RXP 0", "Vsn CHN RXN 0",
        lane_front(ZERO_CODES),
        ".control",
        "set wr_singlescale",
        f"ac lin {COUNT} {STEP} {STEP * COUNT}",
        "let pad = v(rxp) - v(rxn)",
        "let ctle = v(cp) - v(cn)",
        "let sum = v(xeven.sp) - v(xeven.sn)",
        "let leg = v(rxp) / i(vsp)",
        "wrdata front_ac.txt real(pad) imag(pad) real(ctle) imag(ctle) real(sum) imag(sum) real(leg) imag(leg)",
        ".endc",
    ])
    run(corner, "front end small-signal response", body, "front_ac", shunt=FRONT_SHUNT)
    data = complex_columns(corner.folder / "front_ac.txt", ["pad", "ctle", "sum", "leg"])
    _check_grid(data["f"])
    return data


def _check_grid(f):
    expected = STEP * np.arange(1, COUNT + 1)
    if f.shape != expected.shape or np.max(np.abs(f - expected)) > 1e-6 * STEP:
        raise FitError("the AC run did not return the model's frequency grid")


# ----------------------------------------------------------------------------
# Large-signal front end
# ----------------------------------------------------------------------------

def dc_sweep(corner):
    """CTLE and summer outputs against a differential pad voltage, with DAC codes and D set per summer."""
    lines = [includes("spice/rx_phase.spice"), supplies(),
             "* pads held by the sweep at the termination's common mode",
             "Vcm PCM 0 {0.72*vdd}", "Vdiff DIFF 0 0",
             "Ep RXP PCM DIFF 0 0.5", "En RXN PCM DIFF 0 -0.5",
             "Xterm RXP RXN VCM VDDD VSSD rx_term", bias_block(),
             "Xctle RXP RXN CP CN NB_CTLE VDDD VSSD ctle"]
    saved = ["v(cp)", "v(cn)"]
    for name, h2, offset, decision in SUMMER_CASES:
        d, db = ("VDDD", "VSSD") if decision else ("VSSD", "VDDD")
        lines += [f"Xsum_{name} CP CN SP_{name} SN_{name} NB_SUM VDDD VSSD summer",
                  f"Xh2_{name} SP_{name} SN_{name} {d} {db} {levels(h2, 6)} NB_DAC VDDD VSSD tap_dac",
                  f"Xos1_{name} SP_{name} SN_{name} VDDD VSSD {levels(offset, 6)} NB_DAC VDDD VSSD tap_dac",
                  f"Xos2_{name} SP_{name} SN_{name} VDDD VSSD {levels(offset, 6)} NB_DAC VDDD VSSD tap_dac"]
        saved += [f"v(sp_{name})", f"v(sn_{name})"]
    half = SWEEP_SPAN / 2
    lines += [".control", "set wr_singlescale",
              f"dc vdiff {-half} {half + SWEEP_STEP / 2} {SWEEP_STEP}",
              "wrdata front_dc.txt " + " ".join(saved),
              "* one CTLE tail at rest, for the mismatch of the split tails",
              "op", "show n.xctle.n3 : gm ids", ".endc"]
    text = run(corner, "front end DC transfer", "\n".join(lines), "front_dc", shunt=FRONT_SHUNT)
    data = read_columns(corner.folder / "front_dc.txt", saved)
    x = data["t"]
    result = {"pad": x, "ctle": data["v(cp)"] - data["v(cn)"], "ctle_cm": (data["v(cp)"] + data["v(cn)"]) / 2}
    for name, *_ in SUMMER_CASES:
        result[name] = data[f"v(sp_{name})"] - data[f"v(sn_{name})"]
        result[f"{name}_cm"] = (data[f"v(sp_{name})"] + data[f"v(sn_{name})"]) / 2
    if x.size < 10 or abs(x[0] + half) > 1e-6 or abs(x[-1] - half) > 1e-6:
        raise FitError("the DC sweep did not cover the pad span")
    for name in ("gm", "ids"):
        found = re.findall(rf"(?m)^\s*{name}\s+([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise FitError(f"the CTLE tail's {name} was not printed once")
        result[f"tail_{name}"] = float(found[0])
    return result
