# ============================================================================
# flow_reports.py   figures read from the OpenROAD flow's reports
# ============================================================================

import json
import re
import shlex
from pathlib import Path

CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    """A flow report that is missing, empty or can't be read."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{path}: empty report")
    return text


def _number(token, path, line):
    try:
        return float(token)
    except ValueError:
        raise FlowReportError(f"{path}: can't read {token!r} in {line!r}") from None


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

HEADING     = re.compile(r"^finish (\S+) report_checks -path_delay (max|min)\s*$")
GROUP_ROW   = re.compile(r"^(\S+)\s+(\S+)\s*$")


def corner_slacks(path):
    """Worst slack (ps) of each corner and check, {corner: {"max": s, "min": s}}.

    Each section of the report is one report_checks -format slack_only with
    one corner loaded, a table of path groups, and its worst slack is the
    least over the groups.
    """
    text = _text(path)
    slacks = {}
    section = None
    rows = []

    def close():
        if section is None:
            return
        if not rows:
            raise FlowReportError(f"{path}: no path group under {section}")
        delay, corner = section
        if delay in slacks.setdefault(corner, {}):
            raise FlowReportError(f"{path}: {delay} of corner {corner} reported twice")
        slacks[corner][delay] = min(rows)

    in_table = False
    for line in text.splitlines():
        heading = HEADING.match(line.strip())
        if heading:
            close()
            section = heading.group(2), heading.group(1)
            rows = []
            in_table = False
            continue
        stripped = line.strip()
        if not stripped or set(stripped) <= set("=-"):
            continue
        if section is None:
            raise FlowReportError(f"{path}: line before any section: {line!r}")
        if stripped.split() == ["Group", "Slack"]:
            in_table = True
            continue
        row = GROUP_ROW.match(stripped)
        if not in_table or not row:
            raise FlowReportError(f"{path}: unread line under {section}: {line!r}")
        rows.append(_number(row.group(2), path, line))
    close()
    return slacks


def worst_slacks(path, corners=CORNERS):
    """Worst setup and hold slack (ps) over the corners, each of which must be there."""
    slacks = corner_slacks(path)
    for corner in corners:
        for delay in ("max", "min"):
            if delay not in slacks.get(corner, {}):
                raise FlowReportError(f"{path}: no {delay} slack for corner {corner}")
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold


# ----------------------------------------------------------------------------
# Timing derate
# ----------------------------------------------------------------------------

DELAY_KINDS = ("cell_delay", "net_delay")
PATH_KINDS  = ("clock", "data")
EDGES       = ("rise", "fall")


def _commands(text):
    """SDC commands with continuations joined, comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            yield line


def derate_percent(path):
    """Least timing derate (%) on cell and net delays, early and late, in an SDC.

    OpenSTA's set_timing_derate with no -cell_delay, -net_delay or
    -cell_check covers cell and net delays, and with neither -clock nor
    -data both kinds of path. A kind with no derate reads 0, and one set the
    wrong way (early above 1, late below) reads below 0. Derates on named
    objects count too, so one smaller than the global derate lowers the figure.
    """
    text = _text(path)
    factors = {(delay, kind, edge, side): 1.0
               for delay in DELAY_KINDS for kind in PATH_KINDS for edge in EDGES
               for side in ("early", "late")}
    objects = []

    for line in _commands(text):
        if not line.startswith("set_timing_derate"):
            continue
        # Objects come last, so a bracketed list is read as one named object
        head, bracket, _ = line.partition("[")
        try:
            words = shlex.split(head)[1:] + (["OBJECTS"] if bracket else [])
        except ValueError:
            raise FlowReportError(f"{path}: can't split {line!r}") from None
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        unknown = flags - {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                           "-cell_delay", "-net_delay", "-cell_check"}
        if unknown or not values:
            raise FlowReportError(f"{path}: unread derate {line!r}")
        factor = _number(values[0], path, line)
        named = values[1:]

        if "-cell_check" in flags and not flags & {"-cell_delay", "-net_delay"}:
            continue
        delays = [d for d in DELAY_KINDS if f"-{d}" in flags] or list(DELAY_KINDS)
        kinds = [k for k in PATH_KINDS if f"-{k}" in flags] or list(PATH_KINDS)
        edges = [e for e in EDGES if f"-{e}" in flags] or list(EDGES)
        sides = [s for s in ("early", "late") if f"-{s}" in flags] or ["early", "late"]
        for key in ((d, k, e, s) for d in delays for k in kinds for e in edges for s in sides):
            if named:
                objects.append((key, factor))
            else:
                factors[key] = factor

    def percent(key, factor):
        return 100.0 * ((1.0 - factor) if key[3] == "early" else (factor - 1.0))

    terms = [percent(key, factor) for key, factor in factors.items()]
    terms += [percent(key, factor) for key, factor in objects]
    return round(min(terms), 6)


# ----------------------------------------------------------------------------
# Routing and design metrics
# ----------------------------------------------------------------------------

def _metrics(path):
    text = _text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def _metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: metric {key} is {value!r}")
    return value


def route_violations(path):
    """DRC and antenna violations left after detailed routing, from its metrics.

    The antenna count is the nets that check_antennas finds after the last
    detailed route, which the DRC count leaves out.
    """
    metrics = _metrics(path)
    drc = _metric(metrics, "detailedroute__route__drc_errors", path)
    antenna = _metric(metrics, "detailedroute__antenna__violating__nets", path)
    for name, value in (("DRC", drc), ("antenna", antenna)):
        if value < 0 or value != int(value):
            raise FlowReportError(f"{path}: {name} count {value!r}")
    return int(drc), int(antenna)


def design_size(path):
    """Standard cell count and core area (um2) of the finished block."""
    metrics = _metrics(path)
    cells = _metric(metrics, "finish__design__instance__count__stdcell", path)
    area = _metric(metrics, "finish__design__core__area", path)
    if cells <= 0 or area <= 0:
        raise FlowReportError(f"{path}: {cells} cells on {area} um2")
    return int(cells), float(area)
