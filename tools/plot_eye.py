#!/usr/bin/env python3
# ============================================================================
# plot_eye.py   Generates doc/eye_tt.png, the data slicer inputs of the lane
# ============================================================================
# Reads a lane run at tt: by default the one that make lane leaves in
# build/lane/tt (waveforms in lane.txt, printed figures in figures.txt), or
# the folder and the file of printed figures given as arguments, such as the
# sign-off run's command folder and its log. Both phases' slicer inputs
# are folded on two UI about each clock edge of the quiet window, and each
# sample at the clock edge is marked by the bit before it, whose first-tap
# threshold the selection mux takes.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import wave  # noqa: E402

OUTPUT = ROOT / "doc" / "eye_tt.png"
VDD    = 0.70


def figure(text, name, source):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SystemExit(f"{source} has no {name}; run make lane first")
    return float(found[-1])


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "lane" / "tt"
    source = Path(sys.argv[2]) if len(sys.argv) > 2 else run / "figures.txt"
    label = sys.argv[3] if len(sys.argv) > 3 else "make lane"
    text = source.read_text()
    latency = figure(text, "latency_ns", source) * 1e-9
    limits = {phase: (figure(text, f"threshold_{phase}_after_one_mv", source),
                      figure(text, f"threshold_{phase}_after_zero_mv", source)) for phase in ("e", "o")}
    height = figure(text, "eye_height_mv", source)
    data = wave.read_wrdata(run / "lane.txt", lane.SAVED + lane.DESER_SAVED, layout="single")
    t = data["t"]
    arrival = lane.START + latency
    sent = lane.sent_pattern(latency)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-lane.UI, lane.UI, 201)
    marks = {1: ([], []), 0: ([], [])}
    for clock, plus, minus in (("v(xlane.ck0)", "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"),
                               ("v(xlane.ck180)", "v(xlane.xodd.sp)", "v(xlane.xodd.sn)")):
        edges = wave.crossings(t, data[clock], VDD / 2, "rise")
        index = np.rint((edges - arrival) / lane.UI).astype(int)
        keep = (index >= lane.QUIET_FIRST) & (index < lane.QUIET_FIRST + lane.WINDOW_BITS)
        diff = data[plus] - data[minus]
        for edge, k in zip(edges[keep], index[keep]):
            ax.plot(span / lane.UI, 1e3 * np.interp(edge + span, t, diff), color="0.55", lw=0.4)
            marks[int(sent[k - 1])][0].append(0.0)
            marks[int(sent[k - 1])][1].append(1e3 * float(np.interp(edge, t, diff)))
    ax.scatter(*marks[1], s=10, color="tab:red", zorder=3, label="sample after a 1")
    ax.scatter(*marks[0], s=10, color="tab:blue", zorder=3, label="sample after a 0")
    for phase, style in (("e", "--"), ("o", ":")):
        after_one, after_zero = limits[phase]
        name = "even" if phase == "e" else "odd"
        ax.axhline(after_one, color="tab:red", ls=style, lw=1, label=f"{name} threshold after a 1 ({after_one:.0f} mV)")
        ax.axhline(after_zero, color="tab:blue", ls=style, lw=1,
                   label=f"{name} threshold after a 0 ({after_zero:.0f} mV)")
    ax.axvline(0.0, color="k", lw=0.6)
    ax.set_xlabel("time from the slicer clock edge (UI)")
    ax.set_ylabel("data slicer input (mV, differential)")
    ax.set_title(f"Lane at tt, quiet window of {lane.WINDOW_BITS} bits: inner eye {height:.0f} mV\n"
                 f"schematic netlists, {label}", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
