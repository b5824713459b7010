# ============================================================================
# test_model_bench.py   adaptation figure of the model bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bench import END_STOPS, TRACK, WORD_US, adaptation  # noqa: E402
from model.train import ADAPTED  # noqa: E402

WORDS = 50000


def codes(**changes):
    values = {name: 3 for name in ADAPTED}
    values.update(changes)
    return values


def test_converged_run_gives_the_trained_time():
    trained = {"state": TRACK, "locked": True, "adapt_time_us": 3.2}
    assert adaptation(trained, codes(), WORDS) == (pytest.approx(3.2), 1)


def test_whole_run_is_57_us():
    assert WORDS * WORD_US == pytest.approx(57.14, abs=0.01)


@pytest.mark.parametrize("name, value", [("h2_e", 31), ("h2_o", -31), ("trim_ee", 63), ("trim_ob", -63)])
def test_a_tap_at_its_end_stop_has_not_converged(name, value):
    trained = {"state": TRACK, "locked": True, "adapt_time_us": 1.0}
    time, adapted = adaptation(trained, codes(**{name: value}), WORDS)
    assert adapted == 0 and time == pytest.approx(WORDS * WORD_US)


@pytest.mark.parametrize("name, value", [("h2_e", 30), ("trim_oa", -62)])
def test_one_code_short_of_the_end_stop_counts(name, value):
    trained = {"state": TRACK, "locked": True, "adapt_time_us": 1.0}
    assert adaptation(trained, codes(**{name: value}), WORDS)[1] == 1


@pytest.mark.parametrize("trained", [{"state": 5, "locked": False, "adapt_time_us": 1.0},
                                     {"state": TRACK, "locked": False, "adapt_time_us": 1.0},
                                     {"state": 3, "locked": True, "adapt_time_us": 1.0}])
def test_a_bring_up_not_locked_in_track_has_not_converged(trained):
    time, adapted = adaptation(trained, codes(), WORDS)
    assert adapted == 0 and time > 50


def test_missing_codes_fail():
    with pytest.raises(KeyError):
        adaptation({"state": TRACK, "locked": True, "adapt_time_us": 1.0}, {"h2_e": 0}, WORDS)


def test_end_stops_are_the_code_ranges():
    assert END_STOPS == {"trim": 63, "h2": 31}
