# ============================================================================
# test_train.py   adaptation time, pin codes and residual trips
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "cocotb"))

from model.train import ADAPTED, TraceError, adapt_time, code_from_pins, pins_from_code
from trips import half_code

FINAL = {"trim_ea": 7, "trim_eb": -9, "trim_ee": 40, "trim_oa": 6, "trim_ob": -8, "trim_oe": 39,
         "h2_e": 1, "h2_o": 1}


def trace_of(steps, times=None):
    """A trace of FINAL codes with some codes changed at some entries."""
    times = times or [0.5 * k for k in range(len(steps))]
    return [(time, dict(FINAL, **changes)) for time, changes in zip(times, steps)]


# ----------------------------------------------------------------------------
# Adaptation time
# ----------------------------------------------------------------------------

def test_adapt_time_known_answer():
    # every code from zero, trim_ee last out of 2 LSB at entry 3
    steps = [{key: 0 for key in ADAPTED}, {"trim_ee": 20}, {"trim_ee": 35}, {"trim_ee": 37}, {"trim_ee": 38},
             {"trim_ee": 41}, {}]
    assert adapt_time(trace_of(steps)) == 2.0


def test_adapt_time_within_tolerance_from_start():
    steps = [{"trim_ea": 5, "h2_e": -1}, {"trim_ea": 9}, {}]
    assert adapt_time(trace_of(steps)) == 0.0


def test_adapt_time_trims_settle_first():
    steps = [{"trim_ea": 0, "h2_o": -6}, {"h2_o": -6}, {"h2_o": -2}, {}, {}]
    assert adapt_time(trace_of(steps)) == 1.5


def test_adapt_time_h2_settles_first():
    steps = [{"trim_ea": 0, "h2_o": -6}, {"trim_ea": 0}, {"trim_ea": 4}, {}, {}]
    assert adapt_time(trace_of(steps)) == 1.5


def test_adapt_time_excursion_late_in_run():
    # a code that comes back out of tolerance sets the time, not its first arrival
    steps = [{"h2_e": 10}, {}, {}, {"h2_e": 4}, {}, {}]
    assert adapt_time(trace_of(steps)) == 2.0


def test_adapt_time_unequal_times():
    steps = [{"trim_ob": 0}, {"trim_ob": -4}, {}]
    assert adapt_time(trace_of(steps, times=[0.0, 3.25, 7.0])) == 7.0


@pytest.mark.parametrize("trace", [
    None,
    [],
    "trace",
    [(0.0, FINAL), (0.5,)],
    [(0.0, FINAL), (0.0, FINAL)],
    [(1.0, FINAL), (0.5, FINAL)],
    [(0.0, FINAL), ("0.5", FINAL)],
    [(float("nan"), FINAL)],
    [(-1.0, FINAL)],
    [(0.0, {key: value for key, value in FINAL.items() if key != "h2_o"})],
    [(0.0, dict(FINAL, trim_ea=None))],
    [(0.0, dict(FINAL, trim_ea=2.5))],
    [(0.0, dict(FINAL, trim_ea=True))],
    [(0.0, [1, 2, 3])],
])
def test_adapt_time_garbled_trace_fails(trace):
    with pytest.raises(TraceError):
        adapt_time(trace)


# ----------------------------------------------------------------------------
# Sign-magnitude pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, bits, code", [
    (0b0000000, 7, 0),
    (0b0000101, 7, 5),
    (0b1000101, 7, -5),
    (0b0111111, 7, 63),
    (0b1111111, 7, -63),
    (0b1000000, 7, 0),
    (0b000001, 6, 1),
    (0b100001, 6, -1),
    (0b011111, 6, 31),
    (0b111111, 6, -31),
])
def test_code_from_pins(value, bits, code):
    assert code_from_pins(value, bits) == code


@pytest.mark.parametrize("bits", [6, 7])
def test_pins_round_trip(bits):
    limit = (1 << (bits - 1)) - 1
    for code in range(-limit, limit + 1):
        assert code_from_pins(pins_from_code(code, bits), bits) == code
    assert pins_from_code(-3, bits) >> (bits - 1) == 1
    assert pins_from_code(3, bits) >> (bits - 1) == 0


@pytest.mark.parametrize("value, bits", [(-1, 7), (128, 7), (64, 6)])
def test_code_from_pins_out_of_range(value, bits):
    with pytest.raises(ValueError):
        code_from_pins(value, bits)


@pytest.mark.parametrize("code, bits", [(64, 7), (-64, 7), (32, 6)])
def test_pins_from_code_out_of_range(code, bits):
    with pytest.raises(ValueError):
        pins_from_code(code, bits)


# ----------------------------------------------------------------------------
# Residual trips
# ----------------------------------------------------------------------------

def test_half_code_symmetric_step():
    assert half_code([-2, -1, 0, 1, 2], [1.0, 1.0, 0.5, 0.0, 0.0]) == 0.0


def test_half_code_between_codes():
    assert half_code([3, 4, 5, 6, 7, 8], [1.0, 1.0, 0.75, 0.25, 0.0, 0.0]) == pytest.approx(5.5)


@pytest.mark.parametrize("fractions", [[1.0, 1.0, 0.8, 0.6, 0.5], [0.5, 0.3, 0.0, 0.0, 0.0],
                                       [0.0, 0.0, 0.5, 1.0, 1.0]])
def test_half_code_outside_sweep(fractions):
    assert half_code([0, 1, 2, 3, 4], fractions) is None
