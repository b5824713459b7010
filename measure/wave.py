# ============================================================================
# wave.py   ngspice waveform reading and timing measurements
# ============================================================================

import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


class WaveformError(ValueError):
    """A waveform file or array that can't be measured."""


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names, layout="auto"):
    """Read an ngspice wrdata file into {'t': time, name: values, ...}.

    names are the vectors in the order given to wrdata. layout is "pairs"
    (a time column before every vector, the default of wrdata), "single"
    (one time column, set wr_singlescale) or "auto". A header line written
    under set wr_vecnames is accepted only when it names the same vectors.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError("no vector names given")
    if len(set(name.lower() for name in names)) != len(names) or "t" in names:
        raise WaveformError(f"vector names must be unique and not 't': {names}")
    if layout not in ("auto", "pairs", "single"):
        raise WaveformError(f"unknown layout {layout!r}")
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")

    first, line_number = None, 0
    with path.open() as handle:
        for line_number, line in enumerate(handle, start=1):
            first = line.split()
            if first:
                break
    if not first:
        raise WaveformError(f"{path}: empty file")

    # optional vector-name header
    header = None
    if first[0].lower() == "time":
        header = [token.lower() for token in first]
        layout = _layout_from_header(path, header, names, layout)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2, skiprows=line_number if header else 0)
    except ValueError as error:
        raise WaveformError(f"{path}: not a numeric wrdata file ({error})") from None
    if data.size == 0:
        raise WaveformError(f"{path}: no data rows")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise WaveformError(f"{path}: NaN or infinite value in data row {row}")

    # column layout
    count = len(names)
    columns = data.shape[1]
    if layout == "auto":
        if columns == 2 * count:
            layout = "pairs"
        elif columns == count + 1:
            layout = "single"
    expected = {"pairs": 2 * count, "single": count + 1}.get(layout)
    if columns != expected:
        raise WaveformError(
            f"{path}: {columns} columns for {count} vectors "
            f"(expected {2 * count} as pairs or {count + 1} with one time column)")

    if layout == "pairs":
        t = data[:, 0]
        for k in range(1, count):
            if not np.array_equal(data[:, 2 * k], t):
                raise WaveformError(f"{path}: time column of {names[k]} differs from {names[0]}")
        values = [data[:, 2 * k + 1] for k in range(count)]
    else:
        t = data[:, 0]
        values = [data[:, k + 1] for k in range(count)]

    check_time(t, source=str(path))
    result = {"t": t.copy()}
    for name, column in zip(names, values):
        result[name] = column.copy()
    return result


def _layout_from_header(path, header, names, layout):
    wanted = [name.lower() for name in names]
    if header == ["time"] + wanted:
        found = "single"
    elif header == [token for name in wanted for token in ("time", name)]:
        found = "pairs"
    else:
        raise WaveformError(f"{path}: header {header} does not name the vectors {names}")
    if len(names) == 1:
        return layout if layout != "auto" else "pairs"
    if layout not in ("auto", found):
        raise WaveformError(f"{path}: header is laid out as {found}, not {layout}")
    return found


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_time(t, source="time axis"):
    """Raise unless t is a finite, non-decreasing axis of at least two points.

    Equal neighbours are allowed because wrdata prints nine significant
    digits, which can round two close time steps of a long run to one value.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise WaveformError(f"{source}: need a 1-D time axis of at least two points")
    if not np.all(np.isfinite(t)):
        raise WaveformError(f"{source}: NaN or infinite time")
    steps = np.diff(t)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise WaveformError(f"{source}: time goes backwards at point {row} ({t[row - 1]:.9g} s to {t[row]:.9g} s)")
    if t[-1] <= t[0]:
        raise WaveformError(f"{source}: time axis spans no time")
    return t


def _wave(t, v):
    t = check_time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise WaveformError(f"signal has shape {v.shape}, time axis {t.shape}")
    if not np.all(np.isfinite(v)):
        raise WaveformError("NaN or infinite signal value")
    return t, v


def _check_edge(edge):
    if edge not in EDGES:
        raise WaveformError(f"edge must be one of {EDGES}, not {edge!r}")


def _check_window(t, t0, t1):
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise WaveformError(f"window {t0:.9g} s to {t1:.9g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise WaveformError(
            f"window {t0:.9g} s to {t1:.9g} s lies outside the data ({t[0]:.9g} s to {t[-1]:.9g} s)")


# ----------------------------------------------------------------------------
# Crossings and delay
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between points.

    A point exactly at level counts as above it, so a crossing that lands on
    a point is returned at that point for either edge.
    """
    t, v = _wave(t, v)
    _check_edge(edge)
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing_after(t, v, level, edge="rise", after=None):
    """First crossing of level at or after the time after (default the start)."""
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" at or after {after:.9g} s"
        raise WaveformError(f"no {edge} crossing of {level:.6g}{where}")
    return float(times[0])


def delay(t, a, b, level_a, level_b=None, edge_a="rise", edge_b=None, after=None):
    """Time from a crossing of a to the first crossing of b at or after it.

    The reference is the first edge_a crossing of a at level_a at or after
    the time after. level_b and edge_b default to those of a.
    """
    level_b = level_a if level_b is None else level_b
    edge_b = edge_a if edge_b is None else edge_b
    start = crossing_after(t, a, level_a, edge_a, after)
    return crossing_after(t, b, level_b, edge_b, start) - start


def launch_delays(t, clock, outputs, level, after):
    """Shortest and longest time from a rising clock edge to an output edge that follows it.

    Every edge of every output at or after the time after is timed from the
    last rising clock crossing before it, each at level. An output edge with
    no clock edge before it, or no output edge at all, raises.
    """
    edges = crossings(t, clock, level, "rise")
    found = []
    for output in outputs:
        times = crossings(t, output, level, "both")
        found.append(times[times >= after])
    launched = np.concatenate(found) if found else np.array([])
    if launched.size == 0:
        raise WaveformError(f"no output edge at or after {after:.9g} s")
    previous = np.searchsorted(edges, launched, side="right") - 1
    if np.any(previous < 0):
        first = launched[previous < 0].min()
        raise WaveformError(f"an output edge at {first:.9g} s comes before any rising clock edge")
    delays = launched - edges[previous]
    return float(delays.min()), float(delays.max())


def logic_levels(t, v, level):
    """v as a logic signal: its level at the first point, then each change.

    A value above level is a one and any other a zero, as in an XSPICE
    adc_bridge whose two thresholds are both level. Returns the first level
    (0 or 1) and the times of the changes with the level after each, the
    times interpolated linearly between points.
    """
    t, v = _wave(t, v)
    if not np.isfinite(level):
        raise WaveformError(f"threshold must be finite, not {level!r}")
    high = v > level
    index = np.flatnonzero(high[:-1] != high[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return int(high[0]), times, high[index + 1].astype(int)


# ----------------------------------------------------------------------------
# Sampling and amplitude
# ----------------------------------------------------------------------------

def sample(t, v, instants):
    """Values of v at the given instants, linearly interpolated."""
    t, v = _wave(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise WaveformError("no sampling instants")
    if not np.all(np.isfinite(instants)):
        raise WaveformError("NaN or infinite sampling instant")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise WaveformError(
            f"sampling instants {instants.min():.9g} s to {instants.max():.9g} s "
            f"outside the data ({t[0]:.9g} s to {t[-1]:.9g} s)")
    return np.interp(instants, t, v)


def window(t, v, t0, t1):
    """The points of v within t0..t1, with interpolated end points."""
    t, v = _wave(t, v)
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, v)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([ends[0]], v[inside], [ends[1]]))
    return times, values


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak of v over t0..t1, in the unit of v."""
    _, values = window(t, v, t0, t1)
    return float(values.max() - values.min())
