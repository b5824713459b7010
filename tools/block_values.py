#!/usr/bin/env python3
# ============================================================================
# block_values.py   trim step and h1 placement of a sign-off run
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# The data slicers' trim step at the slicer input, from the model's fit at
# each corner: 1.5 mV within 10% at tt, stated at ss and ff.
STEP         = 1.5
TOLERANCE    = 0.10
JUDGED       = "tt"
STATED       = ("tt", "ss", "ff")
FIGURE       = "trim_step_mv"

# h1 fitted on each phase's samples of a lane run against the half-spacing
# of the thresholds that training placed, within two data steps in each
# phase of every lane run. A miss is open only while signoff/pending lists
# the item, and a listed item that nothing misses must leave the list.
H1_LIMIT     = 2.0
H1_FIGURES   = ("h1_even_miss_steps", "h1_odd_miss_steps")
H1_RUNS      = {"lane": ("tt", "ss", "ff"), "lane16": ()}
H1_ITEM      = "h1_placement"
PENDING      = "signoff/pending"


class BlockValueError(RuntimeError):
    """A sign-off folder whose block values can't be read."""


def figure(log, name, least=None):
    """One figure that a bench run printed, its last value."""
    if not log.is_file():
        raise BlockValueError(f"{log} is missing")
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if not found:
        raise BlockValueError(f"{log} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockValueError(f"{log}: {name} = {found[-1]} is not a number") from None
    if not value == value or (least is not None and not value > least):
        raise BlockValueError(f"{log}: {name} = {found[-1]} is not a {'step' if least == 0 else 'figure'}")
    return value


def step(log):
    """The data trim step (mV) that one model run printed."""
    return figure(log, FIGURE, least=0)


def judge(out):
    """Each corner's step and whether tt's lies within the tolerance."""
    steps = {corner: step(Path(out) / "spec" / "model" / corner / "command.log") for corner in STATED}
    return steps, abs(steps[JUDGED] - STEP) <= TOLERANCE * STEP


def h1_misses(out):
    """Each lane run's h1 miss in data steps by phase, and whether every one lies within H1_LIMIT."""
    misses = {}
    for bench, corners in H1_RUNS.items():
        logs = sorted((Path(out) / "spec" / bench).glob("*/command.log"))
        found = {log.parent.name for log in logs}
        absent = [corner for corner in corners if corner not in found]
        if not logs or absent:
            raise BlockValueError(f"no {bench} run at {', '.join(absent) or 'any corner'} in {out}")
        for log in logs:
            values = tuple(figure(log, name, least=-1e-12) for name in H1_FIGURES)
            misses[f"{bench} {log.parent.name}"] = values
    return misses, all(max(values) <= H1_LIMIT for values in misses.values())


def listed(pending, item):
    """Whether the pending list holds a row under the item's key."""
    pending = Path(pending)
    if not pending.is_file():
        raise BlockValueError(f"{pending} is missing")
    return any(line.split()[0] == item for line in pending.read_text().splitlines()
               if line.strip() and not line.lstrip().startswith("#"))


def h1_verdict(met, open_item):
    """Status and words of the h1 placement: a miss passes only while it is listed as open."""
    if met:
        return (1, f"met, so {H1_ITEM} must leave {PENDING}") if open_item else (0, "met")
    return (0, f"MISSED, open on {PENDING}") if open_item else (1, "MISSED")


def main():
    parser = argparse.ArgumentParser(description="data trim step and h1 placement of a sign-off run")
    parser.add_argument("out", help="signoff output folder, e.g. build/signoff/bantra")
    parser.add_argument("--pending", default=PENDING, help="the pending list")
    args = parser.parse_args()
    try:
        steps, met = judge(args.out)
        misses, placed = h1_misses(args.out)
        open_item = listed(args.pending, H1_ITEM)
    except BlockValueError as failure:
        print(f"block values: {failure}")
        return 1
    shown = ", ".join(f"{corner} {value:.3f}" for corner, value in steps.items())
    verdict = "met" if met else "MISSED"
    print(f"data trim step at the slicer input (mV): {shown}; {STEP} within {TOLERANCE:.0%} at {JUDGED} {verdict}")
    status, words = h1_verdict(placed, open_item)
    shown = ", ".join(f"{run} {even:.2f} / {odd:.2f}" for run, (even, odd) in misses.items())
    print(f"h1 fitted against h1 placed, even / odd (data steps): {shown}; within {H1_LIMIT:g} {words}")
    return max(0 if met else 1, status)


if __name__ == "__main__":
    sys.exit(main())
