#!/usr/bin/env python3
# ============================================================================
# block_values.py   data trim step of the sign-off run against its value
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


class BlockValueError(RuntimeError):
    """A sign-off folder whose block values can't be read."""


def step(log):
    """The data trim step (mV) that one model run printed."""
    if not log.is_file():
        raise BlockValueError(f"{log} is missing")
    found = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if not found:
        raise BlockValueError(f"{log} prints no {FIGURE}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockValueError(f"{log}: {FIGURE} = {found[-1]} is not a number") from None
    if not value > 0:
        raise BlockValueError(f"{log}: {FIGURE} = {found[-1]} is not a step")
    return value


def judge(out):
    """Each corner's step and whether tt's lies within the tolerance."""
    steps = {corner: step(Path(out) / "spec" / "model" / corner / "command.log") for corner in STATED}
    return steps, abs(steps[JUDGED] - STEP) <= TOLERANCE * STEP


def main():
    parser = argparse.ArgumentParser(description="data trim step of a sign-off run")
    parser.add_argument("out", help="signoff output folder, e.g. build/signoff/bantra")
    args = parser.parse_args()
    try:
        steps, met = judge(args.out)
    except BlockValueError as failure:
        print(f"block values: {failure}")
        return 1
    shown = ", ".join(f"{corner} {value:.3f}" for corner, value in steps.items())
    verdict = "met" if met else "MISSED"
    print(f"data trim step at the slicer input (mV): {shown}; {STEP} within {TOLERANCE:.0%} at {JUDGED} {verdict}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
