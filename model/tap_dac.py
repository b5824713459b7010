# ============================================================================
# tap_dac.py   second-tap and offset DAC steps, sign as measured
# ============================================================================

from model.spice import FitError

FULL_SCALE = 31


def fit(shifts):
    """Signed LSBs at the summer output, from the sweep's shifts at zero input.

    A positive LSB is the designed sense: a positive code with D high lowers
    V(OUTP) - V(OUTN). A DAC wired backwards gives a negative LSB, which the
    model carries as it is.
    """
    h2_high = (shifts["h2_down"] - shifts["h2_up"]) / (2 * FULL_SCALE)
    h2_low = shifts["h2_up_dlow"] / FULL_SCALE
    offset = (shifts["os_down"] - shifts["os_up"]) / (2 * FULL_SCALE)
    for name, value in (("h2", h2_high), ("h2 with D low", h2_low), ("offset", offset)):
        if not 0.05e-3 < abs(value) < 10e-3:
            raise FitError(f"{name} DAC step {value * 1e3:.3f} mV is not a DAC step")
    return {"h2_lsb": h2_high, "h2_lsb_d_low": h2_low, "offset_lsb": offset}


def h2_shift(params, code, decision):
    """Shift of the summer output by the second-tap DAC for D = decision."""
    dac = params["tap_dac"]
    return -code * dac["h2_lsb"] if decision else code * dac["h2_lsb_d_low"]


def offset_shift(params, code):
    return -code * params["tap_dac"]["offset_lsb"]
