#!/usr/bin/env python3
# ============================================================================
# run_times.py   wall time of each sign-off run, from its logs
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# signoff writes NAME.log.cmd as a run starts and NAME.log until it ends, so
# the two files' times bound the run. A command bench may also print its own
# CPU seconds, its children included, as bench_cpu_s.
CPU_FIGURE = re.compile(r"(?m)^\s*bench_cpu_s\s*=\s*(\S+)\s*$")


class TimesError(RuntimeError):
    """A sign-off folder whose runs can't be timed."""


def runs(out):
    """(kind, name, point, log) of each bench run and each planted fault in a signoff output folder."""
    out = Path(out)
    if not (out / "report.json").is_file():
        raise TimesError(f"{out} holds no report.json, so no sign-off run ended there")
    found = []
    for command in sorted((out / "spec").glob("*/*/*.log.cmd")):
        found.append(("bench", command.parent.parent.name, command.parent.name, command.with_suffix("")))
    for command in sorted((out / "faults").glob("*/run.log.cmd")):
        found.append(("fault", command.parent.name, "every corner", command.with_suffix("")))
    if not found:
        raise TimesError(f"{out} holds no bench run")
    return found


def seconds(log):
    """Wall seconds of one run, from its command file to the last write of its log."""
    command = log.with_name(log.name + ".cmd")
    if not log.is_file():
        raise TimesError(f"{log} is missing, so its run never ended")
    wall = log.stat().st_mtime - command.stat().st_mtime
    if wall < 0:
        raise TimesError(f"{log} is older than its command file")
    return wall


def cpu_seconds(log):
    """The CPU seconds that a bench printed, or None where it prints none."""
    found = CPU_FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise TimesError(f"{log}: bench_cpu_s = {found[-1]} is not a number") from None
    if not value >= 0:
        raise TimesError(f"{log}: bench_cpu_s = {found[-1]} is not a time")
    return value


def table(out):
    """Rows of (kind, name, point, wall s, CPU s or None), longest first."""
    rows = [(kind, name, point, seconds(log), cpu_seconds(log)) for kind, name, point, log in runs(out)]
    return sorted(rows, key=lambda row: -row[3])


def main():
    parser = argparse.ArgumentParser(description="Print the wall time of each run of a sign-off.")
    parser.add_argument("out", type=Path, help="the signoff output folder, such as build/signoff/bantra")
    args = parser.parse_args()
    try:
        rows = table(args.out)
    except TimesError as failure:
        print(f"run times: {failure}", file=sys.stderr)
        return 1
    print(f"{'run':<8} {'bench or fault':<24} {'corner':<16} {'wall s':>8} {'CPU s':>8}")
    for kind, name, point, wall, cpu in rows:
        shown = f"{cpu:8.0f}" if cpu is not None else f"{'':>8}"
        print(f"{kind:<8} {name:<24} {point:<16} {wall:8.0f} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
