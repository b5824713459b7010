# ============================================================================
# test_lane.py   word reading and cursors of the lane bench
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane
import lanelib
from lanelib import UI, SimulationError, code_bits

VDD = 0.7
PERIOD = lane.WORD_BITS * UI


def word_record(words, skew=0.0, unknown=()):
    """The 1:2 stage's output record: words change as the word clock falls, and unknown ones are -1."""
    times, clock, data = [], [], []
    for k, word in enumerate(words):
        times += [k * PERIOD + skew, k * PERIOD + PERIOD / 2]
        clock += [1, 0]
        data += [data[-1] if data else 0, -1 if k in unknown else word]
    return np.array(times), np.array(clock), np.array(data)


def stage_input(t, bits, launch):
    """CK1G75 of period 8 UI from time zero and DOUT launched 60 ps after it rises; EOUT low."""
    period = 8 * UI
    data = {"t": t, "v(ck1g75)": np.where((t % period) < period / 2, VDD, 0.0)}
    byte = np.clip(np.floor((t - launch) / period).astype(int), 0, None)
    for k in range(8):
        data[f"v(dout{k})"] = np.where(bits[8 * byte + k] == 1, VDD, 0.0)
        data[f"v(eout{k})"] = np.zeros_like(t)
    return data


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def test_words_known_answer():
    words = [0x0001, 0x8000, 0xA5C3, 0x3C5A, 0xFFFF, 0x0000]
    instants, read = lane.received_words(word_record(words), len(words) * PERIOD)
    # each word is read a quarter period after the clock rises that follows it
    assert list(read) == words[:len(words) - 1]
    assert np.allclose(instants, PERIOD * (np.arange(1, len(words)) + 0.25), rtol=1e-9)


def test_words_stop_at_the_end_of_the_record():
    words = [0x1111, 0x2222, 0x3333, 0x4444, 0x5555]
    instants, read = lane.received_words(word_record(words), 4.2 * PERIOD)
    assert list(read) == words[:3] and instants[-1] < 4.2 * PERIOD


def test_words_unknown_when_read_fails():
    with pytest.raises(SimulationError):
        lane.received_words(word_record([1, 2, 3, 4, 5, 6], unknown=(2,)), 6 * PERIOD)


def test_words_without_clock_fails():
    times, clock, data = word_record([1, 2, 3, 4, 5])
    with pytest.raises(SimulationError):
        lane.received_words((times, np.zeros_like(clock), data), 5 * PERIOD)


def test_words_wrong_clock_period_fails():
    times, clock, data = word_record([1, 2, 3, 4, 5, 6])
    with pytest.raises(SimulationError):
        lane.received_words((times / 2, clock, data), 3 * PERIOD)


# ----------------------------------------------------------------------------
# 1:2 stage after the run
# ----------------------------------------------------------------------------

def test_deser_events_known_answer():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    data = {"t": t}
    for name in lane.DESER_SAVED:
        data[name] = np.zeros_like(t)
    # CK1G75 crosses vdd/2 rising at 0.5 ns, DOUT0 falling at 3.5 ns
    data["v(ck1g75)"] = np.array([0.0, VDD, VDD, VDD, VDD])
    data["v(dout0)"] = np.array([VDD, VDD, VDD, 0.75 * VDD, 0.25 * VDD])
    events = lane.deser_events(data, VDD)
    times = [round(time * 1e12, 3) for time, _ in events]
    assert times == [0.0, 500.0, round(lane.RESET[0] * 1e12, 3), round(lane.RESET[1] * 1e12, 3), 3500.0, 4000.0]
    vectors = [vector for _, vector in events]
    # {CK1G75, RSTN, DOUT[7:0], EOUT[7:0]}: DOUT0 is bit 8, RSTN bit 16, CK1G75 bit 17
    assert vectors == [0x10100, 0x30100, 0x20100, 0x30100, 0x30000, 0x30000]


def test_deser_events_missing_node_fails():
    t = np.linspace(0, 1e-9, 5)
    data = {"t": t, **{name: np.zeros_like(t) for name in lane.DESER_SAVED if name != "v(dout3)"}}
    with pytest.raises(KeyError):
        lane.deser_events(data, VDD)


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    """The replay bench around the RTL of rx_deser2, so that it needs no synthesis."""
    folder = tmp_path_factory.mktemp("deser2")
    return lane.deser_model(folder, [lanelib.ROOT / "rtl/rx_deser2.sv"]), folder


def test_deser_replay_words_match_the_bits(stage):
    model, folder = stage
    t = np.arange(0.0, 30e-9, 1e-12)
    bits = lane.prbs.prbs7(int(30e-9 / UI) + 16)
    record = lane.run_deser(model, stage_input(t, bits, 60e-12), VDD, folder)
    instants, words = lane.received_words(record, t[-1])
    assert np.allclose(np.diff(instants), PERIOD, rtol=1e-3)
    # the stage leaves reset two CK1G75 falls, one word, after RSTN rises
    received = lane.prbs.words_to_bits(words[instants > lane.RESET[1] + 2 * PERIOD], lane.WORD_BITS)
    result = lane.prbs.compare(bits, received, 0, min_bits=200)
    assert result.bit_errors == 0 and result.bits_compared >= 200
    # DOUT0 is the earliest bit of a byte, so a word is not read reversed
    swapped = lane.prbs.words_to_bits(words[instants > lane.RESET[1] + 2 * PERIOD], lane.WORD_BITS,
                                      lsb_first=False)
    with pytest.raises(lane.prbs.NoLockError):
        lane.prbs.compare(bits, swapped, 0, min_bits=200)


def test_deser_replay_without_reset_gives_no_words(stage, monkeypatch):
    model, folder = stage
    monkeypatch.setattr(lane, "RESET", (40e-9, 41e-9))
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(SimulationError):
        record = lane.run_deser(model, stage_input(t, lane.prbs.prbs7(200), 60e-12), VDD, folder)
        lane.received_words(record, t[-1])


def test_deser_record_holds_data_and_error_words():
    text = "100.000 x xxxx xxxx\n200.000 0 0000 0000\n800.000 1 a5c3 0f0f\nend 1000.000\n"
    times, clock, data, error = lane.read_deser_record(text, 1e-9)
    assert list(times) == pytest.approx([1e-10, 2e-10, 8e-10])
    assert list(clock) == [-1, 0, 1]
    assert list(data) == [-1, 0, 0xA5C3] and list(error) == [-1, 0, 0x0F0F]
    assert list(lane.read_deser_words(text, 1e-9)[2]) == list(data)
    with pytest.raises(SimulationError, match="stopped before"):
        lane.read_deser_record(text, 2e-9)
    with pytest.raises(SimulationError, match="garbled"):
        lane.read_deser_record(text.replace("0f0f", ""), 1e-9)


def test_deser_words_short_replay_fails():
    text = "2505.000 0 0000 0000\n3242.500 1 0000 0000\nend 3500.000\n"
    assert len(lane.read_deser_words(text, 3.5e-9)[0]) == 2
    with pytest.raises(SimulationError):
        lane.read_deser_words(text, 4e-9)
    with pytest.raises(SimulationError):
        lane.read_deser_words(text.replace("end 3500.000", ""), 3.5e-9)
    with pytest.raises(SimulationError):
        lane.read_deser_words("2505.000 0 0000\nend 3500.000\n", 3.5e-9)


# ----------------------------------------------------------------------------
# Bench clock and pattern as B sources
# ----------------------------------------------------------------------------

def source_values(tmp_path, cards, instants, end):
    """Values of the nodes A and B at the given instants, from an ngspice run of the cards."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the source check can't run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    measures = [f"meas tran {node}{k} find v({node}) at={at:.6e}"
                for k, at in enumerate(instants) for node in ("a", "b")]
    deck = "\n".join(["* sources", *cards, "Ra A 0 1k", "Rb B 0 1k", f".tran 1p {end:.6e} 0 1p",
                      ".control", "run", *measures, ".endc", ".end", ""])
    (tmp_path / "sources.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for node in ("a", "b"):
        values[node] = [lanelib.printed(done.stdout, f"{node}{k}") for k in range(len(instants))]
    return values


def test_clock_card_matches_the_pulse_source(tmp_path):
    delay = 37e-12
    pulse = (f"Vb B 0 pulse(0.175 0.525 {delay:.6e} {lane.CLOCK_EDGE} {lane.CLOCK_EDGE} "
             f"{UI - lane.CLOCK_EDGE:.6e} {2 * UI:.6e})")
    # before the first edge, mid-rise, high, mid-fall and low, in the third period
    third = delay + 4 * UI
    instants = [10e-12, third + 5e-12, third + 0.5 * UI, third + UI + 15e-12, third + 1.5 * UI]
    values = source_values(tmp_path, [lane.clock_card("Ba", "A", 0.175, 0.525, delay), pulse], instants, 1e-9)
    assert values["a"] == pytest.approx([0.175, 0.2625, 0.525, 0.2625, 0.175], abs=1e-5)
    assert values["a"] == pytest.approx(values["b"], abs=1e-6)


def test_clock_card_inverted_leg(tmp_path):
    delay = 37e-12
    instants = [10e-12, delay + 0.5 * UI, delay + 1.5 * UI]
    values = source_values(tmp_path, [lane.clock_card("Ba", "A", 0.525, 0.175, delay), "Vb B 0 0"], instants, 0.5e-9)
    assert values["a"] == pytest.approx([0.525, 0.175, 0.525], abs=1e-6)


def test_pattern_card_holds_its_last_level(tmp_path):
    points = [(0.0, 0.0), (0.1e-9, 0.0), (0.12e-9, -1.0), (0.3e-9, -1.0), (0.32e-9, 1.0)]
    pwl = "Vb B 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
    instants = [0.05e-9, 0.11e-9, 0.2e-9, 0.31e-9, 0.9e-9]
    values = source_values(tmp_path, [lane.pattern_card(points, "Ba", "A"), pwl], instants, 1e-9)
    assert values["a"] == pytest.approx([0.0, -0.5, -1.0, 0.0, 1.0], abs=1e-6)
    assert values["a"] == pytest.approx(values["b"], abs=1e-6)


def test_pattern_card_unordered_times_fail():
    with pytest.raises(SimulationError):
        lane.pattern_card([(0.0, 0.0), (2e-10, 1.0), (1e-10, -1.0)])
    with pytest.raises(SimulationError):
        lane.pattern_card([])


# ----------------------------------------------------------------------------
# Codes and agreement
# ----------------------------------------------------------------------------

def test_code_bits_sign_magnitude():
    assert code_bits(5, 7) == [0, 0, 0, 0, 1, 0, 1]
    assert code_bits(-5, 7) == [1, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        code_bits(64, 7)


def test_phase_codes_take_each_phase_its_own():
    codes = {"trim_ea": 5, "trim_eb": -5, "trim_ee": 40, "h2_e": 2, "os_e": -1,
             "trim_oa": 6, "trim_ob": -7, "trim_oe": 41, "h2_o": -3, "os_o": 0}
    even = lane.phase_codes(codes, "even").split()
    odd = lane.phase_codes(codes, "odd").split()
    assert len(even) == len(odd) == 3 * 7 + 2 * 6
    assert even[:7] == lane.levels(5, 7).split() and odd[:7] == lane.levels(6, 7).split()
    assert even[21:27] == lane.levels(2, 6).split() and odd[21:27] == lane.levels(-3, 6).split()
    assert odd[21] == "VDDD" and even[21] == "VSSD"


@pytest.mark.parametrize("model, transistor, expected", [(220.0, 200.0, 10.0), (180.0, 200.0, 10.0),
                                                         (200.0, 100.0, 100.0), (100.0, 200.0, 50.0)])
def test_agreement_known_answer_both_orders(model, transistor, expected):
    assert lane.agreement(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("transistor", [0.0, -20.0, float("nan")])
def test_agreement_closed_transistor_eye_fails(transistor):
    with pytest.raises(SimulationError):
        lane.agreement(100.0, transistor)


# ----------------------------------------------------------------------------
# Clock edge against the sampling instant
# ----------------------------------------------------------------------------

def test_sampling_distance_known_answer():
    instant = 1e-9
    edges = instant + 2 * UI * np.arange(5) + 0.03 * UI
    assert lane.sampling_distance(edges, instant) == pytest.approx(0.03, abs=1e-9)


def test_sampling_distance_sign_and_wrap():
    instant = 1e-9
    early = instant + 2 * UI * np.arange(4) - 0.04 * UI
    assert lane.sampling_distance(early, instant) == pytest.approx(0.04, abs=1e-9)
    # an edge on the other phase is a full UI away, not zero
    assert lane.sampling_distance(early + UI, instant) == pytest.approx(0.96, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_distance_takes_the_worst(order):
    instant = 0.5e-9
    offsets = np.array([0.01, -0.07, 0.02])[::order]
    edges = instant + 2 * UI * np.arange(3) + offsets * UI
    assert lane.sampling_distance(edges, instant) == pytest.approx(0.07, abs=1e-9)


def test_sampling_distance_without_edges_fails():
    with pytest.raises(SimulationError):
        lane.sampling_distance([], 1e-9)


# ----------------------------------------------------------------------------
# Eye windows of the one lane run
# ----------------------------------------------------------------------------

def window_record(levels, arrival, skew_odd=0.0):
    """Slicer inputs that hold levels[k] (V) around the instant of bit k, and the two clocks' edges."""
    count = len(levels)
    t = np.arange(0.0, arrival + (count + 2) * UI, 0.5e-12)
    index = np.clip(np.rint((t - arrival) / UI).astype(int), 0, count - 1)
    signal = np.asarray(levels)[index]
    data = {"t": t, "v(xlane.xeven.sp)": signal / 2, "v(xlane.xeven.sn)": -signal / 2,
            "v(xlane.xodd.sp)": signal / 2, "v(xlane.xodd.sn)": -signal / 2}
    even = arrival + UI * np.arange(0, count, 2)
    odd = arrival + UI * np.arange(1, count, 2) + skew_odd
    clocks = ((even, "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"), (odd, "v(xlane.xodd.sp)", "v(xlane.xodd.sn)"))
    return data, clocks


ZERO_THRESHOLDS = ((0.0, 0.0), (0.0, 0.0))


def test_window_times_known_answer():
    t0, t1 = lane.window_times(1e-9, 2e-9, 10)
    assert t0 == pytest.approx(3e-9 + 10 * UI, abs=1e-15)
    assert t1 - t0 == pytest.approx(lane.WINDOW_BITS * UI, abs=1e-15)


def test_window_eye_known_answer_and_only_its_bits():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    # ones at +100 mV and zeros at -60 mV: margins of 100 and 60 mV about thresholds at 0
    levels = np.where(sent == 1, 0.100, -0.060)
    # a closed bit before the window and one after it must not count
    levels[lane.QUIET_FIRST - 1] = 0.0
    levels[lane.QUIET_FIRST + lane.WINDOW_BITS] = 0.0
    data, clocks = window_record(levels, arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    assert inner.height_mv == pytest.approx(120.0, abs=0.01)
    assert inner.opening_mv == pytest.approx(160.0, abs=0.01)
    # the same closed bit inside the window sits on the threshold
    levels[lane.QUIET_FIRST + 5] = 0.0
    data, clocks = window_record(levels, arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    assert abs(inner.height_mv) < 0.01


def test_window_eye_noisy_window_is_later():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    levels = np.where(sent == 1, 0.100, -0.100)
    levels[lane.NOISY_FIRST:lane.NOISY_FIRST + lane.WINDOW_BITS] *= 0.5
    data, clocks = window_record(levels, arrival)
    quiet = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)
    loud = lane.window_eye(data, sent, arrival, clocks, lane.NOISY_FIRST, ZERO_THRESHOLDS)
    assert quiet.height_mv == pytest.approx(200.0, abs=0.01)
    assert loud.height_mv == pytest.approx(100.0, abs=0.01)


def test_window_eye_short_record_fails():
    sent = lane.prbs.prbs7(lane.QUIET_FIRST + lane.WINDOW_BITS // 2)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.1, -0.1), arrival)
    with pytest.raises(SimulationError):
        lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ZERO_THRESHOLDS)


def test_noisy_window_repeats_the_quiet_bits_at_the_same_phase():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS)
    quiet = sent[lane.QUIET_FIRST:lane.QUIET_FIRST + lane.WINDOW_BITS]
    loud = sent[lane.NOISY_FIRST:lane.NOISY_FIRST + lane.WINDOW_BITS]
    assert np.array_equal(quiet, loud)
    assert (lane.NOISY_FIRST - lane.QUIET_FIRST) % 2 == 0


@pytest.mark.parametrize("even, odd, worst", [
    ((0.030, 0.0), (0.0, 0.0), 0),     # even phase's threshold after a one 30 mV up
    ((0.0, 0.0), (0.030, 0.0), 1),     # the same on the odd phase
])
def test_window_eye_each_phase_about_its_own_thresholds(even, odd, worst):
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.100, -0.100), arrival)
    inner = lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, (even, odd))
    assert inner.phases[worst].height_mv == pytest.approx(140.0, abs=0.01)
    assert inner.phases[1 - worst].height_mv == pytest.approx(200.0, abs=0.01)
    assert inner.height_mv == pytest.approx(140.0, abs=0.01)
    assert inner.opening_mv == pytest.approx(200.0, abs=0.01)


def test_window_eye_needs_a_threshold_pair_for_each_phase():
    sent = lane.prbs.prbs7(lane.NOISY_FIRST + lane.WINDOW_BITS + 20)
    arrival = 0.5e-9
    data, clocks = window_record(np.where(sent == 1, 0.1, -0.1), arrival)
    with pytest.raises(SimulationError):
        lane.window_eye(data, sent, arrival, clocks, lane.QUIET_FIRST, ((0.0, 0.0),))


@pytest.mark.parametrize("late, expected", [(0.0, 1.0), (0.1 * UI, 1.1), (-0.1 * UI, 0.9)])
def test_clock_spacing_known_answer(late, expected):
    ck0 = 1e-9 + 2 * UI * np.arange(20)
    ck180 = ck0 + UI + late
    assert lane.clock_spacing(ck0, ck180) == pytest.approx(expected, abs=1e-9)


def test_clock_spacing_without_edges_fails():
    with pytest.raises(SimulationError):
        lane.clock_spacing([1e-9], [0.5e-9])


# ----------------------------------------------------------------------------
# Bench bodies
# ----------------------------------------------------------------------------

def test_bench_body_drops_title_cells_supply_and_end(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("Title line\n.include \"../build/netlists/ctle.spice\"\n.param vdd=0.70\n"
                     ".param period = 1n\n.include \"data.spice\"\nVdd vdd 0 {vdd}\n.end\n")
    body = lanelib.bench_body(bench).split("\n")
    assert "Title line" not in body and ".end" not in body
    assert not any("netlists" in line or "vdd=0.70" in line for line in body)
    assert ".param period = 1n" in body and "Vdd vdd 0 {vdd}" in body
    assert f'.include "{tmp_path / "data.spice"}"' in body


def test_relative_bench_dir_is_made_absolute(tmp_path, monkeypatch):
    if not (lanelib.ROOT / "build/netlists/slicer.spice").exists():
        pytest.fail("build/netlists is missing: run make netlists first")
    for name in ("SIGNOFF_HEADER", "LANE_CORNER", "LANE_WLOAD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("BENCH_DIR", "runs/tt")
    corner = lanelib.corner_from_environment()
    assert corner.folder == tmp_path / "runs" / "tt"
    assert corner.netlist.is_absolute() and corner.netlist.exists()


def test_a_deck_moves_from_klu_to_the_sparse_solver_once():
    from lanelib import SOLVER, sparse
    text = f"* t\n.option rshunt=1e+12 {SOLVER}\nR1 a 0 1k\n.end\n"
    moved = sparse(text)
    assert ".option rshunt=1e+12 sparse\n" in moved and f" {SOLVER}\n" not in moved
    assert moved.replace(" sparse\n", f" {SOLVER}\n") == text
    with pytest.raises(ValueError):
        sparse("* t\nR1 a 0 1k\n.end\n")


# ----------------------------------------------------------------------------
# Cursors of each phase on the lane's own window
# ----------------------------------------------------------------------------

MAIN = 0.168
TAIL = {3: 6e-3, 4: 4.5e-3, 5: 3.5e-3, 6: 2.5e-3, 7: 2.0e-3, 8: 1.5e-3, 9: 1.0e-3, 10: 0.8e-3}
LATENCY = 6.6e-9
ARRIVAL = lane.START + LATENCY


def phase_pulses(h1_even, h1_odd):
    return [{0: MAIN, 1: h1, **TAIL} for h1 in (h1_even, h1_odd)]


def lane_record(pulses):
    """Slicer inputs of both phases held flat across each bit's sampling instant, with CK0 and CK180
    on the instants of the even and odd bits."""
    sent = lane.sent_pattern(LATENCY)
    levels = 2.0 * sent - 1
    count = sent.size
    values = np.zeros(count)
    for n in range(max(TAIL) + 1, count):
        values[n] = sum(value * levels[n - k] for k, value in pulses[n % 2].items())
    instants = ARRIVAL + np.arange(count) * UI
    t = np.concatenate([[0.0], np.ravel(np.column_stack([instants - 0.4 * UI, instants + 0.4 * UI]))])
    held = np.concatenate([[0.0], np.repeat(values, 2)])
    data = {"t": t, "v(xlane.xeven.sp)": held, "v(xlane.xeven.sn)": np.zeros_like(t),
            "v(xlane.xodd.sp)": held, "v(xlane.xodd.sn)": np.zeros_like(t)}
    clocks = ((instants[0::2], "v(xlane.xeven.sp)", "v(xlane.xeven.sn)"),
              (instants[1::2], "v(xlane.xodd.sp)", "v(xlane.xodd.sn)"))
    return data, sent, clocks, values


def mean_first_tap(samples, bits, previous):
    """Half the difference of the mean sample after a 1 and after a 0, the two current bits averaged."""
    halves = [(samples[(bits == b) & (previous == 1)].mean() - samples[(bits == b) & (previous == 0)].mean()) / 2
              for b in (1, 0)]
    return float(np.mean(halves))


def fitted(pulses, thresholds=((0.0, 0.0), (0.0, 0.0)), model=None):
    data, sent, clocks, values = lane_record(pulses)
    phases = lane.phase_samples(data, sent, ARRIVAL, clocks, lane.FIT_FIRST, lane.FIT_BITS)
    return lane.first_tap_figures(phases, sent, thresholds, 1.5e-3, model), data, sent, clocks


def test_phases_alike_give_one_h1_where_the_mean_splits():
    figures, data, sent, clocks = fitted(phase_pulses(7.44e-3, 7.44e-3))
    assert figures["h1_even_measured_mv"] == pytest.approx(7.44, abs=0.1)
    assert figures["h1_odd_measured_mv"] == pytest.approx(7.44, abs=0.1)
    assert figures["h1_phase_split_steps"] < 0.1 / 1.5
    assert figures["fit_even_samples"] + figures["fit_odd_samples"] == lane.FIT_BITS
    assert figures["main_even_measured_mv"] == pytest.approx(168.0, abs=0.1)
    assert figures["tail_odd_measured_mv"] == pytest.approx(1e3 * sum(TAIL.values()), abs=0.1)

    # the quiet window alone sees 64 of the 127 positions in each phase, and
    # a mean after a 1 against after a 0 there takes in the tail
    quiet = lane.window_samples(data, sent, ARRIVAL, clocks, lane.QUIET_FIRST)
    means = [1e3 * mean_first_tap(*phase) for phase in quiet]
    assert means[0] == pytest.approx(6.70, abs=0.02) and means[1] == pytest.approx(7.89, abs=0.02)


@pytest.mark.parametrize("h1_even, h1_odd", [(6.0e-3, 9.0e-3), (9.0e-3, 6.0e-3)])
def test_phases_unequal_in_both_orders(h1_even, h1_odd):
    thresholds = ((0.0075, -0.0075), (0.0075, -0.0075))
    figures, *_ = fitted(phase_pulses(h1_even, h1_odd), thresholds)
    assert figures["h1_even_measured_mv"] == pytest.approx(1e3 * h1_even, abs=0.05)
    assert figures["h1_odd_measured_mv"] == pytest.approx(1e3 * h1_odd, abs=0.05)
    assert figures["h1_even_placed_mv"] == pytest.approx(7.5)
    assert figures["h1_even_miss_steps"] == pytest.approx(1.0, abs=0.05)
    assert figures["h1_odd_miss_steps"] == pytest.approx(1.0, abs=0.05)
    assert figures["h1_phase_split_steps"] == pytest.approx(2.0, abs=0.05)


def test_placed_thresholds_against_the_fit():
    thresholds = ((0.0105, -0.0045), (-0.0074, 0.0074))
    figures, *_ = fitted(phase_pulses(7.44e-3, 7.44e-3), thresholds)
    assert figures["h1_even_placed_mv"] == pytest.approx(7.5)
    assert figures["h1_even_miss_steps"] == pytest.approx(0.06 / 1.5, abs=0.05)
    assert figures["h1_odd_placed_mv"] == pytest.approx(-7.4)
    assert figures["h1_odd_miss_steps"] == pytest.approx(14.84 / 1.5, abs=0.05)


def test_model_samples_get_the_same_fit():
    _, _, sent, _ = fitted(phase_pulses(7.44e-3, 7.44e-3))
    levels = 2.0 * sent - 1
    model = 0.15 * levels + 0.011 * np.roll(levels, 1) - 0.003 * np.roll(levels, 2)
    model[:2] = 0.0
    figures, data, _, clocks = fitted(phase_pulses(7.44e-3, 7.44e-3), model=model)
    phases = lane.phase_samples(data, sent, ARRIVAL, clocks, lane.FIT_FIRST, lane.FIT_BITS)
    for (_, index), name in zip(phases, ("even", "odd")):
        ones, after = sent[index] == 1, sent[index - 1] == 1
        median = (np.median(model[index][ones & after]) - np.median(model[index][ones & ~after])) / 2
        assert figures[f"h1_{name}_level_model_mv"] == pytest.approx(1e3 * median, abs=1e-9)
    for name in ("even", "odd"):
        assert figures[f"h1_{name}_model_mv"] == pytest.approx(11.0, abs=1e-6)
        assert figures[f"h2_{name}_model_mv"] == pytest.approx(-3.0, abs=1e-6)
        # h2 moves the medians by up to its 3 mV
        assert figures[f"h1_{name}_level_model_mv"] == pytest.approx(11.0, abs=3.0)
        assert figures[f"h1_{name}_measured_mv"] == pytest.approx(7.44, abs=0.1)


@pytest.mark.parametrize("h1_even, h1_odd", [(6.0e-3, 9.0e-3), (9.0e-3, 6.0e-3)])
def test_level_h1_of_each_phase_is_its_median_difference(h1_even, h1_odd):
    figures, data, sent, clocks = fitted(phase_pulses(h1_even, h1_odd))
    phases = lane.phase_samples(data, sent, ARRIVAL, clocks, lane.FIT_FIRST, lane.FIT_BITS)
    for name, (samples, index), h1 in zip(("even", "odd"), phases, (h1_even, h1_odd)):
        ones, after = sent[index] == 1, sent[index - 1] == 1
        median = (np.median(samples[ones & after]) - np.median(samples[ones & ~after])) / 2
        assert figures[f"h1_{name}_level_mv"] == pytest.approx(1e3 * median, abs=1e-9)
        assert figures[f"h1_{name}_level_mv"] == pytest.approx(1e3 * h1, abs=2.0)


def test_a_window_too_short_for_the_fit_fails():
    data, sent, clocks, _ = lane_record(phase_pulses(7.44e-3, 7.44e-3))
    short = lane.phase_samples(data, sent, ARRIVAL, clocks, lane.QUIET_FIRST, 100)
    with pytest.raises(lane.eye.EyeError, match="unknowns"):
        lane.first_tap_figures(short, sent, ((0.0, 0.0), (0.0, 0.0)), 1.5e-3)


def test_a_window_short_of_its_samples_fails():
    data, sent, clocks, _ = lane_record(phase_pulses(7.44e-3, 7.44e-3))
    cut = ((clocks[0][0][:100], *clocks[0][1:]), clocks[1])
    with pytest.raises(SimulationError, match="holds"):
        lane.phase_samples(data, sent, ARRIVAL, cut, lane.FIT_FIRST, lane.FIT_BITS)


def test_model_samples_feed_each_phase_its_own_dacs(monkeypatch):
    monkeypatch.setattr(lane, "SignalPath", lambda params: None)
    monkeypatch.setattr(lane, "model_sequence", lambda path, levels, latency, shift: shift)
    params = {"tap_dac": {"h2_lsb": 1e-3, "h2_lsb_d_low": 2e-3, "offset_lsb": 3e-3}}
    codes = {"h2_e": 2, "h2_o": -1, "os_e": 1, "os_o": 0}
    sent = np.array([1, 0, 0, 1, 1, 1, 0, 0])
    shift = lane.model_samples(params, codes, sent, 0.0)
    # even bits: offset -3 mV, h2 -2 mV after a 1 two bits before and +4 mV after a 0
    # odd bits: no offset, h2 +1 mV after a 1 and -2 mV after a 0
    expected = [-3e-3 + 4e-3, -2e-3, -3e-3 - 2e-3, -2e-3, -3e-3 + 4e-3, 1e-3, -3e-3 - 2e-3, 1e-3]
    assert shift == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Bench clock sources
# ----------------------------------------------------------------------------

def write_clocks(path, t, legs, header=True):
    names = lane.CLOCK_SAVED
    with open(path, "w") as handle:
        if header:
            handle.write(" time " + " ".join(names) + "\n")
        for k in range(t.size):
            handle.write(" ".join(f"{value:.9e}" for value in [t[k], *(column[k] for column in legs)]) + "\n")


def test_clock_energy_sums_both_legs(tmp_path):
    # 0.35 V at each source; the P leg draws 100 uA and the N leg 300 uA over
    # 10 ns of 100 bits: 0.35 * (100 + 300) uA * 10 ns / 100 = 0.14 fJ a bit
    t = np.linspace(0, 20e-9, 2001)
    ones = np.ones_like(t)
    write_clocks(tmp_path / "clocks.txt", t, [0.35 * ones, -100e-6 * ones, 0.35 * ones, -300e-6 * ones])
    energy = lane.clock_energy(tmp_path / "clocks.txt", 5e-9, 15e-9, 100)
    assert energy == pytest.approx(0.35 * 400e-6 * 10e-9 / 100 * 1e12, rel=1e-9)


def test_clock_energy_takes_v_times_i_of_each_leg(tmp_path):
    # a sine current in phase with a sine swing about 0.35 V: the mean of v*i
    # is the half product of the amplitudes, the offset times a zero-mean
    # current adds nothing
    t = np.linspace(0, 10e-9, 100001)
    cycle = np.sin(2 * np.pi * 7e9 * t)
    v = 0.35 + 0.1 * cycle
    i = -1e-3 * cycle
    write_clocks(tmp_path / "clocks.txt", t, [v, i, v, i])
    energy = lane.clock_energy(tmp_path / "clocks.txt", 1e-9, 9e-9, 80)
    assert energy == pytest.approx(2 * 0.5 * 0.1 * 1e-3 * 8e-9 / 80 * 1e12, rel=1e-3)

    # the same current against the N leg's opposite swing: that leg absorbs
    write_clocks(tmp_path / "clocks.txt", t, [v, i, 0.7 - v, i])
    with pytest.raises(Exception, match="absorbs"):
        lane.clock_energy(tmp_path / "clocks.txt", 1e-9, 9e-9, 80)


def test_clock_energy_wrong_sign_or_missing_fails(tmp_path):
    t = np.linspace(0, 20e-9, 2001)
    ones = np.ones_like(t)
    write_clocks(tmp_path / "clocks.txt", t, [0.35 * ones, 100e-6 * ones, 0.35 * ones, 100e-6 * ones])
    with pytest.raises(Exception, match="absorbs"):
        lane.clock_energy(tmp_path / "clocks.txt", 5e-9, 15e-9, 100)
    with pytest.raises(FileNotFoundError):
        lane.clock_energy(tmp_path / "none.txt", 5e-9, 15e-9, 100)
    (tmp_path / "short.txt").write_text(" time v(ckp_s) i(bckp)\n0 0.35 -1e-4\n1e-8 0.35 -1e-4\n")
    with pytest.raises(Exception):
        lane.clock_energy(tmp_path / "short.txt", 1e-9, 5e-9, 100)


# ----------------------------------------------------------------------------
# Energy of the whole lane
# ----------------------------------------------------------------------------

PARTS = {"energy_supply_pj": 0.32, "deser2_energy_pj": 0.004, "ctrl_energy_pj": 0.24,
         "energy_clock_sources_pj": 0.0002}


def test_whole_energy_sums_every_part():
    found = lane.whole_energy(dict(PARTS, eye_height_mv=250.0))
    assert found["energy_pj"] == pytest.approx(0.5642, rel=1e-12)
    assert found["energy_share_ctrl_pct"] == pytest.approx(100 * 0.24 / 0.5642, rel=1e-12)
    assert sum(value for name, value in found.items() if name.startswith("energy_share")) == pytest.approx(100)


@pytest.mark.parametrize("part", sorted(PARTS))
def test_whole_energy_missing_or_empty_part_fails(part):
    with pytest.raises(SimulationError, match=part):
        lane.whole_energy({name: value for name, value in PARTS.items() if name != part})
    with pytest.raises(SimulationError, match=part):
        lane.whole_energy(dict(PARTS, **{part: 0.0}))


@pytest.mark.parametrize("name, wload, rate, expected", [
    ("tt", 1.0, 14e9, True), ("ss", 1.0, 14e9, False), ("tt", 2.0, 14e9, False), ("tt", 1.0, 16e9, False)])
def test_only_the_typical_run_at_14_gbps_sums_every_block(name, wload, rate, expected):
    corner = lanelib.Corner(name, name, 0.7, 25, {"wload": wload})
    assert lane.sums_every_block(corner, rate) is expected
