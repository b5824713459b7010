#!/usr/bin/env python3
# ============================================================================
# flow.py   rx_ctrl through the stock OpenROAD flow on asap7
# ============================================================================

import os
import resource
import shutil
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402

CONFIG          = ROOT / "flow" / "config.mk"
DESIGN_FOLDER   = Path("asap7") / "rx_ctrl" / "base"
FLOW_FOLDERS    = ("results", "logs", "reports", "objects")
DEFAULT_CORES   = 4
# The bench alone routes on every core at a lower priority, so that it takes
# what the lanes leave and the whole machine once they are done
BENCH_NICENESS  = 10


class FlowError(RuntimeError):
    """A flow run that failed or left a result out."""


@dataclass
class FlowRun:
    folder: Path
    results: Path
    reports: Path
    logs: Path
    odb: Path
    verilog: Path
    sdc: Path
    spef: Path
    gds: Path


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(folder, cores=DEFAULT_CORES, niceness=0):
    """Run the flow from the RTL in folder, niceness steps below normal priority, and return its final results.

    The flow's own folders are emptied first, because make would otherwise
    take results left by an earlier run as up to date.
    """
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home!r} holds no flow Makefile")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    env = dict(os.environ, NUM_CORES=str(cores), OMP_NUM_THREADS="1", WORK_HOME=str(folder))
    log = folder / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(["nice", "-n", str(niceness), "make", "-f", str(Path(flow_home) / "Makefile"),
                               f"DESIGN_CONFIG={CONFIG}"], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow exited with {done.returncode}, see {log}")

    results = folder / "results" / DESIGN_FOLDER
    run = FlowRun(folder, results, folder / "reports" / DESIGN_FOLDER, folder / "logs" / DESIGN_FOLDER,
                  *(results / f"6_final.{ext}" for ext in ("odb", "v", "sdc", "spef", "gds")))
    for path in (run.odb, run.verilog, run.sdc, run.spef, run.gds):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"flow left no {path}")
    return run


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("BENCH_DIR") or ROOT / "build" / "flow")
    cores = int(os.environ.get("NUM_CORES", os.cpu_count()))

    started = time.monotonic()
    run = run_flow(folder, cores, BENCH_NICENESS)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    drc, antenna = flow_reports.route_violations(run.logs / "5_2_route.json")
    setup, hold = flow_reports.worst_slacks(run.reports / "6_corner_slack.rpt")
    derate = flow_reports.derate_percent(run.sdc)
    cells, area = flow_reports.design_size(run.logs / "6_report.json")

    print(f"route_violations = {drc + antenna}")
    print(f"route_drc_violations = {drc}")
    print(f"route_antenna_violations = {antenna}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"flow_peak_mb = {usage.ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
