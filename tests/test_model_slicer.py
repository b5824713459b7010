# ============================================================================
# test_model_slicer.py   slicer ramp windows and trim DAC forms
# ============================================================================

import numpy as np
import pytest

from model import slicer
from model.spice import FitError

STEP = slicer.SLOPE * slicer.PERIOD
DELAY = 26e-12


# ----------------------------------------------------------------------------
# Ramp windows
# ----------------------------------------------------------------------------

def ramp_at(stretches, end, times):
    """The ramp source's level at the given times, from its PWL points."""
    text = slicer.ramp_source(stretches, end)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    return np.interp(times, values[0::2], values[1::2])


def sampling_instants(end, offset=DELAY):
    count = int((end - slicer.CLOCK_START) / slicer.PERIOD)
    return slicer.CLOCK_START + np.arange(count) * slicer.PERIOD + offset


def test_whole_span_is_the_previous_ramp():
    stretches, end = slicer.ramp_plan([(slicer.LOW, slicer.HIGH)])
    assert stretches == [(0.0, 0)]
    assert end == pytest.approx(slicer.CLOCK_START + 82 * slicer.PERIOD, abs=1e-18)
    assert ramp_at(stretches, end, [0.0, end]) == pytest.approx([-0.080, 0.084], abs=1e-12)
    assert STEP == pytest.approx(1.983e-3, abs=1e-6)


def test_windows_about_each_side_known_answer():
    margin = 0.1 * 0.03 + 3e-3
    found = slicer.windows({"a": 0.03, "b": -0.03, "c": 0.03})
    assert found == [pytest.approx((-0.03 - margin - 8 * STEP, -0.03 + margin + 4 * STEP)),
                     pytest.approx((0.03 - margin - 8 * STEP, 0.03 + margin + 4 * STEP))]
    # overlapping windows join
    assert len(slicer.windows({"a": 0.004, "b": -0.004})) == 1
    # a window spans every trip of its side, in either order
    assert slicer.windows({"a": 0.03, "b": 0.036})[0][1] == slicer.windows({"a": 0.036, "b": 0.03})[0][1]


def test_windows_keep_the_grid_and_the_decisions_about_each_trip():
    expected = {"up": 0.034, "down": -0.034, "error": 0.031}
    stretches, end = slicer.ramp_plan(slicer.windows(expected))
    assert len(stretches) == 2
    assert (end - slicer.CLOCK_START) / slicer.PERIOD < 50
    instants = sampling_instants(end)
    levels = ramp_at(stretches, end, instants)
    # every sampled level is a level of the whole span, a whole number of periods on
    periods = ((levels - slicer.LOW) / slicer.SLOPE - instants) / slicer.PERIOD
    assert np.allclose(periods, np.round(periods), atol=1e-6)
    stretch = np.searchsorted([start for start, _ in stretches[1:]], instants)
    for trip in expected.values():
        above = int(np.flatnonzero(levels > trip)[0])
        assert stretch[above] == stretch[above - 1]
        run = np.sum((stretch == stretch[above]) & (levels < trip))
        after = np.sum((stretch == stretch[above]) & (levels > trip))
        assert run >= slicer.RUN + 2 and after >= slicer.AFTER + 2


def test_first_window_starts_at_the_first_read_decision_and_the_run_outlasts_the_delay_cycle():
    stretches, end = slicer.ramp_plan([(-0.050, -0.020)])
    level = ramp_at(stretches, end, [slicer.CLOCK_START + slicer.FIRST_READ * slicer.PERIOD])[0]
    assert -0.050 - STEP < level <= -0.050
    assert end == pytest.approx(slicer.CLOCK_START + (slicer.DELAY_CYCLE + 2) * slicer.PERIOD)


# ----------------------------------------------------------------------------
# Trips from decisions
# ----------------------------------------------------------------------------

def grid(count=40, start=-0.020):
    return start + STEP * np.arange(count)


def test_trip_between_the_levels_about_the_last_change():
    level = grid()
    decision = level > 0.0101
    above = int(np.flatnonzero(decision)[0])
    assert slicer.trip(level, decision, np.zeros(40, dtype=int), 1, "x") == pytest.approx(
        (level[above - 1] + level[above]) / 2)
    assert slicer.trip(level, decision, np.zeros(40, dtype=int), -1, "x") == pytest.approx(
        -(level[above - 1] + level[above]) / 2)
    chatter = decision.copy()
    chatter[3] = True
    assert slicer.trip(level, chatter, np.zeros(40, dtype=int), 1, "x") == pytest.approx(
        (level[above - 1] + level[above]) / 2)


def test_trip_too_near_the_end_of_its_window_or_missing_fails():
    level = grid()
    decision = level > 0.0101
    above = int(np.flatnonzero(decision)[0])
    jumped = (np.arange(40) >= above - 3).astype(int)
    with pytest.raises(slicer.OutsideWindow):
        slicer.trip(level, decision, jumped, 1, "x")
    late = level > level[-3]
    with pytest.raises(slicer.OutsideWindow):
        slicer.trip(level, late, np.zeros(40, dtype=int), 1, "x")
    # the whole span reads a trip with one decision on each side
    early = level > level[1]
    assert slicer.trip(level, early, np.zeros(40, dtype=int), 1, "x", about=(1, 1)) == pytest.approx(
        (level[1] + level[2]) / 2)
    assert slicer.trip(level, late, np.zeros(40, dtype=int), 1, "x", about=(1, 1)) == pytest.approx(
        (level[-3] + level[-2]) / 2)
    with pytest.raises(FitError):
        slicer.trip(level, level > 1.0, np.zeros(40, dtype=int), 1, "x")
    with pytest.raises(FitError):
        slicer.trip(level, level < 0.0101, np.zeros(40, dtype=int), 1, "x")


def clock(t, first, period, vdd, edge=10e-12):
    """A square clock rising at first + k period and falling half a period later, with linear edges."""
    phase = np.mod(t - first, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = vdd * (rising - falling)
    return np.where(t < first, 0.0, wave)


def synthetic_run(stretches, end, trips, vdd=0.7, delays=(DELAY, DELAY)):
    """Vectors of a ramp run whose slicers decide on the sampled ramp level against the given trips."""
    t = np.arange(0, end, 0.25e-12)
    period = slicer.PERIOD
    data = {"t": t, "v(ramp)": ramp_at(stretches, end, t)}
    bench = np.where(t < slicer.CLOCK_START, 0.0,
                     np.where(np.mod(t - slicer.CLOCK_START, period) < period / 2, 0.175, -0.175))
    data["v(ckp)"], data["v(ckn)"] = bench / 2, -bench / 2
    data["v(ck0)"] = clock(t, slicer.CLOCK_START + delays[0], period, vdd)
    data["v(ck180)"] = clock(t, slicer.CLOCK_START + period / 2 + delays[1], period, vdd)
    for ramp, sign, name, cases in slicer.RAMPS:
        first = slicer.CLOCK_START + (0 if name == "CK0" else period / 2) + delays[name == "CK180"]
        rises = first + 5e-12 + period * np.arange(int(end / period) + 1)
        rises = rises[rises < end]
        level = np.interp(rises, t, data["v(ramp)"])
        for case, _, _ in cases:
            decided = sign * level > trips[f"{case}_{ramp}"]
            q = np.zeros(t.size)
            for rise, value in zip(rises, decided):
                q[t >= rise + 30e-12] = vdd * value
            data[f"v(q_{case}_{ramp})"] = q
    return data


def test_read_ramp_finds_each_trip_and_the_ck180_delay():
    trips = {"data_up_rise": 0.0341, "data_down_rise": -0.0335, "error_up_rise": 0.0329,
             "data_up_fall": 0.0347, "data_down_fall": -0.0343, "error_down_fall": -0.0322}
    expected = {name: value if name.endswith("rise") else -value for name, value in trips.items()}
    stretches, end = slicer.ramp_plan(slicer.windows(expected))
    data = synthetic_run(stretches, end, trips, delays=(40e-12, DELAY))
    found, delay = slicer.read_ramp(data, 0.7, stretches)
    # the clock crosses VDD/2 halfway through its 10 ps edge
    assert delay == pytest.approx(DELAY + 5e-12, abs=0.3e-12)
    for name, value in trips.items():
        assert abs(found[name] - value) < STEP / 2 + 1e-4
        assert np.sign(found[name]) == np.sign(value)


def test_read_ramp_sends_a_trip_in_a_jump_to_the_whole_span():
    trips = {"data_up_rise": 0.0341, "data_down_rise": -0.0335, "error_up_rise": 0.0329,
             "data_up_fall": 0.0347, "data_down_fall": -0.0343, "error_down_fall": -0.0322}
    expected = {name: value if name.endswith("rise") else -value for name, value in trips.items()}
    stretches, end = slicer.ramp_plan(slicer.windows(expected))
    data = synthetic_run(stretches, end, dict(trips, error_up_rise=0.002))
    with pytest.raises(slicer.OutsideWindow):
        slicer.read_ramp(data, 0.7, stretches)


# ----------------------------------------------------------------------------
# Trim DAC outputs
# ----------------------------------------------------------------------------

FREQUENCIES = 1e7 * 10 ** (np.arange(41) / 10)


def output_admittance(resistance=9e3, node=42e-15, behind=8e-15, switch=880.0, f=FREQUENCIES):
    omega = 2 * np.pi * f
    return 1 / resistance + 1j * omega * node + 1j * omega * behind / (1 + 1j * omega * switch * behind)


def test_admittance_form_known_answer():
    # the closed form neglects the branch behind the switches at the two lower frequencies
    form = slicer.admittance_form(FREQUENCIES, output_admittance())
    assert form["resistance"] == pytest.approx(9e3, rel=1e-5)
    assert form["node"] == pytest.approx(42e-15, rel=2e-3)
    assert form["behind"] == pytest.approx(8e-15, rel=1e-2)
    assert form["switch"] == pytest.approx(880.0, rel=1e-2)
    doubled = slicer.admittance_form(FREQUENCIES, output_admittance(resistance=18e3, node=84e-15, switch=440.0))
    assert doubled["resistance"] == pytest.approx(18e3, rel=1e-5)
    assert doubled["node"] == pytest.approx(84e-15, rel=2e-3)
    assert doubled["switch"] == pytest.approx(440.0, rel=1e-2)


def test_admittance_form_refuses_a_wrong_output():
    with pytest.raises(FitError):
        slicer.admittance_form(FREQUENCIES[:30], output_admittance(f=FREQUENCIES[:30]))
    with pytest.raises(FitError):
        slicer.admittance_form(FREQUENCIES, output_admittance(behind=0.0))
    with pytest.raises(FitError):
        slicer.admittance_form(FREQUENCIES, -output_admittance())


def dac_outputs(data=0.0177, error=0.0166):
    outputs = {}
    for code, bias, size in ((12, "NB_DAC", data), (-12, "NB_DAC", -data), (6, "NB_ERR", error),
                             (-6, "NB_ERR", -error)):
        form = {"resistance": 8937.0, "node": 42e-15, "behind": 8.3e-15, "switch": 878.0}
        outputs[code, bias] = {"tp": dict(form, level=0.65 - size / 2), "tn": dict(form, level=0.65 + size / 2)}
    return outputs


def test_expected_levels_follow_the_trim_outputs_and_the_ramp():
    found = slicer.expected_levels(dac_outputs())
    assert found["data_up_rise"] == pytest.approx(slicer.GAIN * 0.0177)
    assert found["data_down_rise"] == pytest.approx(-slicer.GAIN * 0.0177)
    assert found["error_up_rise"] == pytest.approx(slicer.GAIN * 0.0166)
    assert found["data_up_fall"] == pytest.approx(-slicer.GAIN * 0.0177)
    assert found["error_down_fall"] == pytest.approx(slicer.GAIN * 0.0166)
    swapped = slicer.expected_levels(dac_outputs(data=-0.0177))
    assert swapped["data_up_rise"] == pytest.approx(-slicer.GAIN * 0.0177)


def test_thevenin_lines():
    form = {"level": 0.644, "resistance": 8937.0, "node": 42e-15, "behind": 8.3e-15, "switch": 878.0}
    lines = slicer.thevenin("data_up_rise", "tp", form)
    assert lines == ["Vtp_data_up_rise tp_data_up_rise_s 0 0.644",
                     "Rtp_data_up_rise tp_data_up_rise_s tp_data_up_rise 8937",
                     "Ctp_data_up_rise tp_data_up_rise VDDD 4.2e-14",
                     "Rbtp_data_up_rise tp_data_up_rise tp_data_up_rise_b 878",
                     "Cbtp_data_up_rise tp_data_up_rise_b VDDD 8.3e-15"]


# ----------------------------------------------------------------------------
# Whole span after a missed window
# ----------------------------------------------------------------------------

class Corner:
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder


def test_measure_runs_the_whole_span_after_a_missed_window(monkeypatch, tmp_path):
    plans = []
    # expected trips of about +-35 mV, so that the windows come apart
    outputs = dac_outputs(data=0.0354 / slicer.GAIN, error=0.0332 / slicer.GAIN)
    monkeypatch.setattr(slicer, "trim_outputs", lambda corner: outputs)
    monkeypatch.setattr(slicer, "run", lambda corner, title, deck, name, expect_end: plans.append(expect_end))
    monkeypatch.setattr(slicer, "read_columns", lambda path, names: {})

    def read(data, vdd, stretches, about):
        if len(stretches) > 1:
            raise slicer.OutsideWindow("slicer x tripped with 2 decisions before it")
        assert about == (1, 1)
        return {"x": 0.03}, 26e-12

    monkeypatch.setattr(slicer, "read_ramp", read)
    assert slicer.measure(Corner(tmp_path), 0.5) == ({"x": 0.03}, 26e-12)
    assert plans[0] < plans[1] == pytest.approx(slicer.CLOCK_START + 82 * slicer.PERIOD)

    def never(data, vdd, stretches, about):
        raise slicer.OutsideWindow("slicer x never tripped")

    monkeypatch.setattr(slicer, "read_ramp", never)
    with pytest.raises(FitError):
        slicer.measure(Corner(tmp_path), 0.5)

    def broken(data, vdd, stretches, about):
        raise FitError("garbled")

    plans.clear()
    monkeypatch.setattr(slicer, "read_ramp", broken)
    with pytest.raises(FitError, match="garbled"):
        slicer.measure(Corner(tmp_path), 0.5)
    assert len(plans) == 1


# ----------------------------------------------------------------------------
# Error trim table
# ----------------------------------------------------------------------------

TABLE = [[-16, -0.060], [0, 0.0], [16, 0.058], [32, 0.120], [48, 0.186]]


def table_params():
    return {"slicer": {"data_step": 1.5e-3, "data_zero": 0.0, "error_step": 3.7e-3, "error_zero": 0.0,
                       "error_table": TABLE}}


def test_error_threshold_follows_the_table_between_its_codes():
    params = table_params()
    assert slicer.threshold(params, 32, error=True) == pytest.approx(0.120)
    assert slicer.threshold(params, 40, error=True) == pytest.approx(0.153)
    assert slicer.threshold(params, -8, error=True) == pytest.approx(-0.030)


def test_error_threshold_goes_straight_on_beyond_the_table():
    params = table_params()
    assert slicer.threshold(params, 56, error=True) == pytest.approx(0.186 + 8 * 0.066 / 16)
    assert slicer.threshold(params, -24, error=True) == pytest.approx(-0.060 - 8 * 0.060 / 16)


def test_data_threshold_ignores_the_error_table():
    assert slicer.threshold(table_params(), 10) == pytest.approx(0.015)


def test_code_for_inverts_the_table_and_the_data_step():
    params = table_params()
    assert slicer.code_for(params, 0.153, error=True) == 40
    assert slicer.code_for(params, -0.030, error=True) == -8
    assert slicer.code_for(params, 0.0301, error=False) == 20
    assert slicer.code_for(params, 1.0, error=True) == 63


@pytest.mark.parametrize("table", [[[0, 0.0], [16, 0.058], [8, 0.03]], [[0, 0.0], [16, 0.058], [32, 0.05]],
                                   [[0, 0.0]]])
def test_a_table_that_does_not_rise_fails(table):
    with pytest.raises(FitError):
        slicer.threshold({"slicer": {"error_table": table}}, 4, error=True)


def spans():
    return slicer.table_spans()


def printed_table(trips):
    return "".join(f"table_trip_{k} = {trip - 1e-6:.9e} {trip + 1e-6:.9e}\n" for k, trip in enumerate(trips))


def test_table_is_read_from_the_last_brackets():
    trips = [code * 3.8e-3 for code in slicer.TABLE_CODES]
    early = printed_table([trip + 0.005 for trip in trips])
    table = slicer.read_table(early + printed_table(trips), spans())
    assert [code for code, _ in table] == list(slicer.TABLE_CODES)
    assert [trip for _, trip in table] == pytest.approx(trips)


def test_table_with_a_missing_or_garbled_trip_fails():
    trips = [code * 3.8e-3 for code in slicer.TABLE_CODES]
    text = printed_table(trips)
    with pytest.raises(FitError):
        slicer.read_table(text.replace("table_trip_3 ", "table_trip_x "), spans())
    with pytest.raises(FitError):
        slicer.read_table(text.replace("table_trip_4 = ", "table_trip_4 = nan "), spans())


def test_a_trip_at_the_end_of_its_span_fails():
    trips = [code * 3.8e-3 for code in slicer.TABLE_CODES]
    trips[8] = spans()[48][1] - 1e-6
    with pytest.raises(FitError):
        slicer.read_table(printed_table(trips), spans())


def test_spans_bracket_every_corner_step_of_either_sign():
    found = slicer.table_spans()
    for code in slicer.TABLE_CODES:
        low, high = found[code]
        for step in (3.5e-3, 4.0e-3, 4.7e-3):
            assert low < code * step < high
    assert found[-16][0] < found[-16][1] < 0 < found[16][0]
