#!/usr/bin/env python3
# ============================================================================
# lane16.py   transistor lane at the 16 Gb/s stretch rate
# ============================================================================

import os
import sys
from pathlib import Path

BIT_RATE = 16e9
ROOT     = Path(__file__).resolve().parents[1]

# lanelib reads the rate once, as it is first imported, so it is set before
# lane is imported. A run by hand gets a folder apart from the 14 Gb/s lane's.
os.environ["LANE_BIT_RATE"] = f"{BIT_RATE:.6e}"
if "SIGNOFF_HEADER" not in os.environ:
    os.environ.setdefault("BENCH_DIR", str(ROOT / "build" / "lane16" / os.environ.get("LANE_CORNER", "tt")))

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402


def main():
    if lane.BIT_RATE != BIT_RATE:
        raise SystemExit(f"lanelib runs at {lane.BIT_RATE:.6g} b/s, not {BIT_RATE:.6g}: it was imported before "
                         "LANE_BIT_RATE was set")
    lane.main()


if __name__ == "__main__":
    main()
