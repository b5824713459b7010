# ============================================================================
# termination.py   pads and termination as a shunt R and C
# ============================================================================

import numpy as np

from model.spice import FitError

FIT_LIMIT = 20e9


def fit(f, leg_impedance):
    """Conductance and capacitance of one leg from its measured impedance up to 20 GHz."""
    keep = f <= FIT_LIMIT
    admittance = 1 / leg_impedance[keep]
    omega = 2 * np.pi * f[keep]
    conductance = float(np.mean(admittance.real))
    farad = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    model = conductance + 1j * omega * farad
    error = float(np.max(np.abs(1 / model - leg_impedance[keep])) / 50.0)
    if not (30 < 1 / conductance < 80 and 50e-15 < farad < 1e-12):
        raise FitError(f"termination of {1 / conductance:.1f} ohm and {farad * 1e15:.0f} fF is not a pad")
    return {"ohm": 1 / conductance, "farad": farad, "fit_error": error}
