# ============================================================================
# test_bit_rate.py   bench bit rate from LANE_BIT_RATE
# ============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lanelib  # noqa: E402
from lanelib import RateError, bit_rate  # noqa: E402

# Figures that the lane path derives from the rate, each module imported fresh
PROBE = """
import json, sys
sys.path.insert(0, "benches")
import lane
sys.path.insert(0, ".")
sys.path.append("benches/cocotb")
import rxbench
from model import bench, ctle, path, slicer, spice
print(json.dumps({"ui": lane.UI, "model_ui": spice.UI, "noise_band": path.NOISE_BAND, "nyquist": ctle.NYQUIST,
                  "slicer_period": slicer.PERIOD, "word_us": bench.WORD_US,
                  "grid": [rxbench.GRID_PS, rxbench.GRID_CYCLES],
                  "rises": [rxbench.edge_ps(k) for k in range(3 * rxbench.GRID_CYCLES + 1)],
                  "clock": lane.clock_card("B", "N", 0.2, 0.5, 1e-10)}))
"""


def python(code, rate=None):
    env = {key: value for key, value in os.environ.items() if key != "LANE_BIT_RATE"}
    if rate is not None:
        env["LANE_BIT_RATE"] = rate
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def probe(rate):
    done = python(PROBE, rate)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.strip().split("\n")[-1])


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_default_is_14_gbps(monkeypatch):
    monkeypatch.delenv("LANE_BIT_RATE", raising=False)
    assert bit_rate() == 14e9


def test_rate_from_environment(monkeypatch):
    monkeypatch.setenv("LANE_BIT_RATE", "16e9")
    assert bit_rate() == 16e9
    assert bit_rate("1.6e10") == 16e9


@pytest.mark.parametrize("text", ["", "fast", "16 Gb/s", "16e9b", "nan", "inf", "0", "-16e9", "16", "1e15"])
def test_garbled_or_implausible_rate_fails(text):
    with pytest.raises(RateError, match="LANE_BIT_RATE"):
        bit_rate(text)


def test_import_with_garbled_rate_fails():
    done = python("import sys; sys.path.insert(0, 'benches'); import lanelib", "sixteen")
    assert done.returncode != 0
    assert "RateError" in done.stderr and "'sixteen'" in done.stderr


def test_tests_run_at_the_default_rate():
    assert lanelib.UI == pytest.approx(1 / 14e9, rel=1e-12)


# ----------------------------------------------------------------------------
# Figures derived from the rate
# ----------------------------------------------------------------------------

def test_lane_path_at_16_gbps():
    found = probe("16e9")
    assert found["ui"] == pytest.approx(62.5e-12, rel=1e-12)
    assert found["model_ui"] == found["ui"]
    assert found["noise_band"] == pytest.approx(8e9, rel=1e-12)
    assert found["nyquist"] == pytest.approx(8e9, rel=1e-12)
    assert found["slicer_period"] == pytest.approx(125e-12, rel=1e-12)
    assert found["word_us"] == pytest.approx(1e-3, rel=1e-12)
    # CK1G75 at 8 UI: 500 ps exactly, so every period is whole
    assert found["grid"] == [500, 1]
    assert set(b - a for a, b in zip(found["rises"], found["rises"][1:])) == {500}
    assert "floor((time-1.000000e-10)/1.250000e-10)" in found["clock"]
    assert "(8.250000e-11-(time" in found["clock"]


def test_lane_path_at_14_gbps():
    found = probe(None)
    assert found["noise_band"] == pytest.approx(7e9, rel=1e-12)
    assert found["grid"] == [4000, 7]
    assert found["word_us"] == pytest.approx(16 / 14e9 * 1e6, rel=1e-12)


def test_word_clock_grid_keeps_its_mean_off_the_picosecond():
    # 8 UI at 15 Gb/s is 533.33 ps: three periods take exactly 1600 ps
    found = probe("15e9")
    assert found["grid"] == [1600, 3]
    rises = found["rises"]
    assert rises[-1] - rises[0] == 3 * 1600
    assert set(b - a for a, b in zip(rises, rises[1:])) == {533, 534}


def test_lane16_sets_its_rate_before_lanelib():
    code = "import sys; sys.path.insert(0, 'benches'); import lane16; print(lane16.lane.UI)"
    done = python(code, "14e9")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.strip()) == pytest.approx(62.5e-12, rel=1e-12)


def test_lane16_refuses_a_lanelib_imported_at_another_rate():
    code = "import sys; sys.path.insert(0, 'benches'); import lanelib; import lane16; lane16.main()"
    done = python(code, "14e9")
    assert done.returncode != 0
    assert "imported before" in done.stderr
