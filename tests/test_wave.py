# ============================================================================
# test_wave.py   Tests of waveform reading and timing measurements
# ============================================================================

import math

import numpy as np
import pytest

from measure.wave import (WaveformError, crossing_after, crossings, delay, launch_delays, logic_levels,
                          peak_to_peak, read_wrdata, sample)

FREQUENCY = 1e9
PERIOD    = 1 / FREQUENCY


def ngspice_row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def write_wrdata(path, t, columns, single=False, header=None):
    """Write columns the way ngspice wrdata does, optionally with wr_vecnames."""
    with open(path, "w") as handle:
        if header is not None:
            handle.write(" " + "".join(f"{name:<16}" for name in header) + "\n")
        for k in range(len(t)):
            if single:
                row = [t[k]] + [column[k] for column in columns]
            else:
                row = [value for column in columns for value in (t[k], column[k])]
            handle.write(ngspice_row(row))
    return path


@pytest.fixture
def three_vectors():
    t = np.linspace(0, 2e-9, 201)
    a = 0.35 + 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    b = np.linspace(-0.2, 0.5, t.size)
    i = -1e-3 * (1 + 0.5 * np.cos(2 * np.pi * FREQUENCY * t))
    return t, [a, b, i]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_pairs(tmp_path, three_vectors):
    t, columns = three_vectors
    path = write_wrdata(tmp_path / "pairs.txt", t, columns)
    wave = read_wrdata(path, ["a", "b", "i"])
    assert set(wave) == {"t", "a", "b", "i"}
    assert np.allclose(wave["t"], t, rtol=1e-8, atol=0)
    for name, column in zip("abi", columns):
        assert np.allclose(wave[name], column, rtol=1e-7, atol=1e-15)


def test_read_single_scale(tmp_path, three_vectors):
    t, columns = three_vectors
    path = write_wrdata(tmp_path / "single.txt", t, columns, single=True)
    wave = read_wrdata(path, ["a", "b", "i"])
    assert np.allclose(wave["b"], columns[1], rtol=1e-7)
    assert np.allclose(wave["i"], columns[2], rtol=1e-7)
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, ["a", "b", "i"], layout="pairs")


def test_read_vector_name_header(tmp_path, three_vectors):
    t, columns = three_vectors
    single = write_wrdata(tmp_path / "single.txt", t, columns, single=True,
                          header=["time", "v(a)", "v(b)", "i(v2)"])
    wave = read_wrdata(single, ["v(a)", "v(b)", "i(v2)"])
    assert np.allclose(wave["i(v2)"], columns[2], rtol=1e-7)

    pairs = write_wrdata(tmp_path / "pairs.txt", t, columns[:2],
                         header=["time", "v(a)", "time", "v(b)"])
    wave = read_wrdata(pairs, ["v(a)", "v(b)"])
    assert np.allclose(wave["v(b)"], columns[1], rtol=1e-7)

    # header order must match the names
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(pairs, ["v(b)", "v(a)"])


def test_read_keeps_equal_time_stamps(tmp_path):
    t = np.array([0.0, 1e-12, 1e-12, 2e-12])
    path = write_wrdata(tmp_path / "equal.txt", t, [np.array([0.0, 0.1, 0.2, 0.3])])
    assert read_wrdata(path, ["v"])["t"].size == 4


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text, message", [
    ("",                                           "empty"),
    ("\n\n",                                       "empty"),
    (" 0.0 0.1 0.0 0.2 \n 1e-12 0.1 1e-12 oops \n", "numeric"),
    (" 0.0 0.1 0.0 0.2 \n 1e-12 0.1 1e-12 \n",      "numeric"),
    (" 0.0 0.1 0.0 0.2 \n 1e-12 nan 1e-12 0.3 \n",  "NaN"),
    (" 0.0 0.1 0.0 0.2 \n 1e-12 0.1 1e-12 inf \n",  "NaN"),
    (" 0.0 0.1 0.0 0.2 \n-1e-12 0.1 -1e-12 0.3 \n", "backwards"),
    (" 0.0 0.1 0.0 0.2 \n",                         "two points"),
    (" 0.0 0.1 0.0 0.2 \n 1e-12 0.1 2e-12 0.3 \n",  "differs"),
    (" 0.0 0.1 \n 1e-12 0.2 \n",                    "columns"),
    ("Index time v(a) v(b)\n 0 0.0 0.1 0.2 \n",      "numeric"),
    ("time v(x) time v(y)\n 0.0 0.1 0.0 0.2 \n",     "header"),
    (" time a b\n",                                  "no data"),
])
def test_read_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, ["a", "b"])


def test_read_bad_names(tmp_path, three_vectors):
    t, columns = three_vectors
    path = write_wrdata(tmp_path / "pairs.txt", t, columns[:2])
    for names in ([], ["a", "a"], ["t", "b"]):
        with pytest.raises(WaveformError):
            read_wrdata(path, names)


# ----------------------------------------------------------------------------
# Crossings and delay
# ----------------------------------------------------------------------------

def sine(points=4001, periods=3, amplitude=0.2):
    t = np.linspace(0, periods * PERIOD, points)
    return t, amplitude * np.sin(2 * np.pi * FREQUENCY * t)


def test_sine_crossings_by_edge():
    t, v = sine()
    tolerance = 1e-4 * PERIOD

    # half amplitude: rising at T/12, falling at 5T/12 of each period
    rise = crossings(t, v, 0.1, "rise")
    fall = crossings(t, v, 0.1, "fall")
    assert rise.size == 3 and fall.size == 3
    assert np.allclose(rise, (np.arange(3) + 1 / 12) * PERIOD, atol=tolerance, rtol=0)
    assert np.allclose(fall, (np.arange(3) + 5 / 12) * PERIOD, atol=tolerance, rtol=0)

    both = crossings(t, v, 0.1, "both")
    assert np.allclose(both, np.sort(np.concatenate((rise, fall))), atol=0, rtol=0)

    # negative level: rising at 11T/12, falling at 7T/12
    assert math.isclose(crossings(t, v, -0.1, "rise")[0], 11 / 12 * PERIOD, abs_tol=tolerance)
    assert math.isclose(crossings(t, v, -0.1, "fall")[0], 7 / 12 * PERIOD, abs_tol=tolerance)


def test_ramp_crossing_is_exact_on_coarse_points():
    t = np.array([0.0, 3e-12, 7e-12, 20e-12])
    v = 0.05e12 * t
    assert math.isclose(crossings(t, v, 0.35, "rise")[0], 7e-12, rel_tol=1e-12)
    assert math.isclose(crossings(t, v, 0.5, "rise")[0], 10e-12, rel_tol=1e-12)
    assert crossings(t, v, 0.5, "fall").size == 0
    assert math.isclose(crossings(t, -v, -0.5, "fall")[0], 10e-12, rel_tol=1e-12)


def test_level_on_a_point_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(crossings(t, v, 0.5, "fall")) == [3.0]


def square(delay_s=0.0, rise_s=20e-12, bit=100e-12, high=0.7):
    """Trapezoid square wave starting low, first rising edge at 50 ps + delay."""
    edges = [50e-12 + delay_s + k * bit for k in range(6)]
    t, v = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        t += [edge, edge + rise_s]
        v += [level, high - level]
        level = high - level
    t.append(700e-12)
    v.append(level)
    return np.array(t), np.array(v)


def test_square_edges_at_midpoint():
    t, v = square()
    assert np.allclose(crossings(t, v, 0.35, "rise"), [60e-12, 260e-12, 460e-12], rtol=1e-12)
    assert np.allclose(crossings(t, v, 0.35, "fall"), [160e-12, 360e-12, 560e-12], rtol=1e-12)


def test_delay_between_signals():
    t = np.linspace(0, 700e-12, 7001)
    ta, a = square()
    tb, b = square(delay_s=13e-12)
    a, b = np.interp(t, ta, a), np.interp(t, tb, b)

    assert math.isclose(delay(t, a, b, 0.35), 13e-12, abs_tol=1e-15)
    assert math.isclose(delay(t, a, b, 0.35, edge_a="fall"), 13e-12, abs_tol=1e-15)

    # a falling b after a rising a, one bit later
    assert math.isclose(delay(t, a, b, 0.35, edge_b="fall"), 113e-12, abs_tol=1e-15)

    # b's crossing before the reference is skipped
    assert math.isclose(delay(t, b, a, 0.35), 187e-12, abs_tol=1e-15)

    # reference from a later time
    assert math.isclose(crossing_after(t, a, 0.35, "rise", after=100e-12), 260e-12, abs_tol=1e-15)
    assert math.isclose(delay(t, a, b, 0.35, after=100e-12), 13e-12, abs_tol=1e-15)

    with pytest.raises(WaveformError, match="no rise crossing"):
        delay(t, a, b, 0.35, after=600e-12)
    with pytest.raises(WaveformError, match="no rise crossing"):
        delay(t, a, b, 0.35, level_b=0.9)


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2],           [0, 1, 0],            "up"),
    ([0, 1, 2],           [0, 1],               "rise"),
    ([0, 2, 1],           [0, 1, 0],            "rise"),
    ([0, 1, 2],           [0, float("nan"), 0], "rise"),
    ([0],                 [0],                  "rise"),
    ([[0, 1], [2, 3]],    [[0, 1], [0, 1]],     "rise"),
])
def test_crossings_garbled(t, v, edge):
    with pytest.raises(WaveformError):
        crossings(np.array(t, dtype=float), np.array(v, dtype=float), 0.5, edge)


def edges_wave(t, edges, start=0.0, rise=4e-12):
    """0 / 0.7 V wave that toggles at each edge time with a linear ramp of rise."""
    v = np.full(t.shape, start)
    level = start
    for edge in edges:
        target = 0.7 - level
        ramp = np.clip((t - edge + rise / 2) / rise, 0, 1)
        v = v + (target - level) * ramp
        level = target
    return v


def test_launch_delays_known_answer_both_orders():
    t = np.linspace(0, 2e-9, 20001)
    clock = edges_wave(t, [100e-12, 400e-12, 700e-12, 1000e-12, 1300e-12, 1600e-12])
    early = edges_wave(t, [130e-12, 730e-12, 1330e-12])
    late = edges_wave(t, [150e-12, 755e-12, 1345e-12])
    for outputs in ((early, late), (late, early)):
        shortest, longest = launch_delays(t, clock, outputs, 0.35, after=0)
        assert math.isclose(shortest, 30e-12, abs_tol=0.05e-12)
        assert math.isclose(longest, 55e-12, abs_tol=0.05e-12)


def test_launch_delays_time_from_the_rising_edge():
    # an output that moves 30 ps after each falling clock edge is 330 ps
    # after the rising one, which a swapped clock edge would hide
    t = np.linspace(0, 2e-9, 20001)
    clock = edges_wave(t, [100e-12, 400e-12, 700e-12, 1000e-12])
    output = edges_wave(t, [430e-12, 1030e-12])
    shortest, longest = launch_delays(t, clock, [output], 0.35, after=0)
    assert math.isclose(shortest, 330e-12, abs_tol=0.05e-12)
    assert math.isclose(longest, 330e-12, abs_tol=0.05e-12)


def test_launch_delays_skip_edges_before_after():
    t = np.linspace(0, 2e-9, 20001)
    clock = edges_wave(t, [100e-12, 400e-12, 700e-12, 1000e-12])
    output = edges_wave(t, [190e-12, 730e-12])
    assert launch_delays(t, clock, [output], 0.35, after=0)[1] > 89e-12
    shortest, longest = launch_delays(t, clock, [output], 0.35, after=500e-12)
    assert math.isclose(shortest, 30e-12, abs_tol=0.05e-12) and math.isclose(longest, 30e-12, abs_tol=0.05e-12)


def test_launch_delays_garbled():
    t = np.linspace(0, 2e-9, 20001)
    clock = edges_wave(t, [400e-12, 1000e-12])
    with pytest.raises(WaveformError, match="before any rising clock edge"):
        launch_delays(t, clock, [edges_wave(t, [200e-12])], 0.35, after=0)
    with pytest.raises(WaveformError, match="no output edge"):
        launch_delays(t, clock, [np.zeros_like(t)], 0.35, after=0)
    with pytest.raises(WaveformError, match="no output edge"):
        launch_delays(t, clock, [], 0.35, after=0)
    with pytest.raises(WaveformError):
        launch_delays(t, clock, [np.full(t.size + 1, 0.1)], 0.35, after=0)


@pytest.mark.parametrize("start", [0.0, 0.7])
def test_logic_levels_known_answer_both_starts(start):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([start, 0.7 - start, 0.7 - start, start, start])
    first, times, levels = logic_levels(t, v, 0.35)
    assert first == (1 if start else 0)
    assert np.allclose(times, [0.5e-9, 2.5e-9], rtol=1e-12)
    assert list(levels) == ([0, 1] if start else [1, 0])


def test_logic_levels_match_the_crossings():
    t, v = square()
    _, times, levels = logic_levels(t, v, 0.35)
    assert np.allclose(times[levels == 1], crossings(t, v, 0.35, "rise"), rtol=1e-12)
    assert np.allclose(times[levels == 0], crossings(t, v, 0.35, "fall"), rtol=1e-12)


def test_logic_levels_at_the_threshold_is_zero():
    first, times, levels = logic_levels(np.array([0.0, 1.0, 2.0]), np.array([0.35, 0.35, 0.5]), 0.35)
    assert first == 0 and np.allclose(times, [1.0]) and list(levels) == [1]


@pytest.mark.parametrize("t, v, level", [
    ([0, 1, 2], [0, 1],               0.5),
    ([0, 2, 1], [0, 1, 0],            0.5),
    ([0, 1, 2], [0, float("nan"), 0], 0.5),
    ([0, 1, 2], [0, 1, 0],            float("nan")),
])
def test_logic_levels_garbled(t, v, level):
    with pytest.raises(WaveformError):
        logic_levels(np.array(t, dtype=float), np.array(v, dtype=float), level)


# ----------------------------------------------------------------------------
# Sampling and amplitude
# ----------------------------------------------------------------------------

def test_sample_sine():
    t, v = sine()
    instants = np.array([0.25, 0.75, 1.125]) * PERIOD
    expected = 0.2 * np.sin(2 * np.pi * FREQUENCY * instants)
    assert np.allclose(sample(t, v, instants), expected, atol=1e-6, rtol=0)

    with pytest.raises(WaveformError, match="outside"):
        sample(t, v, [-1e-12])
    with pytest.raises(WaveformError, match="outside"):
        sample(t, v, [3.01 * PERIOD])
    with pytest.raises(WaveformError):
        sample(t, v, [float("nan")])
    with pytest.raises(WaveformError):
        sample(t, v, [])


def test_peak_to_peak():
    t, v = sine()
    # amplitude 0.2 gives 0.4 peak to peak
    assert math.isclose(peak_to_peak(t, v, 0, PERIOD), 0.4, rel_tol=1e-5)

    # partial window of a ramp uses interpolated end points
    ramp_t = np.array([0.0, 10e-12, 20e-12])
    ramp_v = np.array([0.0, 0.1, 0.2])
    assert math.isclose(peak_to_peak(ramp_t, ramp_v, 2.5e-12, 7.5e-12), 0.05, rel_tol=1e-12)

    with pytest.raises(WaveformError, match="outside"):
        peak_to_peak(t, v, -1e-12, PERIOD)
    with pytest.raises(WaveformError, match="outside"):
        peak_to_peak(t, v, 0, 4 * PERIOD)
    with pytest.raises(WaveformError, match="empty"):
        peak_to_peak(t, v, PERIOD, PERIOD)
