#!/usr/bin/env python3
# ============================================================================
# plot_bathtub.py   model error rate against sampling instant
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1 / 14e9


def main():
    parser = argparse.ArgumentParser(description="Plot the bathtub that the model bench wrote.")
    parser.add_argument("record", type=Path, help="bathtub.json from benches/model.py")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", default=None, help="run name for the title (default: the record's folder)")
    args = parser.parse_args()

    record = json.loads(args.record.read_text())
    instants = np.asarray(record["instants"], dtype=float)
    rates = np.asarray(record["rates"], dtype=float)
    if instants.size < 3 or instants.shape != rates.shape or not np.all(np.isfinite(rates)):
        raise SystemExit(f"{args.record}: no bathtub to plot")
    phase = (instants - record["latency"]) / UI
    run = args.run or args.record.parent.name

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogy(phase, np.maximum(rates, 1e-40), color="tab:blue", label="model, feedback in time")
    if "instant_rates" in record:
        instant = np.asarray(record["instant_rates"], dtype=float)
        if instant.shape != rates.shape or not np.all(np.isfinite(instant)):
            raise SystemExit(f"{args.record}: the instant bathtub does not match")
        axes.semilogy(phase, np.maximum(instant, 1e-40), color="tab:grey", linestyle=":",
                      label="model, instant feedback")
    axes.axhline(record["target"], color="tab:red", linestyle="--", linewidth=1, label="1e-12")
    axes.axvline(0.0, color="grey", linewidth=0.8)
    axes.set_ylim(1e-40, 1)
    axes.set_xlabel("sampling instant from the chosen phase (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"{run}, {record['corner']}: timing margin {record['figures']['timing_margin_ui']:.3f} UI\n"
                   f"{record['noise_v'] * 1e3:.1f} mV rms input noise, {record['jitter_s'] * 1e12:.1f} ps rms jitter",
                   fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
