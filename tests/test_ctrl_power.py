# ============================================================================
# test_ctrl_power.py   tests of the control logic's power bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ctrl_power
from ctrl_power import (PowerError, check_vcd_span, clean_stretch, code_offset, energy_pj, flow_files,
                        gate_sources, lane_bytes, lane_words, read_events, read_power, replay_words, trained_codes)
from measure.prbs import prbs7, words_to_bits

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "power_report.log").read_text()
EVENTS = (CASES / "power_events.txt").read_text()

# ----------------------------------------------------------------------------
# Power report
# ----------------------------------------------------------------------------


def test_report_total_and_parts():
    figures = read_power(REPORT)
    assert figures["power_w"] == pytest.approx(7.0e-4, rel=1e-12)
    assert figures["internal_w"] == pytest.approx(5.6e-4, rel=1e-12)
    assert figures["switching_w"] == pytest.approx(1.39e-4, rel=1e-12)
    assert figures["leakage_w"] == pytest.approx(1.0e-6, rel=1e-12)
    assert (figures["annotated_pins"], figures["design_pins"]) == (9980, 10000)
    assert figures["parasitics"] == "spef"

    # 0.7 mW at 14 Gb/s is 0.05 pJ a bit
    assert energy_pj(figures["power_w"], 14e9) == pytest.approx(0.05, rel=1e-12)


def test_report_in_milliwatts():
    figures = read_power(REPORT.replace("(Watts)", "(mW)"))
    assert figures["power_w"] == pytest.approx(7.0e-7, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (("(Watts)", "(kW)"), "unknown unit"),
    (("Power (Watts)", "Power"), "no report_power table"),
    (("1.000000e-06 7.000000e-04 100.0%", "1.000000e-06 100.0%"), "garbled"),
    (("5.600000e-04 1.390000e-04", "5.600000e-04 1.39O000e-04"), "garbled"),
    (("7.000000e-04 100.0%", "7.000000e-04 100.0"), "garbled"),
    (("7.000000e-04 100.0%", "1.400000e-03 100.0%"), "add up"),
    (("Total ", "Totals "), "0 Total rows"),
    (("Annotated 9980", "Annotated 8000"), "annotated 8000 of 10000"),
    (("Annotated 9980 pin activities.\n", ""), "lines of annotated_pins"),
    (("power_pins 10000\n", ""), "lines of design_pins"),
    (("power_parasitics spef", "power_parasitics nokit"), "unknown source"),
    (("power_unmapped_cells 0", "power_unmapped_cells 3"), "3 cells of the design have no Liberty"),
    (("power_unmapped_cells 0\n", ""), "lines of unmapped_cells"),
    (("[INFO ORD-0030]", "[ERROR ORD-2010]"), "error"),
])
def test_report_faults_raise(change, message):
    text = REPORT.replace(*change)
    assert text != REPORT
    with pytest.raises(PowerError, match=message):
        read_power(text)


def test_report_empty_raises():
    with pytest.raises(PowerError):
        read_power("")


def test_energy_of_no_power_raises():
    for watts in (0.0, -1e-3, float("nan")):
        with pytest.raises(PowerError):
            energy_pj(watts, 14e9)


# ----------------------------------------------------------------------------
# Lane bytes from the demux record
# ----------------------------------------------------------------------------

def test_bytes_at_falling_edges_after_reset():
    pairs = lane_bytes(read_events(EVENTS))

    # the byte before the reset and the last one, never taken, are not there
    assert pairs == [(0x11, 0x22), (0x33, 0x44), (0x55, 0x66), (0x77, 0x88)]
    assert lane_words(pairs) == [(0x3311, 0x4422), (0x7755, 0x8866)]
    assert lane_words(pairs[:3]) == [(0x3311, 0x4422)]


def test_bytes_at_rising_edges_differ():
    # the record's levels at each CK1G75 rise after the reset
    events = read_events(EVENTS)
    rising = [(vector >> 8 & 0xFF, vector & 0xFF) for (time, vector), (_, before) in zip(events[1:], events)
              if vector >> 17 and not before >> 17 and time > 400]
    assert rising != lane_bytes(events)
    assert [(eout, dout) for dout, eout in lane_bytes(events)] != lane_bytes(events)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0.000 10000\n12.5 3zz00\n", "line 2 is garbled"),
    ("0.000 10000\nlate 30000\n", "no time"),
    ("0.000 10000\n12.5 30000 1\n", "garbled"),
    ("0.000 10000\n12.5 40000\n", "out of range"),
    ("10.000 10000\n5.0 30000\n", "back in time"),
    ("0.000 10000\n10.0 30000\n", "no CK1G75 falling edge"),
])
def test_bad_record_raises(text, message):
    with pytest.raises(PowerError, match=message):
        lane_bytes(read_events(text))


def test_bad_bytes_raise():
    with pytest.raises(PowerError, match="two bytes"):
        lane_words([(0x11, 0x122), (0x33, 0x44)])


# ----------------------------------------------------------------------------
# Replay of the lane's words
# ----------------------------------------------------------------------------

def test_clean_stretch_picks_the_longer_either_order():
    short, long = prbs7(40), prbs7(90, seed_state=0x35)
    junk = np.ones(8, dtype=np.uint8)

    # a junk bit or two on either side can obey the recurrence by chance
    first, end = clean_stretch(np.concatenate([junk, short, junk, long]))
    assert 8 + 40 + 5 <= first <= 8 + 40 + 8 and end == 8 + 40 + 8 + 90
    first, end = clean_stretch(np.concatenate([junk, long, junk, short]))
    assert 5 <= first <= 8 and 8 + 90 <= end <= 8 + 90 + 3


def test_all_zero_bits_are_no_stretch():
    first, end = clean_stretch(np.zeros(300, dtype=np.uint8))
    assert end - first < 8


def test_replay_turn_keeps_the_prbs_and_each_error_bit():
    # 24 junk bits, then 392 bits of PRBS-7 with an error bit at every fifth one
    bits = np.concatenate([np.tile([1, 0, 1, 1], 6), prbs7(392)]).astype(np.uint8)
    errors = (np.arange(bits.size) % 5 == 0).astype(np.uint8)
    weights = 1 << np.arange(16)
    words = [(int(d @ weights), int(e @ weights)) for d, e in zip(bits.reshape(-1, 16), errors.reshape(-1, 16))]

    turn, (first, span) = replay_words(words)
    assert span == 254
    assert 18 <= first <= 24
    assert len(turn) == 127

    data = words_to_bits(np.array([word[0] for word in turn]), 16)
    error = words_to_bits(np.array([word[1] for word in turn]), 16)
    looped = np.concatenate([data, data[:7]])
    assert np.all(looped[7:] == looped[:-7] ^ looped[1:-6])
    assert np.array_equal(data[:span], bits[first:first + span])
    assert np.array_equal(error[:span], errors[first:first + span])
    assert np.array_equal(data[span:2 * span], data[:span])


def test_short_stretch_raises():
    bits = prbs7(240)
    words = [(int(d @ (1 << np.arange(16))), 0) for d in bits.reshape(-1, 16)]
    with pytest.raises(PowerError, match="no PRBS-7 stretch of 254 bits"):
        replay_words(words)
    with pytest.raises(PowerError, match="no lane words"):
        replay_words([])


def test_code_offset_either_order():
    trained = {key: 0 for key in ctrl_power.ADAPTED}
    found = dict(trained, trim_ea=2, h2_o=-5)
    assert code_offset(found, trained) == 5
    assert code_offset(trained, found) == 5
    assert code_offset(dict(trained, trim_ea=-7), found) == 9
    assert code_offset(found, dict(trained, trim_ea=-7)) == 9
    with pytest.raises(PowerError, match="no code"):
        code_offset({"trim_ea": 1}, trained)


def test_trained_codes_from_a_lane_log():
    keys = ctrl_power.ADAPTED
    text = "".join(f"code_{key} = {k - 3}\n" for k, key in enumerate(keys)) + "code_fp = 0\neye_height_mv = 247.8\n"
    codes = trained_codes(text)
    assert [codes[key] for key in keys] == [k - 3 for k in range(len(keys))]
    with pytest.raises(PowerError, match=f"no code_{keys[-1]}"):
        trained_codes(text.replace(f"code_{keys[-1]} =", f"code_{keys[-1]} :"))


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# A window from 1000 to 2000 ps with one clock cycle in it
WINDOW_VCD = ("$timescale\n"
              "\t1ps\n"
              "$end\n"
              "$scope module rx_ctrl $end\n"
              "$var wire 1 ! CK1G75 $end\n"
              "$upscope $end\n"
              "$enddefinitions $end\n"
              "#1000\n"
              "$dumpvars\n"
              "0!\n"
              "$end\n"
              "#1286\n"
              "1!\n"
              "#1571\n"
              "0!\n"
              "#2000\n")


def window_vcd(folder):
    path = Path(folder) / "window.vcd"
    path.write_text(WINDOW_VCD)
    return path


def test_vcd_span(tmp_path):
    path = window_vcd(tmp_path)
    check_vcd_span(path, 1000, 2000)
    with pytest.raises(PowerError, match="not over the window"):
        check_vcd_span(path, 1000, 2001)
    with pytest.raises(PowerError, match="not over the window"):
        check_vcd_span(path, 999, 2000)


def test_vcd_faults_raise(tmp_path):
    with pytest.raises(PowerError, match="no VCD"):
        check_vcd_span(tmp_path / "window.vcd", 1000, 2000)
    text = WINDOW_VCD
    in_ns = tmp_path / "ns.vcd"
    in_ns.write_text(text.replace("1ps", "1ns"))
    with pytest.raises(PowerError, match="not in ps"):
        check_vcd_span(in_ns, 1000, 2000)
    no_stamp = tmp_path / "no_stamp.vcd"
    no_stamp.write_text(text.split("#1000")[0])
    with pytest.raises(PowerError, match="no time stamp"):
        check_vcd_span(no_stamp, 1000, 2000)


def test_flow_results_missing_raise(tmp_path):
    with pytest.raises(PowerError, match="no 6_final.odb"):
        flow_files(tmp_path)
    for name in ("6_final.odb", "6_final.v"):
        (tmp_path / name).write_text("")
    with pytest.raises(PowerError, match="no 6_final.sdc"):
        flow_files(tmp_path)
    (tmp_path / "6_final.sdc").write_text("")
    assert flow_files(tmp_path)["spef"] is None
    (tmp_path / "6_final.spef").write_text("")
    assert flow_files(tmp_path)["spef"] == tmp_path / "6_final.spef"


def test_gate_sources(tmp_path):
    sources = gate_sources(tmp_path, CASES / "power_netlist_tap.v")
    copy, window, stubs = sources[:3]
    assert "  window_dump activity_window ();\nendmodule" in copy.read_text()
    assert "$dumpvars(0, rx_ctrl)" in window.read_text()
    assert stubs.read_text() == "module TAPCELL_ASAP7_75t_R;\nendmodule\n"
    assert len(sources) == 3 + len(ctrl_power.LIBERTY_GROUPS) + 1
    assert "module INVx1_ASAP7_75t_L" in sources[-1].read_text()

    with pytest.raises(PowerError, match="_2_ of NOKITx1 has pins"):
        gate_sources(tmp_path, CASES / "power_netlist_unknown.v")
    with pytest.raises(PowerError, match="no netlist"):
        gate_sources(tmp_path, CASES / "power_missing.v")


def test_lvt_models_rename_cells_and_drop_primitives():
    text = ("module INVx1_ASAP7_75t_R (Y, A);\nendmodule\n"
            "primitive altos_dff (q, clk, d);\n table\n endtable\nendprimitive\n"
            "module DFFHQNx1_ASAP7_75t_R (QN, CLK, D);\n altos_dff u (QN, CLK, D);\nendmodule\n")
    renamed = ctrl_power.lvt_models(text)
    assert "module INVx1_ASAP7_75t_L" in renamed and "module DFFHQNx1_ASAP7_75t_L" in renamed
    assert "_ASAP7_75t_R" not in renamed
    assert "primitive" not in renamed and "altos_dff u" in renamed
    with pytest.raises(PowerError, match="no RVT cell"):
        ctrl_power.lvt_models("module nokit_cell (Y);\nendmodule\n")
