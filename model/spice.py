# ============================================================================
# spice.py   block bench decks run at the model's corner
# ============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

from lanelib import SHUNT, UI, code_bits, deck, printed, run_ngspice  # noqa: E402
from measure import wave  # noqa: E402

IREF = 25e-6


class FitError(RuntimeError):
    """A block bench whose result can't be fitted."""


def includes(*names):
    return "\n".join(f'.include "{ROOT / name}"' for name in names)


def levels(code, bits, high="VDDD", low="VSSD"):
    return " ".join(high if bit else low for bit in code_bits(code, bits))


def run(corner, title, body, name, expect_end=None, shunt=SHUNT):
    """One deck through lanelib at the corner; its printed output."""
    return run_ngspice(corner, deck(corner, title, body, shunt=shunt), name, expect_end)


def read_columns(path, names):
    """Columns of a wrdata file written under wr_singlescale, first column as 't'."""
    return wave.read_wrdata(path, names, layout="single")


def complex_columns(path, names):
    """Complex vectors from wrdata of real and imaginary parts, with the frequency axis."""
    columns = []
    for name in names:
        columns += [f"re_{name}", f"im_{name}"]
    data = wave.read_wrdata(path, columns, layout="single")
    result = {"f": data["t"]}
    for name in names:
        result[name] = data[f"re_{name}"] + 1j * data[f"im_{name}"]
    return result


def bias_block(iref=IREF):
    return "\n".join(["Xbias IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDDD VSSD rx_bias",
                      f"Iref VDDD IREF {iref}", "Ciref IREF VSSD 50f"])


def supplies():
    return "Vdd VDDD 0 {vdd}\nVss VSSD 0 0"


def finite(value, name):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise FitError(f"{name} is not finite")
    return value
