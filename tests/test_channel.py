# ============================================================================
# test_channel.py   Tests of the channel pulse check and bench stimulus
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.channel import (EDGE, UNIT, ChannelError, PulseComparison, compare_pulse,
                             pulse_from_response, read_pulse, read_response)
from measure.prbs import prbs7
from measure.stimulus import (StimulusError, nrz_levels, pattern_points, pwl_card,
                              write_prbs7_pwl)

ROOT       = Path(__file__).resolve().parent.parent
PULSE_DECK = ROOT / "tests" / "cases" / "channel_pulse.sp"
START      = 1e-9      # first edge of the pulse in the deck
TIME_TOL   = 1e-12     # peak time, simulated against S21
SHARE      = 0.01      # peak and cursors, share of the reference peak


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the channel check can't run")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    return run.stdout + run.stderr


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{x: .8e}" for x in row) + "\n" for row in rows))


# ----------------------------------------------------------------------------
# Known answers of the FFT reference
# ----------------------------------------------------------------------------

def rc_pulse(t, delay, tau, width=UNIT, edge=EDGE, start=START):
    """Trapezoid pulse through a delay and a one-pole RC, in closed form."""
    def ramp(x):
        x = np.maximum(x, 0.0)
        return (x - tau * (1 - np.exp(-x / tau))) / edge
    x = t - start - delay
    return ramp(x) - ramp(x - edge) - ramp(x - width) + ramp(x - width - edge)


def rc_response(f, delay, tau):
    return np.exp(-2j * np.pi * f * delay) / (1 + 2j * np.pi * f * tau)


@pytest.fixture
def rc_case():
    f = np.arange(1, 20001) * 20e6
    delay, tau = 2e-9, 15e-12
    t = np.arange(0, 10e-9, 0.5e-12)
    return f, rc_response(f, delay, tau), t, rc_pulse(t, delay, tau)


def test_delay_and_gain_give_the_trapezoid():
    f = np.arange(1, 20001) * 20e6
    h = 0.3 * np.exp(-2j * np.pi * f * 2e-9)
    t, y = pulse_from_response(f, h, start=START)
    top = START + 2e-9 + EDGE + 20e-12
    assert np.interp(top, t, y) == pytest.approx(0.3, rel=2e-3)
    assert np.interp(START + 2e-9 + EDGE / 2, t, y) == pytest.approx(0.15, rel=5e-3)
    assert abs(np.interp(START + 2e-9 - 30e-12, t, y)) < 1e-3
    assert abs(np.interp(START + 2e-9 + UNIT + EDGE + 30e-12, t, y)) < 1e-3


def test_negative_gain_gives_a_negative_pulse():
    f = np.arange(1, 20001) * 20e6
    h = -0.3 * np.exp(-2j * np.pi * f * 2e-9)
    t, y = pulse_from_response(f, h, start=START)
    assert np.interp(START + 2e-9 + 40e-12, t, y) == pytest.approx(-0.3, rel=2e-3)


def test_rc_pulse_agrees_with_closed_form(rc_case):
    f, h, t, v = rc_case
    result = compare_pulse(f, h, t, v, start=START)
    assert result.agrees(TIME_TOL, SHARE)
    assert abs(result.peak_value_error) < 1e-3 * result.reference_peak_value
    assert result.cursor_offsets == (-1, 0, 1, 2, 3, 4)


def test_rc_pulse_doubled_fails(rc_case):
    f, h, t, v = rc_case
    result = compare_pulse(f, h, t, 2 * v, start=START)
    assert not result.agrees(TIME_TOL, SHARE)
    assert result.peak_value_error == pytest.approx(result.reference_peak_value, rel=0.01)


def test_rc_pulse_inverted_fails(rc_case):
    f, h, t, v = rc_case
    assert not compare_pulse(f, h, t, -v, start=START).agrees(TIME_TOL, SHARE)


def test_rc_pulse_late_fails(rc_case):
    f, h, t, v = rc_case
    late = np.interp(t - 5e-12, t, v)
    result = compare_pulse(f, h, t, late, start=START)
    assert not result.agrees(TIME_TOL, SHARE)
    assert result.peak_time_error == pytest.approx(5e-12, abs=0.5e-12)


def test_worst_cursor_error_either_order():
    base = dict(peak_time=0.0, peak_value=1.0, reference_peak_time=0.0,
                reference_peak_value=1.0, cursor_offsets=(0, 1))
    first = PulseComparison(cursors=(1.1, 0.2), reference_cursors=(1.0, 0.5), **base)
    second = PulseComparison(cursors=(0.7, 0.6), reference_cursors=(1.0, 0.5), **base)
    assert first.worst_cursor_error == pytest.approx(-0.3)
    assert second.worst_cursor_error == pytest.approx(-0.3)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(ChannelError):
        read_response(tmp_path / "channel_response.out")
    with pytest.raises(ChannelError):
        read_pulse(tmp_path / "channel_pulse.out")


def test_error_text_raises(tmp_path):
    path = tmp_path / "channel_response.out"
    path.write_text("Error: no such vector h\n")
    with pytest.raises(ChannelError):
        read_response(path)


def test_missing_column_raises(tmp_path):
    path = tmp_path / "channel_response.out"
    write_rows(path, [(k * 1e7, 0.1) for k in range(1, 40)])
    with pytest.raises(ChannelError):
        read_response(path)


def test_uneven_grid_raises(tmp_path):
    path = tmp_path / "channel_response.out"
    write_rows(path, [(k * 1e7 + (3e5 if k == 7 else 0), 0.1, 0.0) for k in range(1, 40)])
    with pytest.raises(ChannelError):
        read_response(path)


def test_grid_not_from_its_step_raises(tmp_path):
    path = tmp_path / "channel_response.out"
    write_rows(path, [(k * 1e7, 0.1, 0.0) for k in range(5, 45)])
    with pytest.raises(ChannelError):
        read_response(path)


def test_nan_in_pulse_raises(tmp_path):
    path = tmp_path / "channel_pulse.out"
    path.write_text(" 0.0 0.0\n 1e-12 nan\n 2e-12 0.0\n")
    with pytest.raises(ChannelError):
        read_pulse(path)


def test_pulse_past_the_fft_window_raises(rc_case):
    f, h, _, _ = rc_case
    t = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(ChannelError):
        compare_pulse(f, h, t, np.zeros_like(t), start=START)


# ----------------------------------------------------------------------------
# Channel in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    log = run_ngspice(PULSE_DECK, folder)
    try:
        f, h = read_response(folder / "channel_response.out")
        t, v = read_pulse(folder / "channel_pulse.out")
    except ChannelError as error:
        pytest.fail(f"{error}\n{log[-3000:]}")
    if t[-1] < 14e-9 * (1 - 1e-6):
        pytest.fail(f"transient ended at {t[-1]:.4g} s\n{log[-3000:]}")
    return f, h, t, v


def test_transient_pulse_matches_s21(channel_run):
    f, h, t, v = channel_run
    result = compare_pulse(f, h, t, v, start=START)
    assert result.agrees(TIME_TOL, SHARE), result


def test_channel_pulse_is_the_lossy_channel(channel_run):
    f, h, t, v = channel_run
    result = compare_pulse(f, h, t, v, start=START)
    flight = result.reference_peak_time - START
    assert 6.2e-9 < flight < 6.7e-9
    assert 0.08 < result.reference_peak_value < 0.12
    main, first_post = result.reference_cursors[1:3]
    assert 0.3 * main < first_post < 0.6 * main


def test_transient_doubled_or_inverted_fails(channel_run):
    f, h, t, v = channel_run
    assert not compare_pulse(f, h, t, 2 * v, start=START).agrees(TIME_TOL, SHARE)
    assert not compare_pulse(f, h, t, -v, start=START).agrees(TIME_TOL, SHARE)


# ----------------------------------------------------------------------------
# Driver levels
# ----------------------------------------------------------------------------

DRIVER_DECK = """Bantra driver levels
.include {root}/spice/driver.spice
Vbits BITS 0 dc 0
Xdrv  BITS OUTP OUTN 0 driver cm=0.5
Rtp   OUTP VT 50
Rtn   OUTN VT 50
Vt    VT   0  0.5
.control
foreach level -1 0 1
alter vbits dc = $level
op
echo "level $level outp $&v(outp) outn $&v(outn)"
end
.endc
.end
"""


def test_driver_gives_500_mvppd_into_a_matched_load(tmp_path):
    deck = tmp_path / "driver.sp"
    deck.write_text(DRIVER_DECK.format(root=ROOT))
    log = run_ngspice(deck, tmp_path)
    found = re.findall(r"^level (\S+) outp (\S+) outn (\S+)$", log, re.MULTILINE)
    levels = {float(level): (float(p), float(n)) for level, p, n in found}
    assert sorted(levels) == [-1.0, 0.0, 1.0], log[-2000:]
    assert levels[0.0] == pytest.approx((0.5, 0.5), abs=1e-6)
    assert levels[1.0][0] - levels[1.0][1] == pytest.approx(0.25, abs=1e-6)
    assert levels[-1.0][0] - levels[-1.0][1] == pytest.approx(-0.25, abs=1e-6)
    assert levels[1.0][0] + levels[1.0][1] == pytest.approx(1.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_pattern_points_known_answer():
    points = pattern_points([1, -1, -1, 1], 10e9, 1e-9, edge=20e-12)
    expected = [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, 1.0), (1.1e-9, 1.0), (1.12e-9, -1.0),
                (1.3e-9, -1.0), (1.32e-9, 1.0)]
    assert len(points) == len(expected)
    for (t, v), (t_expected, v_expected) in zip(points, expected):
        assert t == pytest.approx(t_expected, abs=1e-18)
        assert v == v_expected


def test_pattern_points_reject_bad_edges():
    with pytest.raises(StimulusError):
        pattern_points([1, -1], 14e9, 0.0, edge=80e-12)
    with pytest.raises(StimulusError):
        pattern_points([1, -1], 14e9, 0.0, edge=0.0)
    with pytest.raises(StimulusError):
        pattern_points([], 14e9, 0.0)
    with pytest.raises(StimulusError):
        nrz_levels([0, 2, 1])


def test_prbs7_card_follows_the_bits(tmp_path):
    path = tmp_path / "prbs.inc"
    bits = write_prbs7_pwl(path, 14e9, 0.5e-9, count=40)
    assert np.array_equal(bits, prbs7(40))
    text = path.read_text()
    assert text.startswith("vbits bits 0 dc 0 pwl(")
    values = [tuple(map(float, line[1:].split())) for line in text.splitlines()[1:-1]]
    times = np.array([t for t, _ in values])
    levels = np.array([v for _, v in values])
    assert np.all(np.diff(times) > 0)
    assert levels[0] == 0 and levels[1] == 0
    centres = 0.5e-9 + (np.arange(40) + 0.5) / 14e9
    assert np.array_equal(np.interp(centres, times, levels), np.where(bits == 1, 1.0, -1.0))


def test_pwl_card_rejects_unordered_times():
    with pytest.raises(StimulusError):
        pwl_card([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])


def test_package_neighbour_is_the_stated_prbs():
    text = (ROOT / "spice" / "package.spice").read_text()
    body = text.split("pwl(", 1)[1].split(")", 1)[0]
    numbers = [float(x.rstrip("n")) * (1e-9 if x.endswith("n") else 1)
               for x in body.replace("+", " ").split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    expected = pattern_points(prbs7(127, seed_state=0x2B), 1e9, 0.0, edge=50e-12)
    assert np.allclose(times, [t for t, _ in expected], rtol=0, atol=1e-13)
    assert np.array_equal(levels, [v for _, v in expected])
