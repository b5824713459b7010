# ============================================================================
# channel.py   bench driver and channel legs as measured two-ports
# ============================================================================

import numpy as np

from model.frontend import COUNT, STEP
from model.spice import FitError, complex_columns, includes, run

# Bench driver, as spice/driver.spice has it
DRIVER_VPPD   = 0.5       # V open circuit, so 250 mV differential into a matched load
DRIVER_OHM    = 50.0
DRIVER_PAD    = 200e-15
DRIVER_EDGE   = 20e-12


def measure(corner):
    """Open-circuit impedances of one channel leg, driven from each end in turn."""
    body = "\n".join([
        includes("spice/channel.spice"),
        "* one leg from each end, the other end open",
        "Ia 0 A1 dc 0 ac 1", "Xa A1 B1 0 channel_leg",
        "Ib 0 B2 dc 0 ac 1", "Xb A2 B2 0 channel_leg",
        ".subckt channel_leg A B REF",
        "X1 A P1 REF channel_fr4", "X2 P1 P2 REF channel_twinax", "X3 P2 B REF channel_fr4",
        ".ends",
        ".control", "set wr_singlescale",
        f"ac lin {COUNT} {STEP} {STEP * COUNT}",
        "wrdata channel_z.txt real(v(a1)) imag(v(a1)) real(v(b1)) imag(v(b1)) "
        "real(v(b2)) imag(v(b2)) real(v(a2)) imag(v(a2))",
        ".endc",
    ])
    run(corner, "channel leg impedances", body, "channel_z")
    data = complex_columns(corner.folder / "channel_z.txt", ["z11", "z21", "z22", "z12"])
    reciprocity = np.max(np.abs(data["z21"] - data["z12"])) / np.max(np.abs(data["z21"]))
    if reciprocity > 1e-3:
        raise FitError(f"the channel leg is not reciprocal ({reciprocity:.2e}), so its Z-parameters are suspect")
    return {"z11": _pair(data["z11"]), "z21": _pair(data["z21"]), "z22": _pair(data["z22"])}


def _pair(values):
    return [list(np.round(values.real, 9)), list(np.round(values.imag, 9))]


def _complex(pair):
    return np.asarray(pair[0]) + 1j * np.asarray(pair[1])


def frequencies():
    return STEP * np.arange(1, COUNT + 1)


def pad_response(channel, termination):
    """Differential pad voltage per unit driver level (V), on the model's grid.

    Each leg is the driver's Thevenin source with its pad, the channel leg and
    the termination: (1 + Z Y) V = Z I, with Y the shunt admittance at each port
    and I the source's Norton current.
    """
    f = frequencies()
    omega = 2 * np.pi * f
    z11, z21, z22 = (_complex(channel[name]) for name in ("z11", "z21", "z22"))
    y1 = 1 / DRIVER_OHM + 1j * omega * DRIVER_PAD
    y2 = 1 / termination["ohm"] + 1j * omega * termination["farad"]
    source = DRIVER_VPPD / 2 / DRIVER_OHM
    # V1 = z11 (I - y1 V1) - z21 y2 V2,  V2 = z21 (I - y1 V1) - z22 y2 V2
    a, b = 1 + z11 * y1, z21 * y2
    c, d = z21 * y1, 1 + z22 * y2
    determinant = a * d - b * c
    v2 = (a * z21 * source - c * z11 * source) / determinant
    return 2 * v2
