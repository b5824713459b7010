# offset bench: run time of the mismatch bench

## 1. Failure

The clean-clone run of `.ci/run` on commit ea2e376 took 8425 s, past CI's
limit of 120 minutes. Each of the offset bench's four settings took 76 to
80 minutes there beside the four lanes, two seeds at a time. A seed cost
about 170 CPU s at tt on an idle machine. Runs by hand of that bench on 4
seeds, on this machine beside other runs, took 169 to 193 CPU s a seed at
tt, 199 at ff and 137 at ss with `wload = 2`.

## 2. Cause

Almost all of a seed's time went into transistor runs whose results a later
step repeated or overrode. The following table gives a seed's runs at tt in
that bench.

| Run | CPU s | What later steps kept of it |
|---|---|---|
| static transient through 12 summer states | 38 to 52 | the summer tables, with 15 s in the operating point |
| slicer run, trim codes 0, ±32 and ±16 | 61 to 68 | the trip at code 0, the others only steering the first calibration |
| first verifying pass | about 30 | the trips at the first codes |
| second verifying pass | about 30 | mostly the first pass's trips again, where the codes did not change |

A slicer run costs about 0.3 CPU s per slicer and clock period at tt, the
same whichever slicers share its deck, and that bench spent 63.5 periods on
each slicer. Each operating point started Newton from zero and took
ngspice's gmin stepping, 2 to 3 s for the front end or the trim DACs alone
and 7 to 11 s for both in one deck.

## 3. Fix

The bench now measures each slicer only where the calibration needs it, and
only once at each set of levels.

1. Every static level comes from an operating point. The front end (pads,
   CTLE, summers, tap DACs) and the six trim DACs run in decks of their own,
   since they meet only at the bias lines' gates (apart, the trim levels
   moved by 0.6 µV). Newton starts from levels without mismatch that the
   bench computes once per run, moved by the seed's own offset: the 12
   summer states, the trim DACs at code 0, and each kind of trim DAC at 22
   states from which the decoder lines of any code follow. A seed's
   operating point then takes 0.3 s without gmin stepping. All 22 trim
   states in one deck took 191 s at ff, where gmin and source stepping
   failed, so each state is a deck of its own.
2. One slicer run per seed measures the trip at code 0, to 0.9 mV, each
   loop starting where the slicer's draws put the trip. A run without
   mismatch, once per bench run, measures the trip's move per volt of draw
   on the first device of each of the five pairs that move it most (the
   other moves it the other way as much), and the trim gain at codes ±20
   (data) and ±10 (error). The first calibration's tables follow the trim
   level from the trip at code 0 on that gain.
3. After each calibration the bench runs the operating points at the codes
   found and measures the residual of every slicer whose levels lie more
   than 10 µV from those of an earlier measurement, in a deck of those
   slicers only. A slicer's trip in a deck of its own came out the same to
   all printed digits as beside the other five. Each measured trip becomes
   a point of that slicer's trip line, which runs straight between points,
   and the next calibration runs on those tables. The bench stops once a
   calibration keeps every code, after four calibrations at most.
4. Every residual is measured to the final resolution (a last step of
   0.084 mV or less) by a loop from the summer output, with the rules of
   `offset-bench-first-decision.md`.
5. The seeds run one at a time (`WORKERS = 1`), so that the four offset
   settings hold four of CI's eight cores beside the four lanes.

The following table gives the bench's CPU and wall time for 30 seeds, from
its own `bench_cpu_s` (the bench and its children) and `time` around
`signoff sim`, the four settings run side by side on an otherwise idle
machine.

| Setting | CPU s, 30 seeds | CPU s a seed | Wall, one worker (min) | Old bench, CPU s a seed |
|---|---|---|---|---|
| tt | 702 | 23.4 | 11.7 | 170 idle, 169 to 193 here |
| ss | 645 | 21.5 | 10.8 | |
| ff | 757 | 25.2 | 12.6 | 199 here |
| ss, `wload = 2` | 659 | 22.0 | 11.0 | 137 here |

The following table gives where the wall time of the ngspice runs went
(s, from each deck's and log's file times; the runs follow one another on
one worker).

| Step | tt | ss | ff | ss, `wload = 2` |
|---|---|---|---|---|
| once per run: operating points and slicer without mismatch | 28 | 39 | 47 | 36 |
| summer states and trim DACs at code 0 | 66 | 61 | 62 | 62 |
| trips at code 0 | 184 | 164 | 169 | 162 |
| residuals after the first calibration | 222 | 212 | 243 | 202 |
| residuals after the later calibrations | 136 | 112 | 170 | 132 |
| operating points at the codes found | 31 | 23 | 31 | 29 |

The figures of the 30-seed runs are listed in the following table, against
the clean-clone sign-off run of 8b0250c (old).

| Setting | Worst residual (mV), old / new | Seed of the worst, old / new | Seeds calibrated | Largest data trim code, old / new | Summer code at its end stop (seeds), old / new |
|---|---|---|---|---|---|
| tt | 3.76 / 3.759 | 6 / 15 | 30 / 30 | 46 / 46 | 5 / 5 |
| ss | 3.87 / 3.854 | 18 / 18 | 30 / 30 | 36 / 36 | 1 / 1 |
| ff | 4.35 / 4.349 | 30 / 30 | 30 / 30 | 56 / 56 | 9 / 9 |
| ss, `wload = 2` | 5.05 / 5.058 | 30 / 30 | 30 / 30 | 37 | 1 |

No residual ended at a loop's reach and no run was integrated again; 3, 2,
14 and 2 loops were widened at tt, ss, ff and ss with `wload = 2`. Each
setting ran four calibrations; the fourth changed the codes of 1, 0, 2 and 5
seeds. The first calibration, on tables that follow the nominal trim gain,
left residuals of up to 32.8, 26.2, 186 and 28.8 mV; the tables corrected
at those codes brought every seed to its final codes. At tt the worst
slicers of the old and new runs differ: the new bench's worst is the even
error slicer of seed 15 at 3.759 mV, and seed 6's slicers stay below it.
Earlier forms of the bench on seeds 1 to 4 matched the old bench's codes in
22 of 32 codes at tt and 28 of 32 at ff. Where a slicer's trim code and its
phase's offset code matched, its residual moved by 0.12 mV at most
(0.03 mV on average). The other codes moved by one or two steps, as the
trip at code 0 and the noise of the replayed decisions decide the summer
code. At ss with `wload = 2` the worst slicer is the odd error slicer of
seed 30 at code 11 (5.058 mV); a form of the bench that started its loops at
the tables' value put it on code 12 at +5.55 mV
(`offset-bench-first-decision.md`).

## 4. Run

`signoff sim signoff/bantra.toml offset` at tt, ss and ff with
`--at wload=1` and at ss with `--at wload=2`, four side by side, run folders
`build/signoff/offset-tt30`, `offset-ss30`, `offset-ff30` and
`offset-ssw30`. The old bench (commit ea2e376) ran by
hand in the same way on 4 seeds, twice at tt and once at ff and at ss with
`wload = 2`.
