#!/usr/bin/env python3
# ============================================================================
# plot_training.py   rx_ctrl codes against time on the model
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

GROUPS = (("data trims", ("trim_ea", "trim_eb", "trim_oa", "trim_ob")),
          ("error trims", ("trim_ee", "trim_oe")),
          ("summer DACs", ("h2_e", "h2_o", "os_e", "os_o")))
STATES = ("RESET", "WAIT_BIAS", "CAL", "ADAPT", "TRACK", "FAILED")


def main():
    parser = argparse.ArgumentParser(description="Plot the code trace of a training run on the model.")
    parser.add_argument("trace", type=Path, help="trace.json written by model.train")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", default=None, help="run name for the title (default: the trace's folder)")
    args = parser.parse_args()

    record = json.loads(args.trace.read_text())
    trace = record.get("trace") or []
    if len(trace) < 2:
        raise SystemExit(f"{args.trace}: fewer than two trace points")
    times = np.array([time for time, _ in trace], dtype=float)
    run = args.run or args.trace.parent.name

    figure, axes = plt.subplots(len(GROUPS), 1, figsize=(6.5, 6), dpi=100, sharex=True)
    for axis, (title, names) in zip(axes, GROUPS):
        for name in names:
            missing = [k for k, (_, codes) in enumerate(trace) if name not in codes]
            if missing:
                raise SystemExit(f"{args.trace}: code {name} missing at trace point {missing[0]}")
            axis.step(times, [codes[name] for _, codes in trace], where="post", label=name, linewidth=1)
        axis.set_ylabel(title, fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, ncol=4, loc="upper left")
    for axis in axes:
        if record.get("prbs_start_us") is not None:
            axis.axvline(record["prbs_start_us"], color="grey", linestyle="--", linewidth=0.8)
    axes[-1].set_xlabel("time from reset release (µs)")
    states = record.get("states") or []
    final = STATES[states[-1][1]] if states and 0 <= states[-1][1] < len(STATES) else "unknown"
    figure.suptitle(f"{run}: rx_ctrl codes on the model, seed {record.get('seed')}, "
                    f"{record.get('words')} words, final state {final}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
