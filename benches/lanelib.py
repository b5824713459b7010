# ============================================================================
# lanelib.py   corner, deck assembly and ngspice runs for lane benches
# ============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LEAVES = ["rx_term", "rx_bias", "ctle", "summer", "tap_dac", "slicer", "trim_dac", "trim_dac_err",
          "sr_latch", "sel_mux", "demux4", "clk_div", "clk_buf"]

# ----------------------------------------------------------------------------
# Bit rate
# ----------------------------------------------------------------------------

# A rate outside 1 to 100 Gb/s is taken as a unit mistake, such as 16 for 16e9
RATE_RANGE = (1e9, 100e9)


class RateError(ValueError):
    """A bit rate that the benches can't run at."""


def bit_rate(text=None):
    """The bit rate (b/s) given as text, by default LANE_BIT_RATE or 14 Gb/s."""
    if text is None:
        text = os.environ.get("LANE_BIT_RATE", "14e9")
    try:
        rate = float(text)
    except (TypeError, ValueError):
        raise RateError(f"LANE_BIT_RATE = {text!r} is not a number of bits per second") from None
    if not RATE_RANGE[0] <= rate <= RATE_RANGE[1]:
        raise RateError(f"LANE_BIT_RATE = {text!r} lies outside {RATE_RANGE[0]:.0e} to {RATE_RANGE[1]:.0e} "
                        "bits per second")
    return rate


# Read once, at the first import
BIT_RATE = bit_rate()
UI       = 1.0 / BIT_RATE

# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

# Used only when the bench runs outside the sign-off tool (make lane).
DEFAULT_CORNERS = {
    "tt": dict(process="tt", vdd=0.70,  temp=25,  rfac=1.00, cfac=1.00),
    "ss": dict(process="ss", vdd=0.665, temp=105, rfac=1.15, cfac=1.10),
    "ff": dict(process="ff", vdd=0.735, temp=0,   rfac=0.85, cfac=0.90),
}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    header: str = ""
    netlist: Path = None
    folder: Path = None


def corner_from_environment():
    """The corner that the sign-off tool hands over, or tt for a run by hand."""
    if "SIGNOFF_HEADER" in os.environ:
        params = {}
        for key in ("rfac", "cfac", "cwire", "wload"):
            value = os.environ.get(f"SIGNOFF_{key.upper()}")
            if value is None:
                raise SystemExit(f"SIGNOFF_{key.upper()} is not set")
            params[key] = float(value)
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params,
                      Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                      Path(os.environ["SIGNOFF_DIR"]))

    name = os.environ.get("LANE_CORNER", "tt")
    values = DEFAULT_CORNERS[name]
    params = {"rfac": values["rfac"], "cfac": values["cfac"], "cwire": 0.15e-15,
              "wload": float(os.environ.get("LANE_WLOAD", 1))}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm",
        ".option seed=1",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        *(f".param {key}={value}" for key, value in params.items()),
    ]) + "\n"
    # one run folder a worker: BENCH_DIR keeps parallel runs by hand apart.
    # ngspice runs inside it on decks named by path, so a relative one is
    # made absolute here.
    folder = Path(os.environ.get("BENCH_DIR", ROOT / "build" / "lane" / name)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build/netlists" / f"{cell}.spice").read_text() for cell in LEAVES))
    return Corner(name, values["process"], values["vdd"], values["temp"], params, header, netlist, folder)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """A start-up file with one thread and the BSIM-CMG model, for runs by hand."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Undefined parameter|Unable to open", re.M)


def run_ngspice(corner, deck, name, expect_end=None):
    """Run a deck in the corner's folder; raise on any error, a failed measure or a short run."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, env=spiceinit(corner.folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {log}")
    return checked(done.stdout, name, log, expect_end)


def checked(text, name, log, expect_end=None):
    """A finished run's log; raise on any error, a failed measure or a short run."""
    bad = [line for line in text.split("\n") if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}; see {log}")
    failed = re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", text) + re.findall(r"(?i)meas\w*\s+\w+\s+(\w+).*failed", text)
    if failed:
        raise SimulationError(f"{name}: measure {failed[0]} failed; see {log}")
    if expect_end is not None:
        ends = [float(value) for value in re.findall(r"(?m)^\s*sim_end\s*=\s*(\S+)", text)]
        if not ends or ends[-1] < expect_end * 0.999:
            raise SimulationError(f"{name}: the transient stopped short of {expect_end:.4g} s; see {log}")
    return text


def printed(text, name):
    """The last value printed as 'name = number'; a missing one raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"no value printed for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None


def bench_body(path):
    """A bench deck without its title, its .end, its own cell includes and supply, other includes made absolute."""
    path = Path(path)
    kept = []
    for line in path.read_text().split("\n")[1:]:
        include = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include and "build/netlists/" in include[1] or line.strip().lower() == ".end":
            continue
        # the corner's header sets vdd, and ngspice keeps the last .param
        if re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            continue
        if include and not Path(include[1]).is_absolute():
            line = f'.include "{(path.parent / include[1]).resolve()}"'
        kept.append(line)
    return "\n".join(kept)


# Without a shunt on every node, the operating point of the whole lane fails
# in gmin and source stepping; 1 Tohm draws under a picoampere.
SHUNT = 1e12

# KLU in place of the default sparse solver: the default one spent half of
# every operating point and AC run reordering its matrix. The front end's AC
# run took 24 s instead of 54 s and its DC sweep 12 s instead of 32 s at tt,
# with every value within 5 ppm; the lane's first 3 ns took 15% less time.
SOLVER = "klu"


# A transient operating point can fail under KLU where the sparse solver
# finds it: a slicer run of the offset bench, and mux_hold and its summer_dac
# run, at ff.
OP_FAILED = "Transient op failed"


def sparse(text):
    """A deck of deck() with the sparse solver in place of KLU."""
    if f" {SOLVER}\n" not in text:
        raise ValueError(f"the deck does not name {SOLVER}")
    return text.replace(f" {SOLVER}\n", " sparse\n", 1)


def deck(corner, title, *parts, shunt=SHUNT):
    """Title, the corner's models and parameters, the cells, then the parts."""
    return "\n".join([f"* {title}", corner.header, f".option rshunt={shunt:g} {SOLVER}", f'.include "{corner.netlist}"',
                      *parts, ".end", ""])


def code_bits(value, bits):
    """Sign-magnitude code as pin levels, most significant (the sign) first."""
    magnitude = abs(int(value))
    if magnitude >= 2 ** (bits - 1):
        raise ValueError(f"code {value} does not fit {bits} bits")
    sign = 1 if value < 0 else 0
    return [sign] + [(magnitude >> k) & 1 for k in range(bits - 2, -1, -1)]
