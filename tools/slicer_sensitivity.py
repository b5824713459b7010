#!/usr/bin/env python3
# ============================================================================
# slicer_sensitivity.py   trip of the slicer per device threshold, one at a time
# ============================================================================
#
# Each transistor of the slicer takes +10 mV of delvtrand alone, in a slicer
# of its own beside one without any draw, all on the summer's and the data
# trim DAC's levels at code 0 without mismatch, as the offset bench holds
# them. Further slicers sit at data and error trim codes up to 63 for the
# trim range. The offset bench's tracking loop finds each trip, and the table
# gives each device's move of the trip and the root sum of squares, which is
# the slicer's offset for 10 mV on every device. Slicers at data and at error
# trim codes +1 and -1 give the two trim steps. Each slicer sits on the
# levels of its own kind of trim DAC (trim_dac or trim_dac_err), behind that
# DAC's load and decap.
#
#   LANE_CORNER=tt BENCH_DIR=build/sensitivity/tt python3 tools/slicer_sensitivity.py
#
# prints 'move_<device>_mv = ...', 'rss_mv = ...', 'trim_step_mv = ...',
# 'trip_<data|error>_code<n>_mv = ...'
# and a Markdown table.

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import offset  # noqa: E402
from lanelib import SimulationError, corner_from_environment  # noqa: E402

DRAW     = 10e-3                  # V on one device, the specification's sigma
LADDER   = ((40e-3, 13), (110e-3, 14))
# Trim codes at which the trip gives the trim range, each loop starting
# where a straight line at the nominal step puts it. The error trip per code
# grows from about 4.0 mV at code 1 to 4.1 mV at code 63 at tt, so a line at
# 3.9 mV starts each range code within 16 mV of its trip, inside the first
# loop's reach.
RANGE_CODES = (16, 32, 48, 63)
DATA_STEP   = 1.5e-3
ERROR_STEP  = 3.9e-3
NOMINAL  = "e_nominal"


class SensitivityError(RuntimeError):
    pass


def slicer_devices(netlist_text):
    """Names of the slicer's transistors, in netlist order."""
    cells = offset.cell_devices(netlist_text)
    if "slicer" not in cells or not cells["slicer"]:
        raise SensitivityError("no slicer subcircuit with transistors in the netlist")
    return [name for name, _, _ in cells["slicer"]]


def slot(device):
    return f"e_{device}"


def slots(devices):
    """Each slicer of the run: its trim DAC (data or error), code and the loop's start (V)."""
    found = {NOMINAL: ("data", 0, 0.0), "e_plus": ("data", 1, 0.0), "e_minus": ("data", -1, 0.0),
             "e_error": ("error", 0, 0.0), "e_eplus": ("error", 1, 0.0), "e_eminus": ("error", -1, 0.0)}
    found.update({f"e_data{code}": ("data", code, code * DATA_STEP) for code in RANGE_CODES})
    found.update({f"e_error{code}": ("error", code, code * ERROR_STEP) for code in RANGE_CODES})
    found.update({slot(device): ("data", 0, 0.0) for device in devices})
    return found


def slot_lines(found, dacs):
    """The load and decap behind each slicer's trim levels, those of its own kind of trim DAC."""
    return {name: dacs[sort]["line"] for name, (sort, _, _) in found.items()}


def moves(trips, devices):
    """Trip move (V) of each device's slicer against the slicer without a draw."""
    if NOMINAL not in trips:
        raise SensitivityError("no trip of the slicer without a draw")
    missing = [device for device in devices if slot(device) not in trips]
    if missing:
        raise SensitivityError(f"no trip for {' '.join(missing)}")
    found = {device: trips[slot(device)] - trips[NOMINAL] for device in devices}
    for device, value in found.items():
        if not math.isfinite(value):
            raise SensitivityError(f"trip move of {device} is not finite")
    return found


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def table(found, draw=DRAW):
    """Markdown rows, largest move first."""
    rows = ["| device | trip move per 10 mV (mV) |", "|---|---|"]
    for device, value in sorted(found.items(), key=lambda item: -abs(item[1])):
        rows.append(f"| {device.upper()} | {value / draw * 10e-3 * 1e3:+.2f} |")
    rows.append(f"| root sum of squares | {rss(found.values()) / draw * 10e-3 * 1e3:.2f} |")
    return "\n".join(rows)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = corner_from_environment()
    netlist = corner.netlist.read_text()
    devices = slicer_devices(netlist)
    dacs = offset.trim_dacs(netlist)
    alone = offset.run_corner(corner, "nominal")
    front = offset.nominal_front(alone, 0)
    trims = offset.nominal_trims(alone)
    cm = (front["sp_e"] + front["sn_e"]) / 2

    # trim levels of each kind
    outputs = {sort: offset.trim_outputs(trims, name, dacs[sort]["cells"], dacs[sort]["loads"],
                                         corner.params["rfac"])
               for sort, name in (("data", "ea"), ("error", "ee"))}

    def level(sort, code):
        tp, tn = outputs[sort][code]
        return {"in": 0.0, "cm": cm, "tp": tp, "tn": tn}

    codes = slots(devices)
    levels = {name: level(sort, code) for name, (sort, code, _) in codes.items()}
    starts = {name: start for name, (_, _, start) in codes.items()}
    values = {f"n.xs_{slot(device)}.{device}": DRAW for device in devices}
    trips, bounded = offset.measure(alone, values, slot_lines(codes, dacs), "sensitivity",
                                    "slicer, one device drawn at a time", levels, LADDER, starts)
    for name in sorted(bounded):
        # a trip beyond every loop's reach is a lower bound of the trim there
        if not name.startswith(("e_data", "e_error")) or name in ("e_error",):
            raise SensitivityError(f"loop ended at its reach in {name}")
    found = moves(trips, devices)
    for device, value in found.items():
        print(f"move_{device}_mv = {value * 1e3:.3f}")
    print(f"trip_nominal_mv = {trips[NOMINAL] * 1e3:.3f}")
    print(f"rss_mv = {rss(found.values()) * 1e3:.3f}")
    print(f"trim_step_mv = {abs(trips['e_plus'] - trips['e_minus']) / 2 * 1e3:.3f}")
    print(f"error_trim_step_mv = {abs(trips['e_eplus'] - trips['e_eminus']) / 2 * 1e3:.3f}")
    print(f"trip_error_mv = {trips['e_error'] * 1e3:.3f}")
    for sort in ("data", "error"):
        for code in RANGE_CODES:
            name = f"e_{sort}{code}"
            shown = "beyond reach" if name in bounded else f"{trips[name] * 1e3:.1f}"
            print(f"trip_{sort}_code{code}_mv = {shown}")
    print(table(found))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SensitivityError, offset.OffsetError, SimulationError) as failure:
        print(f"slicer sensitivity failed: {failure}", file=sys.stderr)
        sys.exit(1)
