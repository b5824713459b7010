#!/usr/bin/env python3
# ============================================================================
# logic.py   control logic cases closed around the fitted model
# ============================================================================

import json
import os
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np

# The project's model package must come ahead of benches/model.py.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))

from lanelib import corner_from_environment
from model.fit import cpu_seconds, fit_corner
from model import tap_dac
from model.lane import CODE_NAMES, PHASES, ModelLane, thresholds
from model.stateye import prbs_samples
from model.train import ADAPTED, adapt_time, build, simulate, train

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# cocotb cases in benches/cocotb/cases.py, in the order printed
CASES = ["reset", "idle_calibrates", "summer_offset_60mv", "trips_40mv_apart", "saturating_offset",
         "prbs_busy", "line_1010_no_idle_bit", "all_zero_words", "timeout_bias", "timeout_cal",
         "timeout_adapt", "timeout_track"]
SEED            = 1
WORKERS         = 2

# adaptation from reset on PRBS-7
ADAPT_WORDS     = 52544   # 60.05 us in whole trace intervals, the limit and the held span
ADAPT_LIMIT     = 50.0    # us
HELD_US         = 10.0    # final codes held at least this long before the end
H2_TOLERANCE    = 2       # LSB about the model's own h2 cursor
THRESHOLD_STEPS = 2       # data trim steps about +-h1


def model_taps(params):
    """h1 and h2 (V) at the slicer inputs of the model, and its output curve.

    The summer output compresses at the data level, so the taps come from a
    regression of the model's own PRBS-7 samples on the bits before, as the
    slicers see them, rather than from the linear pulse.
    """
    lane = ModelLane(params, SEED)
    samples = prbs_samples(lane.path, params, {name: 0 for name in CODE_NAMES}, lane.latency, h2_on=False)
    levels = [2.0 * bits - 1.0 for bits in (samples.bits, samples.previous, np.roll(samples.bits, 2))]
    fit = np.linalg.lstsq(np.column_stack([np.ones(samples.values.size), *levels]), samples.values, rcond=None)[0]
    return fit[2], fit[3], lane.path.output


def data_thresholds(params, codes, idle_output):
    """Data slicer trips (V) above the idle level of their own phase."""
    trips = thresholds(params, dict(codes, fp=0, fm=0))
    result = {}
    for phase in PHASES:
        idle = float(idle_output(tap_dac.offset_shift(params, codes[f"os_{phase}"])))
        for slot in ("a", "b"):
            result[phase + slot] = trips[phase + slot] - idle
    return result


def run_case(name, build_dir, folder, params_file):
    """One cocotb case; its result or its error as a miss."""
    config = {"params": str(params_file), "seed": SEED}
    try:
        outcome = simulate(build_dir, "cases", name, folder / name, config)
    except RuntimeError as error:
        return {"crashed": str(error)}
    if "error" in outcome:
        return {"passed": False, "detail": f"the case raised {outcome['error']}"}
    if outcome.get("test_failed"):
        return dict(outcome, passed=False)
    return outcome


def adaptation(params, folder, build_dir):
    """Bring-up to TRACK on PRBS-7 with every tap settled, h2 and h1 where the model puts them."""
    try:
        result = train(params, folder / "adaptation", SEED, ADAPT_WORDS, build_dir=build_dir)
    except RuntimeError as error:
        return {"passed": False, "detail": f"the training run failed: {error}"}
    codes, trace = result["codes"], result["trace"]
    end_us = trace[-1][0]
    h1, h2, idle_output = model_taps(params)
    step = params["slicer"]["data_step"]
    h2_code = h2 / params["tap_dac"]["h2_lsb"]

    # The data trims carry h1 times K, so they step by about two codes
    # whenever a level loop steps; their thresholds are judged on the mean
    # over the second half of the run.
    late = [codes_then for time, codes_then in trace if time >= end_us / 2]
    mean = {key: sum(entry[key] for entry in late) / len(late) for key in late[0]}
    found = data_thresholds(params, mean, idle_output)
    target = {phase + slot: sign * h1 for phase in PHASES for slot, sign in (("a", 1), ("b", -1))}
    threshold_misses = [name for name in found if abs(found[name] - target[name]) > THRESHOLD_STEPS * abs(step)]
    h2_misses = [key for key in ("h2_e", "h2_o") if abs(codes[key] - h2_code) > H2_TOLERANCE]

    passed = (result["state"] == 4 and result["cause"] == 0 and result["locked"]
              and result["adapt_time_us"] < ADAPT_LIMIT and result["adapt_time_us"] <= end_us - HELD_US
              and not h2_misses and not threshold_misses)
    slowest = max(ADAPTED, key=lambda key: adapt_time(trace, keys=[key]))
    span = [entry[slowest] for entry in late]
    shown = " ".join(f"{name} {found[name] * 1e3:+.1f}" for name in found)
    detail = (f"state {result['state']} cause {result['cause']} locked {int(result['locked'])}, "
              f"adapt time {result['adapt_time_us']:.2f} us of a {end_us:.1f} us run "
              f"(last {slowest}, {min(span)} to {max(span)} over the second half), "
              f"h2 codes {codes['h2_e']} {codes['h2_o']} for {h2_code:.2f}, "
              f"data thresholds {shown} mV for h1 {h1 * 1e3:.2f} mV")
    return {"passed": passed, "detail": detail, "adapt_time_us": result["adapt_time_us"]}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    started = cpu_seconds()
    # by hand, the bench keeps its own folder apart from the lane bench's
    if "SIGNOFF_HEADER" not in os.environ:
        os.environ.setdefault("BENCH_DIR", str(ROOT / "build" / "logic_bench" / "tt"))
    corner = corner_from_environment()
    folder = corner.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    params = fit_corner(corner)
    params_file = folder / "params.json"
    params_file.write_text(json.dumps(params, indent=1))
    build_dir = build(folder)

    with ProcessPoolExecutor(WORKERS) as pool:
        adapting = pool.submit(adaptation, params, folder, build_dir)
        running = {name: pool.submit(run_case, name, build_dir, folder, params_file) for name in CASES}
        results = {name: future.result() for name, future in running.items()}
        results["adaptation"] = adapting.result()

    crashed = {name: result["crashed"] for name, result in results.items() if "crashed" in result}
    failures = 0
    for name in CASES + ["adaptation"]:
        result = results[name]
        if "crashed" in result:
            continue
        failures += not result["passed"]
        print(f"case {name} = {int(result['passed'])}")
        print(f"    {result['detail']}")

    reset = results["reset"]
    unknown = reset.get("figures", {}).get("unknown_outputs")
    if crashed or unknown is None:
        for name, message in crashed.items():
            print(f"case {name} did not run: {message}", file=sys.stderr)
        if unknown is None:
            print("the reset case gave no count of unknown outputs", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(CASES) + 1}")
    print(f"unknown_outputs = {unknown}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
