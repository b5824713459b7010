#!/usr/bin/env python3
# ============================================================================
# plot_phase_sweep.py   inner eye against sampling phase at ss
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build" / "scan" / "phase-sweep" / "phase_sweep.json"
OUTPUT = ROOT / "doc" / "phase_sweep.png"
LIMIT  = 40.0                # mV, inner eye
SIDES  = (("transistor", "transistors (schematic)", "o", "tab:blue"), ("model", "model", "s", "tab:orange"))


def checked(record, source):
    """Phases and both eyes of every step; a failed step or a missing figure stops the plot."""
    steps = record.get("steps")
    if not steps:
        raise SystemExit(f"{source} holds no steps")
    for step in steps:
        if step.get("status") != "ok":
            raise SystemExit(f"{source}: step {step.get('step')} failed ({step.get('reason')}), so no plot is made")
        for name in ("shift_ui", "transistor_eye_mv", "model_eye_mv"):
            if not isinstance(step.get(name), (int, float)):
                raise SystemExit(f"{source}: step {step.get('step')} has no {name}")
    for side, *_ in SIDES:
        if "reason" in record["peaks"].get(side, {"reason": "missing"}):
            raise SystemExit(f"{source}: no {side} peak")
    return steps


def main():
    parser = argparse.ArgumentParser(description="Plot the phase sweep that benches/lane_scan.py wrote.")
    parser.add_argument("record", type=Path, nargs="?", default=RECORD, help="phase_sweep.json")
    parser.add_argument("output", type=Path, nargs="?", default=OUTPUT, help="PNG to write")
    args = parser.parse_args()

    record = json.loads(args.record.read_text())
    steps = checked(record, args.record)
    phases = [step["shift_ui"] for step in steps]

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for side, label, marker, colour in SIDES:
        found = record["peaks"][side]
        axes.plot(phases, [step[f"{side}_eye_mv"] for step in steps], marker=marker, color=colour, label=label)
        if found["at_edge"]:
            axes.axvline(found["phase_ui"], color=colour, linestyle=":", linewidth=1)
        else:
            axes.axvline(found["fine_ui"], color=colour, linestyle="--", linewidth=1,
                         label=f"{label} peak {found['fine_ui']:+.3f} UI")
    axes.axhline(LIMIT, color="grey", linestyle=":", linewidth=1, label=f"limit {LIMIT:g} mV")
    axes.set_xlabel("sampling phase from the chosen instant (UI)")
    axes.set_ylabel("inner eye (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"{record['corner']}, trained codes, quiet window of the lane", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
