# ============================================================================
# train.py   bring-up and adaptation of rx_ctrl on the model
# ============================================================================

import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
COCOTB_DIR = ROOT / "benches" / "cocotb"

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# pin name, model key, width; trims carry dLev and h1, the taps h2
CODE_PINS = [
    ("TRIM_EA", "trim_ea", 7),
    ("TRIM_EB", "trim_eb", 7),
    ("TRIM_EE", "trim_ee", 7),
    ("TRIM_OA", "trim_oa", 7),
    ("TRIM_OB", "trim_ob", 7),
    ("TRIM_OE", "trim_oe", 7),
    ("H2_E",    "h2_e",    6),
    ("H2_O",    "h2_o",    6),
    ("OS_E",    "os_e",    6),
    ("OS_O",    "os_o",    6),
]
FORCE_PINS = [("FP", "fp"), ("FM", "fm")]
ADAPTED = ["trim_ea", "trim_eb", "trim_ee", "trim_oa", "trim_ob", "trim_oe", "h2_e", "h2_o"]
SETTLED_LSB = 2


def code_from_pins(value, bits):
    """Signed code from a sign-magnitude bus value, the sign in the top bit."""
    value = int(value)
    if not 0 <= value < 1 << bits:
        raise ValueError(f"bus value {value} does not fit {bits} bits")
    magnitude = value & ((1 << (bits - 1)) - 1)
    return -magnitude if value >> (bits - 1) else magnitude


def pins_from_code(code, bits):
    """Sign-magnitude bus value of a signed code."""
    code = int(code)
    limit = (1 << (bits - 1)) - 1
    if abs(code) > limit:
        raise ValueError(f"code {code} does not fit {bits} bits")
    return (1 << (bits - 1)) | -code if code < 0 else code


# ----------------------------------------------------------------------------
# Adaptation time
# ----------------------------------------------------------------------------

class TraceError(ValueError):
    """A code trace that can't be measured."""


def check_trace(trace, keys=ADAPTED):
    """The trace as (time, codes) pairs, times rising, every key an integer code."""
    if not isinstance(trace, (list, tuple)) or not trace:
        raise TraceError("the trace is empty or missing")
    checked = []
    last = None
    for index, entry in enumerate(trace):
        if not isinstance(entry, (list, tuple)) or len(entry) != 2 or not isinstance(entry[1], dict):
            raise TraceError(f"trace entry {index} is not a (time, codes) pair")
        time, codes = entry
        if isinstance(time, bool) or not isinstance(time, (int, float)) or time != time or time < 0:
            raise TraceError(f"trace entry {index} has no valid time")
        if last is not None and time <= last:
            raise TraceError(f"trace entry {index} does not follow the one before in time")
        for key in keys:
            value = codes.get(key)
            if isinstance(value, bool) or not isinstance(value, int):
                raise TraceError(f"trace entry {index} has no integer code {key}")
        checked.append((float(time), codes))
        last = time
    return checked


def adapt_time(trace, keys=ADAPTED, tolerance=SETTLED_LSB):
    """First trace time from which every code stays within tolerance of its last value.

    The last entry holds the final codes. Each code's settling time is the
    entry after its last one outside the tolerance (the first entry if it
    never leaves), and the slowest code sets the result.
    """
    checked = check_trace(trace, keys)
    final = checked[-1][1]
    settled = 0
    for key in keys:
        outside = [index for index, (_, codes) in enumerate(checked) if abs(codes[key] - final[key]) > tolerance]
        if outside:
            settled = max(settled, outside[-1] + 1)
    return checked[settled][0]


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.name == "rx_ctrl.sv" for source in sources):
        raise FileNotFoundError(f"no rx_ctrl.sv in {ROOT / 'rtl'}")
    return sources


def build(folder, sources=None):
    """Compile rx_ctrl in Icarus into folder/sim_build; the build folder."""
    build_dir = Path(folder) / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=list(sources or rtl_sources()), hdl_toplevel="rx_ctrl", build_args=["-g2012"],
                     build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                     log_file=build_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"rx_ctrl does not compile: {error}; see {build_dir / 'build.log'}") from None
    return build_dir


def simulate(build_dir, module, testcase, folder, config):
    """Run one cocotb test with its configuration file; the test's own result file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    config = dict(config, result=str(result))
    (folder / "config.json").write_text(json.dumps(config, indent=1))

    # The runner hands its own sys.path to the simulator's Python. The
    # project's model package must come ahead of benches/model.py there, so
    # the path is set for the run and put back after it.
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT), str(COCOTB_DIR)]
    runner = get_runner("icarus")
    log = folder / "sim.log"
    try:
        xml = runner.test(test_module=module, hdl_toplevel="rx_ctrl", hdl_toplevel_lang="verilog",
                          testcase=testcase, build_dir=build_dir, test_dir=folder,
                          extra_env={"BANTRA_CONFIG": str(folder / "config.json")}, timescale=("1ps", "1ps"),
                          log_file=log, results_xml=str(folder / "results.xml"))
        failed = get_results(xml)[1]
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"{testcase}: the simulation did not finish ({error}); see {log}") from None
    finally:
        sys.path[:] = saved
    if not result.exists():
        raise RuntimeError(f"{testcase}: no result written; see {log}")
    outcome = json.loads(result.read_text())
    outcome["test_failed"] = bool(failed)
    return outcome


# The error trims alternate between the L11 and L10 levels every 16 words
# (DWELL), so a trace taken every whole multiple of 32 words always samples
# them on the same level.
TRACE_WORDS = 64


def train(params, folder, seed, words, offsets=None, noise_mv=1.0, jitter_ps=0.5, phase=None,
          trace_every=TRACE_WORDS, registers=(), build_dir=None, sources=None):
    """Reset, calibrate on an idle line and adapt on PRBS-7, all on a ModelLane from params.

    Returns the codes at the end of the run, the code trace, the adaptation
    time in µs from reset release, the final state, cause and lock, and the
    state and cause at each trace time. Both traces also go to
    folder/trace.json. The trace holds the codes every trace_every words
    from reset release, the last at or before the end of the run, and the
    adaptation time is measured against that last entry.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, count in (("words", words), ("trace_every", trace_every)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name} must be a positive count, not {count!r}")
    params_file = folder / "params.json"
    params_file.write_text(json.dumps(params, indent=1))

    if build_dir is None:
        build_dir = build(folder, sources)
    config = {"params": str(params_file), "seed": int(seed), "words": words, "offsets": offsets or {},
              "noise_mv": noise_mv, "jitter_ps": jitter_ps, "phase": phase, "trace_every": int(trace_every),
              "registers": [[int(address), int(value)] for address, value in registers]}
    outcome = simulate(build_dir, "training", "train", folder / "train", config)
    if outcome.get("error"):
        raise RuntimeError(f"training run failed: {outcome['error']}")

    trace = [(time, codes) for time, codes in outcome["trace"]]
    states = [(time, state, cause) for time, state, cause in outcome["states"]]
    (folder / "trace.json").write_text(json.dumps({"seed": int(seed), "words": words,
                                                   "prbs_start_us": outcome["prbs_start_us"], "trace": trace,
                                                   "states": states}))
    return {
        "codes":         outcome["codes"],
        "trace":         trace,
        "adapt_time_us": adapt_time(trace),
        "state":         int(outcome["state"]),
        "cause":         int(outcome["cause"]),
        "locked":        bool(outcome["locked"]),
        "states":        states,
    }
