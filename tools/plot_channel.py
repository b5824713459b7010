#!/usr/bin/env python3
# ============================================================================
# plot_channel.py   Generates doc/channel_loss.png, the channel's insertion loss
# ============================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.channel import read_response  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"
MARK   = 7e9

# Each section and the whole channel between 50 ohm legs, no pads
DECK = """Bantra channel insertion loss by section
.include {root}/spice/channel.spice
Vs1  S1  0 dc 0 ac 1
Rs1  S1  A1 50
X1   A1  B1 0 channel_fr4
Rl1  B1  0 50
Vs2  S2  0 dc 0 ac 1
Rs2  S2  A2 50
X2   A2  B2 0 channel_twinax
Rl2  B2  0 50
Vsp  SP  0 dc 0 ac 1
Vsn  SN  0 dc 0 ac -1
Rsp  SP  AP 50
Rsn  SN  AN 50
X3   AP  AN BP BN 0 channel
Rlp  BP  0 50
Rln  BN  0 50
.control
set num_threads=1
set wr_singlescale
ac lin 400 50meg 20g
let h1 = 2 * v(b1)
let h2 = 2 * v(b2)
let h3 = v(bp) - v(bn)
wrdata fr4.out real(h1) imag(h1)
wrdata twinax.out real(h2) imag(h2)
wrdata channel.out real(h3) imag(h3)
.endc
.end
"""


def simulate(folder):
    deck = folder / "loss.sp"
    deck.write_text(DECK.format(root=ROOT))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {name: read_response(folder / f"{name}.out") for name in ("fr4", "twinax", "channel")}


def main():
    with tempfile.TemporaryDirectory() as scratch:
        responses = simulate(Path(scratch))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    labels = {"fr4": "FR4 trace, 15 cm", "twinax": "Twinax, 1 m", "channel": "Channel"}
    for name, (f, h) in responses.items():
        loss = -20 * np.log10(np.abs(h))
        at_mark = np.interp(MARK, f, loss)
        axes.plot(f / 1e9, loss, label=f"{labels[name]} ({at_mark:.1f} dB at 7 GHz)",
                  linewidth=2.0 if name == "channel" else 1.2)
    axes.axvline(MARK / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Channel insertion loss, 50 ohm per leg")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
