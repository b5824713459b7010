#!/usr/bin/env python3
# ============================================================================
# mux_hold.py   decision path bench with trim codes found at the corner
# ============================================================================

import argparse
import itertools
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from threading import Semaphore, local

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import crossed  # noqa: E402
from lanelib import LEAVES, OP_FAILED, ROOT, SimulationError, checked, deck, sparse, spiceinit  # noqa: E402
sys.path.insert(0, str(ROOT))
from model import aperture  # noqa: E402
from model.spice import FitError  # noqa: E402

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

H1_MV        = 32.0       # each data slicer's threshold, +h1 and -h1
FIRST_CODE   = 16         # first trim magnitude tried, near half the target at every corner
MAX_SEARCHES = 4          # trip runs before the search gives up
TWO_UI_PS    = 142.857    # second-tap loop, two UI at 14 Gb/s
INPUT_CM     = 0.50       # V, slicer input common mode, as in mux_hold.sp

# The first level search bisects between these limits (V), the later ones
# about the trip that the earlier ones predict. A trip within two bisection
# steps of a limit is taken as a search that never bracketed it.
LEVEL_SPAN   = {"plus": (-0.04, 0.12), "minus": (-0.12, 0.04)}
BISECTIONS   = 13
NEAR_SPAN    = 0.008      # V either side of a predicted trip
NEAR_STEPS   = 10

BENCH        = ROOT / "benches/blocks/mux_hold.sp"
SUMMER_BENCH = ROOT / "benches/blocks/summer_dac.sp"

# ----------------------------------------------------------------------------
# Trip deck: both slicer pairs of a phase, as in mux_hold.sp
# ----------------------------------------------------------------------------

TRIP_NETLIST = """\
.param period  = 142.857p
.param incm    = 0.50
.param rsource = 250
.param density_dac = 5u

Vdd     vdd     0       {vdd}
Inb     vdd     nb      {2*density_dac}
Nbias   nb      nb      0       0       nmos_lvt nfin=2 l=20n
Vplus   plus    0       0
Vminus  minus   0       {vdd}
Vp5     p5      0       0
Vp4     p4      0       0
Vp3     p3      0       0
Vp2     p2      0       0
Vp1     p1      0       0
Vp0     p0      0       0
Vm5     m5      0       0
Vm4     m4      0       0
Vm3     m3      0       0
Vm2     m2      0       0
Vm1     m1      0       0
Vm0     m0      0       0

* one clock line for each pair, driven as CK0 in mux_hold.sp
Vck     cks     0       PULSE(0 {vdd} 50p 20p 20p {period/2-20p} {period})
Nck1    ckb     cks     vdd     vdd     pmos_lvt nfin=4 l=20n
Nck2    ckb     cks     0       0       nmos_lvt nfin=4 l=20n
Nck3    cka     ckb     vdd     vdd     pmos_lvt nfin=12 l=20n
Nck4    cka     ckb     0       0       nmos_lvt nfin=12 l=20n
Nck5    ckm     ckb     vdd     vdd     pmos_lvt nfin=12 l=20n
Nck6    ckm     ckb     0       0       nmos_lvt nfin=12 l=20n
Ccka    cka     0       2f
Cckm    ckm     0       2f

* pair a sets the level for its +h1 slicer, pair b for its -h1 slicer
Vla     la      0       0
Ela     spa     0       VOL='incm+0.5*v(la)'
Ena     sna     0       VOL='incm-0.5*v(la)'
Rpa     spa     inpa    {rsource*rfac}
Rna     sna     inna    {rsource*rfac}
Vlb     lb      0       0
Elb     spb     0       VOL='incm+0.5*v(lb)'
Enb     snb     0       VOL='incm-0.5*v(lb)'
Rpb     spb     inpb    {rsource*rfac}
Rnb     snb     innb    {rsource*rfac}

Xdpa    trppa   trnpa   plus  p5 p4 p3 p2 p1 p0 nb vdd 0 trim_dac
Xdma    trpma   trnma   minus m5 m4 m3 m2 m1 m0 nb vdd 0 trim_dac
Xspa    inpa    inna    trppa trnpa cka qppa qnpa vdd 0 slicer
Xsma    inpa    inna    trpma trnma cka qpma qnma vdd 0 slicer
Xrpa    qnpa    qppa    qpa   qbpa  vdd 0 sr_latch
Xrma    qnma    qpma    qma   qbma  vdd 0 sr_latch
Xdpb    trppb   trnpb   plus  p5 p4 p3 p2 p1 p0 nb vdd 0 trim_dac
Xdmb    trpmb   trnmb   minus m5 m4 m3 m2 m1 m0 nb vdd 0 trim_dac
Xspb    inpb    innb    trppb trnpb ckm qppb qnpb vdd 0 slicer
Xsmb    inpb    innb    trpmb trnmb ckm qpmb qnmb vdd 0 slicer
Xrpb    qnpb    qppb    qpb   qbpb  vdd 0 sr_latch
Xrmb    qnmb    qpmb    qmb   qbmb  vdd 0 sr_latch

* mux inputs as the latch loads
Nlpa1   lpa     qpa     vdd     vdd     pmos_lvt nfin=2 l=20n
Nlpa2   lpa     qpa     0       0       nmos_lvt nfin=2 l=20n
Nlma1   lma     qma     vdd     vdd     pmos_lvt nfin=2 l=20n
Nlma2   lma     qma     0       0       nmos_lvt nfin=2 l=20n
Nlpb1   lpb     qpb     vdd     vdd     pmos_lvt nfin=2 l=20n
Nlpb2   lpb     qpb     0       0       nmos_lvt nfin=2 l=20n
Nlmb1   lmb     qmb     vdd     vdd     pmos_lvt nfin=2 l=20n
Nlmb2   lmb     qmb     0       0       nmos_lvt nfin=2 l=20n
"""

# Bisection on a static level, the decision read from the SR latch after the
# third clock edge, as in slicer_trim.sp.
TRIP_START = """\
.control
set noaskquit
op
let vnow = v(vdd)
set vddtxt = "$&vnow"
setplot const
let vddv = $vddtxt
let half = vddv/2
"""

TRIP_PAIR = """\
setplot const
{alters}
let lo_a = {lo_a:.6g}
let hi_a = {hi_a:.6g}
let lo_b = {lo_b:.6g}
let hi_b = {hi_b:.6g}
let n = 0
while n lt {bisections}
  setplot const
  let mid_a = (lo_a+hi_a)/2
  let mid_b = (lo_b+hi_b)/2
  alter vla dc = $&mid_a
  alter vlb dc = $&mid_b
  tran 1p 540p
  meas tran tedge_a when v(cka)=$&half rise=3
  let tread_a = tedge_a + 130p
  meas tran q_a find v(qpa) at=$&tread_a
  meas tran tedge_b when v(ckm)=$&half rise=3
  let tread_b = tedge_b + 130p
  meas tran q_b find v(qmb) at=$&tread_b
  let one_a = q_a gt half
  let one_b = q_b gt half
  set one_a = "$&one_a"
  set one_b = "$&one_b"
  set tp = $curplot
  setplot const
  destroy $tp
  if $one_a gt 0.5
    let hi_a = mid_a
  else
    let lo_a = mid_a
  end
  if $one_b gt 0.5
    let hi_b = mid_b
  else
    let lo_b = mid_b
  end
  let n = n + 1
end
let trip_a = 500*(lo_a+hi_a)
let trip_b = 500*(lo_b+hi_b)
echo "trip_plus_mv_c{plus} = $&trip_a"
echo "trip_minus_mv_c{minus} = $&trip_b"
"""


def code_alters(plus, minus, vdd):
    """alter lines that set the +h1 DACs to +plus and the -h1 DACs to -minus."""
    lines = []
    for prefix, magnitude in (("vp", plus), ("vm", minus)):
        if not 0 <= magnitude <= 63:
            raise ValueError(f"trim magnitude {magnitude} outside 0 to 63")
        for k in range(6):
            lines.append(f"alter {prefix}{k} dc = {((magnitude >> k) & 1) * vdd:g}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Search:
    plus:       int
    minus:      int
    span_plus:  tuple
    span_minus: tuple
    steps:      int

    def limits(self, side):
        low, high = (1e3 * limit for limit in (self.span_plus if side == "plus" else self.span_minus))
        margin = 2 * (high - low) / 2 ** self.steps
        return low + margin, high - margin


def predicted(trips, magnitude):
    """A trip in mV read off a straight line through the measured ones, or through zero and
    the only one; None before any."""
    known = [m for m in trips if m]
    if not known:
        return None
    first, last = min(known), max(known)
    slope = (trips[last] - trips[first]) / (last - first) if last != first else trips[last] / last
    nearest = min(known, key=lambda m: abs(m - magnitude))
    return trips[nearest] + slope * (magnitude - nearest)


def plan(pairs, trips):
    """Level searches for the pairs, narrowed about the predicted trips once a line is known."""
    searches = []
    for plus, minus in pairs:
        guess = (predicted(trips["plus"], plus), predicted(trips["minus"], minus))
        if None in guess:
            searches.append(Search(plus, minus, LEVEL_SPAN["plus"], LEVEL_SPAN["minus"], BISECTIONS))
        else:
            spans = [(1e-3 * value - NEAR_SPAN, 1e-3 * value + NEAR_SPAN) for value in guess]
            searches.append(Search(plus, minus, spans[0], spans[1], NEAR_STEPS))
    return searches


def trip_control(searches, vdd):
    parts = [TRIP_START]
    for search in searches:
        parts.append(TRIP_PAIR.format(alters=code_alters(search.plus, search.minus, vdd), plus=search.plus,
                                      minus=search.minus, lo_a=search.span_plus[0], hi_a=search.span_plus[1],
                                      lo_b=search.span_minus[0], hi_b=search.span_minus[1],
                                      bisections=search.steps))
    parts.append(".endc")
    return "\n".join(parts)


def read_trips(log, searches):
    """Trips by side and magnitude from a trip run's log; a trip at a search limit raises."""
    found = {"plus": {}, "minus": {}}
    for name, value in crossed.figures(log, [r"trip_plus_mv_c\d+", r"trip_minus_mv_c\d+"]).items():
        side = "plus" if name.startswith("trip_plus") else "minus"
        found[side][int(name.rsplit("_c", 1)[1])] = value
    for search in searches:
        for side in found:
            magnitude = getattr(search, side)
            if magnitude not in found[side]:
                raise SimulationError(f"no {side} trip printed for magnitude {magnitude}")
            low, high = search.limits(side)
            if not low < found[side][magnitude] < high:
                raise SimulationError(f"{side} trip at magnitude {magnitude} reached its search limit: "
                                      f"{found[side][magnitude]} mV")
    return found


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def bracket(trips, target):
    """The magnitudes just below and just above the target, each None where not measured."""
    below = [m for m, trip in trips.items() if trip < target]
    above = [m for m, trip in trips.items() if trip >= target]
    return (max(below) if below else None), (min(above) if above else None)


def next_codes(trips, target):
    """Magnitudes to measure next, or an empty list once two neighbours bracket the target.

    trips maps a magnitude to its trip, signed so that it rises with the
    magnitude: the -h1 side passes its trips negated."""
    if not trips:
        return [FIRST_CODE]
    below, above = bracket(trips, target)
    if below is not None and above is not None and above == below + 1:
        return []
    if below == 63:
        raise SimulationError(f"the trip at magnitude 63 is {trips[63]:.2f} mV, short of {target} mV")
    if above == 0:
        raise SimulationError(f"the trip at magnitude 0 is {trips[0]:.2f} mV, past {target} mV")

    known = sorted(trips)
    if len(known) == 1:
        slope = trips[known[0]] / known[0] if known[0] else 0.0
    else:
        first, last = known[0], known[-1]
        slope = (trips[last] - trips[first]) / (last - first)
    if slope <= 0:
        raise SimulationError(f"the trips do not rise with the code: {trips}")
    nearest = min(known, key=lambda m: abs(trips[m] - target))
    guess = round(nearest + (target - trips[nearest]) / slope)
    if below is not None and guess <= below:
        guess = below + 1
    if above is not None and guess >= above:
        guess = above - 1
    wanted = [m for m in (guess - 1, guess, guess + 1) if 0 <= m <= 63 and m not in trips]
    if not wanted:
        raise SimulationError(f"no magnitude left to try about {guess}: {trips}")
    return wanted


def nearest_code(trips, target):
    """Of the two magnitudes that bracket the target, the one whose trip lies nearer."""
    below, above = bracket(trips, target)
    if below is None or above is None or above != below + 1:
        raise SimulationError(f"no two neighbouring magnitudes bracket {target} mV: {trips}")
    return min((below, above), key=lambda m: abs(trips[m] - target))


def rising(side, trips):
    """Trips of one side signed so that they rise with the magnitude: the -h1 side negated."""
    return {m: (trip if side == "plus" else -trip) for m, trip in trips.items()}


def pair_up(plus, minus):
    """Both sides measured in the same runs; a side with fewer codes repeats its first."""
    if not plus and not minus:
        return []
    plus = plus or minus[:1]
    minus = minus or plus[:1]
    return [(p if p is not None else plus[0], m if m is not None else minus[0])
            for p, m in itertools.zip_longest(plus, minus)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Condition:
    corner: str
    wload:  float

    @property
    def name(self):
        return f"{self.corner}_w{self.wload:g}"

    @property
    def crossing(self):
        return crossed.CORNERS[self.corner]


def header(condition):
    text = crossed.header(condition.crossing)
    return text.replace(f".param wload={crossed.WLOAD}\n", f".param wload={condition.wload:g}\n")


# at most this many ngspice runs at once, set from the command line
LIMIT = Semaphore(3)

# ngspice runs of each thread, kept while the thread is inside recorded()
KEPT = local()


@dataclass(frozen=True)
class Child:
    log: Path
    cpu: float    # s, user and system time of this ngspice process alone


@contextmanager
def recorded():
    """The ngspice runs that this thread makes inside the block, in their order."""
    KEPT.runs = []
    try:
        yield KEPT.runs
    finally:
        KEPT.runs = None


def ngspice(folder, name, text):
    """Run one deck in its folder and return its log; raise on a non-zero exit or a short log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    start = time.monotonic()
    with LIMIT, log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=spiceinit(folder),
                                   stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which os.times would mix with other threads' children
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{name}.time").write_text(f"{time.monotonic() - start:.1f}\n")
    if getattr(KEPT, "runs", None) is not None:
        KEPT.runs.append(Child(log, usage.ru_utime + usage.ru_stime))
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {process.returncode}; see {log}")
    return log.read_text(errors="replace")


def solved(folder, name, text):
    """A deck's log, run once more on the sparse solver where its operating point failed under KLU.

    The operating point of mux_hold failed at ff under KLU in gmin and source
    stepping and passed with the sparse solver. ngspice may stop on it with a
    non-zero exit or go on and exit with zero, so both count. Any other
    failure stands.
    """
    try:
        log = ngspice(folder, name, text)
    except SimulationError:
        log = (folder / f"{name}.log").read_text(errors="replace")
        if OP_FAILED not in log:
            raise
    if OP_FAILED in log:
        log = ngspice(folder, f"{name}_sparse", sparse(text))
    return log


def cells(folder):
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / "build/netlists" / f"{cell}.spice").read_text() for cell in LEAVES))
    return netlist


def assemble(condition, netlist, title, *parts):
    corner = crossed.Corner(condition.name, condition.crossing.process, condition.crossing.vdd,
                            condition.crossing.temp, {}, header(condition), netlist, None)
    return deck(corner, title, *parts)


def search_codes(condition, folder):
    """The +h1 and -h1 magnitudes nearest the targets, with their trips in mV."""
    netlist = cells(folder)
    vdd = condition.crossing.vdd
    trips = {"plus": {}, "minus": {}}
    for search in range(MAX_SEARCHES):
        plus = next_codes(rising("plus", trips["plus"]), H1_MV)
        minus = next_codes(rising("minus", trips["minus"]), H1_MV)
        if not plus and not minus:
            break
        searches = plan(pair_up(plus, minus), trips)
        text = assemble(condition, netlist, f"mux_hold trips at {condition.name}", TRIP_NETLIST,
                        trip_control(searches, vdd))
        found = read_trips(ngspice(folder, f"trips_{search}", text), searches)
        for side in trips:
            trips[side].update(found[side])
    else:
        raise SimulationError(f"no bracket of {H1_MV} mV after {MAX_SEARCHES} trip runs: {trips}")
    plus = nearest_code(rising("plus", trips["plus"]), H1_MV)
    minus = nearest_code(rising("minus", trips["minus"]), H1_MV)
    return plus, trips["plus"][plus], minus, trips["minus"][minus], trips


def run_mux_hold(condition, folder, codes):
    plus, trip_plus, minus, trip_minus = codes
    netlist = cells(folder)
    given = "\n".join([f".param code_plus  = {plus}", f".param code_minus = {minus}",
                       f".param trip_plus  = {trip_plus / 1e3:.6e}", f".param trip_minus = {trip_minus / 1e3:.6e}"])
    text = assemble(condition, netlist, f"mux_hold at {condition.name}", given, crossed.body(BENCH))
    log = solved(folder, "mux_hold", text)
    found = crossed.figures(log, crossed.declared(BENCH.read_text()), crossed.MAY_FAIL["mux_hold"])
    present(found, DAC_VALID + DAC_SETTLED + ZERO, "mux_hold")
    return {name: value * 1e12 if crossed.IN_SECONDS["mux_hold"].fullmatch(name) else value
            for name, value in found.items()}


def run_aperture(condition, folder):
    """The lead of the slicer's window over its clock crossing (ps), fitted as the model fits it."""
    netlist = cells(folder)
    corner = crossed.Corner(condition.name, condition.crossing.process, condition.crossing.vdd,
                            condition.crossing.temp, {}, header(condition), netlist, folder)

    def runner(corner, title, body, name, expect_end=None):
        return checked(solved(folder, name, deck(corner, title, body)), name, folder / f"{name}.log", expect_end)

    found = aperture.measure(corner, INPUT_CM, runner=runner)
    return {f"aperture_{name}_ps": value * 1e12 for name, value in found.items()}


def run_summer(condition, folder):
    netlist = cells(folder)
    text = assemble(condition, netlist, f"summer_dac at {condition.name}", crossed.body(SUMMER_BENCH))
    log = solved(folder, "summer_dac", text)
    found = crossed.figures(log, crossed.declared(SUMMER_BENCH.read_text()), crossed.MAY_FAIL["summer_dac"])
    return present(found, SETTLING, "summer_dac")


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

# H and HB of each case, since the DAC switches on both
DAC_VALID = ("h_valid_after_sample_ps", "h_valid_rise_after_sample_ps", "stress_a_h_valid_ps", "stress_b_h_valid_ps",
             "hb_valid_rise_after_sample_ps", "hb_valid_fall_after_sample_ps", "stress_a_hb_valid_ps",
             "stress_b_hb_valid_ps")
# the DAC output on each phase's summer node, even first
DAC_SETTLED = ("dac_settled_after_sample_ps", "odd_dac_settled_after_sample_ps")
ZERO = ("overdrive_misses", "stress_decision_errors", "even_decision_errors", "odd_decision_errors")

# every h2 step of summer_dac.sp, the data steps and the select change
SETTLING = tuple(f"h2_settle_{way}_code{code}_ps" for way in ("up", "down", "select_up", "select_down")
                 for code in (31, 10))

# terms that can decide the loop
DIRECT = "direct"
SUM    = "sum"
DECIDER = {DIRECT: "DAC output settled on the summer node", SUM: "DAC inputs valid plus h2 settling"}


def present(found, names, bench):
    """The figures of a bench's log, raising where one of the names is missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{bench}: no value printed for {missing[0]}")
    return found


def h2_settling(summer):
    return max(summer[name] for name in SETTLING)


def loop(mux, summer, lead):
    """The second-tap loop (ps): the later of the DAC output settled on the summer node and the later DAC
    input plus the worst h2 settling to 95%, over every case, plus the lead of the next sample's window
    over its clock crossing."""
    dac_valid = max(mux[name] for name in DAC_VALID)
    settle = h2_settling(summer)
    direct = max(mux[name] for name in DAC_SETTLED)
    summed = dac_valid + settle
    decided = DIRECT if direct > summed else SUM
    total = max(direct, summed) + lead
    return {"dac_valid_worst_ps": dac_valid, "h2_settle_worst_ps": settle, "h2_sum_ps": summed,
            "dac_settled_worst_ps": direct, "aperture_lead_ps": lead, "h2_loop_ps": total,
            "h2_loop_slack_ps": TWO_UI_PS - total, "h2_loop_decided_by": decided}


def verdict(mux, summer, lead):
    """Loop figures and the failures that make the run fail."""
    terms = loop(mux, summer, lead)
    failures = [f"{name} = {mux[name]:g}" for name in ZERO if mux[name] != 0]
    if terms["h2_loop_ps"] > TWO_UI_PS:
        failures.append(f"h2 loop {terms['h2_loop_ps']:.1f} ps past {TWO_UI_PS} ps, decided by the "
                        f"{DECIDER[terms['h2_loop_decided_by']]}")
    return terms, failures


@dataclass
class Result:
    condition: Condition
    folder:    Path
    figures:   dict = field(default_factory=dict)
    failures:  list = field(default_factory=list)
    error:     str = ""


def run_condition(condition, top):
    folder = top / condition.name
    result = Result(condition, folder)
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            summer = pool.submit(run_summer, condition, folder / "summer_dac")
            window = pool.submit(run_aperture, condition, folder / "aperture")
            plus, trip_plus, minus, trip_minus, trips = search_codes(condition, folder / "trips")
            mux = run_mux_hold(condition, folder / "mux_hold", (plus, trip_plus, minus, trip_minus))
            summer, window = summer.result(), window.result()
        terms, result.failures = verdict(mux, summer, window["aperture_lead_ps"])
        result.figures = {"code_plus": plus, "trip_plus_mv": trip_plus, "code_minus": -minus,
                          "trip_minus_mv": trip_minus, **mux, **window, **terms,
                          **{name: value for name, value in summer.items() if name.startswith("h2_settle")},
                          "trips_searched": {side: {str(m): t for m, t in sorted(found.items())}
                                             for side, found in trips.items()}}
    except (OSError, ValueError, SimulationError, FitError) as error:
        result.error = str(error)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").write_text(json.dumps({"figures": result.figures, "failures": result.failures,
                                                     "error": result.error}, indent=1) + "\n")
    return result


def parse_condition(text):
    corner, _, wload = text.partition(":")
    if corner not in crossed.CORNERS:
        raise argparse.ArgumentTypeError(f"unknown corner {corner}")
    try:
        return Condition(corner, float(wload or 1))
    except ValueError:
        raise argparse.ArgumentTypeError(f"wire load {wload} is not a number") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("conditions", nargs="+", type=parse_condition, help="corner:wload, such as ss:2")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/mux_hold")
    parser.add_argument("--jobs", type=int, default=3, choices=range(1, 9))
    options = parser.parse_args()
    global LIMIT
    LIMIT = Semaphore(options.jobs)
    top = options.folder.resolve()
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

    with ThreadPoolExecutor(max_workers=len(options.conditions)) as pool:
        results = list(pool.map(lambda condition: run_condition(condition, top), options.conditions))

    failed = False
    for result in results:
        print(f"# {result.condition.name}  {result.folder}")
        if result.error:
            print(f"ERROR {result.condition.name}: {result.error}")
            failed = True
            continue
        for name, value in result.figures.items():
            if isinstance(value, str):
                print(f"{result.condition.name}.{name} = {value}")
            elif not isinstance(value, dict):
                print(f"{result.condition.name}.{name} = {value:.6g}")
        print(f"# {result.condition.name}  loop decided by the {DECIDER[result.figures['h2_loop_decided_by']]}")
        for failure in result.failures:
            print(f"ERROR {result.condition.name}: {failure}")
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
