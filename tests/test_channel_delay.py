# ============================================================================
# test_channel_delay.py   channel flight delay and its transient window
# ============================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from lanelib import Corner, SimulationError, checked  # noqa: E402

LOSSLESS   = ROOT / "tests" / "cases" / "channel_lossless.spice"
LINE_DELAY = 40e-9
CHANNEL    = ".include ../spice/channel.spice"
INSTANCE   = "Xch    INP  INN OUTP OUTN 0 channel"


def bare_corner(folder):
    """A corner without transistor models or cells, which the channel deck does not need."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the channel run can't be checked")
    netlist = folder / "cells.spice"
    netlist.write_text("")
    return Corner("tt", "tt", 0.7, 25, {}, ".param vdd=0.7\n", netlist, folder)


def lossless_bench(folder, crossed=False):
    """benches/channel.sp with the ideal lines as its channel, its other includes made absolute."""
    text = lane.CHANNEL_BENCH.read_text()
    assert text.count(CHANNEL) == 1 and text.count(INSTANCE) == 1
    text = text.replace(CHANNEL, f'.include "{LOSSLESS}"')
    text = text.replace(".include ../spice/", f".include {ROOT}/spice/")
    if crossed:
        text = text.replace(INSTANCE, "Xch    INP  INN OUTN OUTP 0 channel")
    path = folder / "channel_long.sp"
    path.write_text(text)
    return path


def logged(folder, name):
    return float(re.findall(rf"(?m)^{name} = (\S+)", (folder / "channel.log").read_text())[-1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_long_lossless_line_known_delay(tmp_path):
    flight = lane.flight_delay(bare_corner(tmp_path), lossless_bench(tmp_path))
    assert flight == pytest.approx(LINE_DELAY, rel=0.02)
    assert logged(tmp_path, "group_delay_ns") == pytest.approx(LINE_DELAY * 1e9, rel=0.01)
    assert logged(tmp_path, "window_ns") > 1.5 * LINE_DELAY * 1e9


def test_crossed_far_end_fails_its_measure(tmp_path):
    # the far end then steps down, so it never rises through its half swing
    with pytest.raises(SimulationError, match="tfar|failed"):
        lane.flight_delay(bare_corner(tmp_path), lossless_bench(tmp_path, crossed=True))


def test_bench_channel_flight(tmp_path):
    # 6.31 ns of sections, with the edge's spread through the loss
    flight = lane.flight_delay(bare_corner(tmp_path), lane.CHANNEL_BENCH)
    assert 6.3e-9 < flight < 6.6e-9
    assert logged(tmp_path, "window_ns") > 1.5 * flight * 1e9


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

GOOD = """group_delay_ns = 40.01
window_ns = 63.04
sim_end = 6.304000e-08
flight_delay_ns = 40.0097
"""


def test_read_flight_known_answer():
    assert lane.read_flight(GOOD) == pytest.approx(40.0097e-9, rel=1e-9)


@pytest.mark.parametrize("key", ["group_delay_ns", "window_ns", "sim_end", "flight_delay_ns"])
def test_read_flight_missing_line_fails(key):
    text = "\n".join(line for line in GOOD.split("\n") if not line.startswith(key))
    with pytest.raises(SimulationError, match=key):
        lane.read_flight(text)


@pytest.mark.parametrize("old, new", [
    ("flight_delay_ns = 40.0097", "flight_delay_ns = 40.0.97"),
    ("flight_delay_ns = 40.0097", "flight_delay_ns = 40.0097 ns"),
    ("flight_delay_ns = 40.0097", "flight_delay_ns = "),
    ("window_ns = 63.04", "window_ns = failed"),
])
def test_read_flight_garbled_value_fails(old, new):
    with pytest.raises(SimulationError):
        lane.read_flight(GOOD.replace(old, new))


@pytest.mark.parametrize("old, new, match", [
    ("sim_end = 6.304000e-08", "sim_end = 1.200000e-08", "stopped"),
    ("flight_delay_ns = 40.0097", "flight_delay_ns = 70.1", "outside"),
    ("flight_delay_ns = 40.0097", "flight_delay_ns = -40.0097", "outside"),
    ("flight_delay_ns = 40.0097", "flight_delay_ns = 0", "outside"),
    ("group_delay_ns = 40.01", "group_delay_ns = -40.01", "not positive"),
])
def test_read_flight_implausible_run_fails(old, new, match):
    with pytest.raises(SimulationError, match=match):
        lane.read_flight(GOOD.replace(old, new))


def test_negative_group_delay_line_fails_the_run():
    with pytest.raises(SimulationError, match="group delay"):
        checked(GOOD + "Error: the channel's group delay is not positive\n", "channel", "channel.log")
