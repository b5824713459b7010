# Second-tap loop on the summer node at ss: three attempts

## 1. Failure

On the cells of commit b5bd219 the second-tap loop of `mux_hold.py` misses
two UI (142.9 ps) at ss on the lane's own summer node. It takes 145.4 ps with
`wload = 1` and 150.6 ps with `wload = 2`, which is the later of H and HB
(105.0 and 107.9 ps) plus the worst h2 settling to 95% of `summer_dac.sp`
(42.9 and 45.2 ps, a select change down at code 10) plus the window lead of
−2.5 ps. In the slow steps both switch gates of `tap_dac` lie near mid-rail
at once, so the common source T falls from 0.355 to about 0.21 V. The new
switch then recharges T and the bit cells below it from its own output,
and the output overshoots by 2.9 to 5.5 mV while T recovers. At tt and ff
the loop closes (`decision-path-h2-loop.md`, section 8).

## 2. Mechanism on the cells of this study

A scratch copy of `summer_dac.sp` at ss with `wload = 1`, with the switch
gates GP and GN, T and the output written out, shows the select change down
at code 10 on the cells of commit c2d920f, whose `tap_dac`, `sel_mux` and
`summer` are those of commit b5bd219. D rises and DB falls from the DAC
select latch at the same CK fall, and DB passes mid-rail about 5 ps after D.
GN, driven from D, therefore falls while GP, driven from DB, has barely
begun to rise. The two gates cross at 0.31 V, T falls to 0.209 V, and the
output overshoots its final level by 4.9 mV, 13.7% of the 35.4 mV step.
T is still 19 mV low 20 ps after the crossing, and the output comes within
5% of the step only as T recovers. In the matching run without the nodes
written out, the data step down, where the mux orders the inputs so that
the new switch turns on first, settles in 19.6 ps, and the select change
down takes 42.9 ps, as on the cells of commit b5bd219.

## 3. Attempts

Each attempt is a change to the cells of commit c2d920f. The changes are
listed below, and every changed device carries the reason for its size in
the schematic of its scratch copy.

1. Make-before-break switch drive in `tap_dac`. The four gate pull-downs
   NGPA3, NGPB3, NGNA3 and NGNB3 went from 8 to 4 fins, their sign enables
   NGPA4, NGPB4, NGNA4 and NGNB4 from 16 to 8 fins, and the gate keepers
   NKGP and NKGN from 3 to 6 fins. The change is meant to make a rising
   gate lead a falling one even where D and DB move together, and each DAC
   input now carries 32 fins instead of 40.
2. Common-source keeper in `tap_dac`, with the drive of commit c2d920f.
   Two 16-fin PMOS devices in series from VDD to T, NKT1 gated by GP and
   NKT2 gated by GN, with a wire load on their middle node TK. The pair
   conducts only while both switch gates are low, so it holds T from VDD
   instead of from the output.
3. Attempt 1 plus stronger H and HB pull-downs in `sel_mux`. The eight
   NMOS devices of the two AOI22 gates, N50 to N57, went from 8 to 12 fins,
   so that the falling DAC input leads the rising one by more, also in a
   select change, where both move at the same CK fall.

## 4. Results

The loop and its terms at each condition run are given in the following
table. The figures come from `mux_hold.py`, run by hand on the schematic in
the folders of section 6, and the first two rows repeat those of commit
b5bd219. Every decision was right and every overdrive was within 20% of its
aim in each run.

| Attempt | Condition | H or HB valid, worst (ps) | h2 settling to 95%, worst (ps) | Worst step, code | DAC output settled on the node (ps) | Window lead (ps) | Loop (ps) | Slack (ps) |
|---|---|---|---|---|---|---|---|---|
| Before (b5bd219) | ss, 1 | 105.0 | 42.9 | select down, 10 | 130.0 | −2.5 | 145.4 | −2.6 |
| Before (b5bd219) | ss, 2 | 107.9 | 45.2 | select down, 10 | 133.7 | −2.5 | 150.6 | −7.7 |
| 1 | ss, 1 | 104.3 | 38.8 | select down, 10 | 132.8 | −2.5 | 140.6 | 2.3 |
| 1 | ss, 2 | 107.4 | 40.2 | select down, 10 | 135.6 | −2.5 | 145.0 | −2.2 |
| 2 | ss, 1 | 105.0 | 41.6 | data up, 10 | 131.5 | −2.5 | 144.1 | −1.2 |
| 2 | ss, 2 | 107.9 | 44.7 | data up, 10 | 134.9 | −2.5 | 150.1 | −7.2 |
| 3 | ss, 1 | 105.6 | 34.2 | data down, 31 | 133.1 | −2.5 | 137.3 | 5.6 |
| 3 | ss, 2 | 111.1 | 35.4 | data down, 31 | 137.3 | −2.5 | 144.0 | −1.1 |
| 3 | tt, 1 | 96.0 | 28.6 | select down, 10 | 112.8 | −1.5 | 123.1 | 19.8 |

No attempt meets 142.9 ps at both ss conditions, so none was taken on to
both tt and ff. The best loop at ss with `wload = 2` is 144.0 ps, from
attempt 3, 1.1 ps past two UI. Attempt 3 closes at ss with `wload = 1`
(137.3 ps) and at tt with `wload = 1` (123.1 ps), and attempt 1 closes at
ss with `wload = 1` (140.6 ps). The reasons are given below.

1. The weaker pull-downs and stronger keepers of attempt 1 removed most of
   the overshoot of the data step up (40.5 to 24.5 ps at code 10, ss with
   `wload = 1`), but the select change down at code 10 stayed at 38.8 and
   40.2 ps with 9.0% and 8.3% overshoot. A scratch copy of that step shows
   GP and GN crossing at 0.40 V instead of 0.31 V and T falling to 0.233 V,
   because DB still falls late and GP waits for it. The ordered data steps
   got slower, the step down at code 10 from 19.6 to 26.7 ps, since the old
   switch now turns off through 4 fins. The lighter DAC input brought the
   later of H and HB 0.5 to 0.7 ps sooner.
2. The common-source keeper of attempt 2 trimmed the overshoot of the
   select change down at code 10 from 13.7% to 7.4% at ss with
   `wload = 1`, but the data step up at code 10 kept 9.6% and took 41.6 ps,
   and 44.7 ps with `wload = 2`. Its two 16-fin gates load GP and GN, so the
   steps that wait on a gate got slower, the data step down at code 10 from
   19.6 to 30.8 ps. The keeper current and T were not written out in
   these runs.
3. The stronger AOI22 pull-downs of attempt 3 make the falling DAC input
   lead in the select changes as well. The select change down at code 10
   went from 40.2 to 20.8 ps at ss with `wload = 2`, with 3.9% overshoot,
   and at tt the DAC output on the summer node settled at 112.8 ps instead
   of 135.1 ps. The larger devices load A, B, their complements and the DAC
   select latch and add drain capacitance to H and HB, so each rising DAC
   input came 3 to 4 ps later (the later of H and HB 111.1 ps against
   107.4 ps in attempt 1 at ss with `wload = 2`). The worst step is now the
   data step down at code 31, 35.4 ps with no overshoot, against 30.3 ps in
   attempt 1, which fits the slower rise of the input that turns the old
   switch off.

The miss of attempt 3 at ss with `wload = 2` lies in the rising DAC inputs,
so a sizing that keeps the stronger fall of H and HB without the load on
A, B and their complements is the next place to work. The demux capture
hold at the pins stayed positive in attempts 1 and 3, at 4.4 and 4.5 ps at
ss with `wload = 1`.

## 5. Screening runs

Before the runs of section 4, each drive was tried in `summer_dac.sp` alone
at ss with `wload = 1`, through the `run_summer` step of `mux_hold.py`. The
worst h2 settling of each is given in the following table (schematic).

| Drive | Worst h2 settling (ps) | Worst step, code | Overshoot there (%) | Folder under `/work/runs/h2/screen` |
|---|---|---|---|---|
| Cells of commit c2d920f | 42.9 | select down, 10 | 13.7 | `base_ss1` |
| Attempt 1, 4-fin pull-downs and 6-fin keepers | 38.8 | select down, 10 | 9.0 | `a1_ss1` |
| 6-fin pull-downs and 6-fin keepers | 41.2 | select down, 10 | 11.7 | `v3_ss1` |
| 6-fin pull-downs, 6-fin keepers and an 8-fin common-source keeper | 38.8 | select down, 10 | 6.9 | `v1_ss1` |
| Attempt 2, 16-fin common-source keeper | 41.6 | data up, 10 | 9.6 | `a2_ss1` |
| Attempt 1 with the 16-fin common-source keeper | 45.7 | data down, 10 | 0.1 | `a13_ss1` |
| Attempt 1 with 24-fin data switches | 38.4 | select down, 10 | 8.7 | `v4_ss1` |

The common-source keeper loads both switch gates, so it slows the steps that
wait on a gate and only trims the overshoot. With the 24-fin data switches
the DNL grew from 0.07 to 0.13 LSB at ss, and the note
`tap_dac-headroom.md` already sets 32 fins for the current sources'
headroom, so that change was not taken further.

## 6. Runs

Every run was made by hand on the schematic, on the cells of commit c2d920f
plus the attempt's change, each attempt in a scratch copy of the repository
with its netlists made by `make netlists`. The copies and run folders are
given in the following table.

| Attempt | Scratch copy | Run folder | Conditions |
|---|---|---|---|
| 1 | `/work/runs/h2/copy1` | `/work/runs/h2/attempt1` | ss_w1, ss_w2 |
| 2 | `/work/runs/h2/copy2` | `/work/runs/h2/attempt2` | ss_w1, ss_w2 |
| 3 | `/work/runs/h2/copy3` | `/work/runs/h2/attempt3` | ss_w1, ss_w2, tt_w1 |

Each condition ran as `python3 benches/blocks/mux_hold.py COND --jobs N
--folder FOLDER` in its copy, one condition to a command, so that no more than two ngspice
runs went at once. ss with `wload = 1` of attempt 1 ran first and alone with
`--jobs 2` and took 12 minutes. The others ran with `--jobs 1`, about
21 minutes each. The `--jobs` value sets only how many ngspice runs go at
once.

The screening runs of section 5 lie in the folders named in its table, and
the scratch copies with the nodes written out in
`/work/runs/h2/screen/probe_base_ss1` and `/work/runs/h2/screen/probe_a1_ss1`.

Attempts 1 and 3 fail at ss with `wload = 2`, and attempt 2 fails at ss
with both wire loads. The conditions tt and ff with `wload = 1` were not run
on attempts 1 and 2, which miss at ss. The run of attempt 3 at ff with
`wload = 1` was stopped at its start once that attempt had missed at ss with
`wload = 2`, so it was not run. The run at tt was started before that result
and is reported as it came.
