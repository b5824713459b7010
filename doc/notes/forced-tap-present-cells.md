# model: the eyes at h2 = +31 and −31 in the forced-tap run

## 1. Failure

In the forced-tap run at ss on the model of commit 7d03c19, the model's inner
eye was 132.14 mV with the second tap at +31 and 144.63 mV at −31, 12.5 mV
apart, while the transistor lane gave 137.98 and 137.02 mV, 1 mV apart. With
the instant feedback the model gave 137.55 and 146.26 mV, 8.7 mV apart. Both
cases passed the 20% limit, and the cause of the difference was not traced.
The model's DAC step was fitted only on turns of H through a candidate and
was used for the turns through the select as well, so that step was examined
first.

## 2. Select-driven DAC step

The timing deck of `model/decision.py` now holds the summer node of a lane
phase, with the summer, both offset DACs at code 0 and the phase's three
slicers, each with its trim DAC at code 0 and its SR latch, in place of a
3.5 fF capacitor on each side. The step chain's mux takes B low, so that H turns twice
through its candidate and then twice through its select. `read_step` fits one
step on each cause, and the sampler takes the select step for every turn that
the select makes. The fit at ss gave the figures in the following table (fit
at ss through `model/fit.py: fit_corner`, schematic, 2026-12-23, runs by hand
side by side, on commit b5bd219 and on the present decks).

| Figure | Decks of commit b5bd219 | Present decks |
|---|---|---|
| Candidate step settled to 5%, rise / fall (ps) | 24 / 22 | 23 / 35 |
| Select step settled to 5%, rise / fall (ps) | none | 22 / 19 |
| Largest candidate step past its final level, rise / fall | 2.0% / 1.0% | 1.3% / 5.4% |
| Largest select step past its final level, rise / fall | none | 3.6% / 3.5% |
| Select to DAC input, rise / fall (ps) | 101.0 / 103.4 | 101.1 / 103.8 |
| Y release, rise / fall (ps) | 81.3 / 87.2 | 81.6 / 87.5 |
| CK0 rise to CK2 edge (ps) | 58.7 | 58.1 |
| Late overdrive, odd phase (µV) | 812 | 1002 |
| Decision path runs, CPU (s) | 101.3 | 113.7 |
| Whole fit, CPU (s) | 293.6 | 298.5 |

The falling candidate step now overshoots by up to 5.4% at 31 ps, which puts
its 5% settling at 35 ps. The select step rises more slowly in its first
15 ps and overshoots by 3.6% at 35 ps. At the next sample of the same phase,
48 to 50 ps after a select turn, it stands 0.5 to 1.0% past its final level,
where the candidate step of commit b5bd219 stood 0.7 to 1.6% past it. A turn
through a candidate at 60 mV reaches that sample 52 to 67 ps after H, where
the present step stands 0.2 to 0.8% past its level and the previous one 0.2
to 1.7%. The step chain puts a fourth slicer on
CK0 beside the node's three, and with the deck's other changes the select,
release and capture times moved by less than 0.7 ps. The capture edge came
0.63 ps earlier, which shortened the odd phase's deadline by as much and
raised its late overdrive from 0.81 to 1.00 mV. The fit costs 1.7% more CPU
and the decision runs 12% more. The forced-tap run's own fit took 277.5 CPU s.

## 3. Cause

The select step did not remove the difference. On the fit of the forced-tap
run (section 5), the model's eye is the same to 0.01 mV whether the select turns
take the select step or the candidate step, so the select step does not reach
the sample that sets the eye. The new candidate step, fitted into the real
slicer loads, moved the eye at +31 from 131.76 to 135.87 mV (the fit's old
step tables put in by hand, `/work/runs/model_b/split_step.py`). The model's
eyes are now 135.87 and 144.25 mV, 8.4 mV apart, and nearly all of it is the
8.7 mV of the instant feedback.

`python3 benches/lane_scan.py sides` reads a finished forced-tap run again.
It takes the least margin of each of the four sides of the two sub-eyes, the
ones and the zeros after a one and after a zero, on the transistors' quiet
window and on the model's timed samples, and fits cursors on both at the
window's bits. Twice the least side gives each recorded eye to 0.01 mV. The
sides at ±31 are listed in the following table (mV).

| Side | +31 transistors | +31 model | −31 transistors | −31 model |
|---|---|---|---|---|
| Ones after a one | 71.63 | 76.79 | **68.51** | 73.85 |
| Zeros after a one | 78.81 | 76.63 | 74.95 | 74.53 |
| Ones after a zero | 69.92 | **67.94** | 71.53 | **72.13** |
| Zeros after a zero | **68.99** | 73.93 | 70.14 | 75.85 |

The least side of each eye is in bold. The model's outer sides, the ones
after a one and the zeros after a zero, lie 4.9 to 5.7 mV wider than the
transistors', and its inner sides lie within 2.2 mV of theirs. The fitted
cursors show why. The model's h1 is 16.40 mV against the transistors'
13.24 mV, and its first precursor 3.17 mV against 4.94 mV, while h2
(−51.22 against −51.24 mV at +31) and the tail of cursors 3 to 12
(16.10 against 16.69 mV) agree. The trained thresholds sit at the model's
h1, so on transistors the outer sides close by about the two differences
together, 5.0 mV, and set the eye at both codes.

The model's eye is set by an inner side, the ones after a zero, and that side
moves with the sign of h2. The DAC lowers a one by its full step only where
the bit two before is a one at +31 and a zero at −31, and the PRBS-7 patterns
that offer each of these differ in their other bits. With the model's fitted
cursors alone, applied to every bit of the pattern, this side's least margin
is 72.65 mV at +31 and 76.59 mV at −31 (by hand,
`/work/runs/model_b/linear_sides.py`), so the linear cursors and the bit
patterns make the asymmetry, not the output curve. The same side of the
transistors differs by 1.6 mV between the codes, but it does not set their
eye.

With the transistors' h1 and precursor put into the model's instant samples
at the window's bits (by hand, `/work/runs/model_b/trace_lane.py`), the model's
eyes at +31 and −31 become 140.49 and 139.59 mV. They are set by the outer
sides and lie 0.9 mV apart, against the transistors' 0.96 mV in the same
order.

## 4. Fix

None in the decision path. The asymmetry comes from the model's first
post-cursor and precursor at ss, which come from the front end's fit. The
full lane at ss shows the same h1 above the transistors', 16.55 against
13.79 mV in the even phase (`doc/notes/h1-placement.md`), which the h1
placement still allows at 14 Gb/s. The 20% limit is unchanged, and every
forced-tap case passes it.

## 5. Runs

The fits are `model/fit.py: fit_corner` at ss in `/work/runs/model_b/fit_base_ss`
(a worktree of commit b5bd219) and `/work/runs/model_b/fit_new_ss`, run side
by side. The forced-tap run is `make forced-tap SCAN_WORKERS=2` in
`build/scan/forced-tap`, on the cells of commit b5bd219 and the present
model, and the sides were read from it with
`python3 benches/lane_scan.py sides`.
