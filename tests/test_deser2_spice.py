# ============================================================================
# test_deser2_spice.py   1:2 stage conversion, stimulus, words and energy
# ============================================================================

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deser2_spice as stage
from lanelib import SimulationError, printed, run_ngspice
from measure.wave import WaveformError

CASES   = Path(__file__).resolve().parent / "cases"
TINY    = (CASES / "deser2_tiny.v").read_text()
CELLS   = (CASES / "deser2_cells.sp").read_text()
VDD     = 0.7
PDK     = Path(stage.CELL_LIBRARY).parents[2]


def convert(text=TINY, cells=CELLS):
    return stage.subckt(stage.read_netlist(text), stage.read_library(cells))


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def test_tiny_netlist_known_answer():
    lines = convert().split("\n")
    top = lines[:lines.index(".ends tiny") + 1]

    # each instance in its cell's pin order, whatever order the netlist names them in
    assert top == [
        ".subckt tiny Y A B1 B0 Z1 Z0 VDD VSS",
        "Vtie0 Z0 Y 0",
        "Vtie1 Z1 VSS 0",
        "X_2_ B1 VSS A VDD _0_ NOR2_NOKIT",
        "X_3_ VSS VDD _1_ Y INV_NOKIT",
        "X_4_ _0_ VSS B0 VDD _1_ NOR2_NOKIT",
        ".ends tiny",
    ]


def test_cells_written_for_ngspice():
    text = convert()
    inverter = text[text.index(".subckt INV_NOKIT"):text.index(".ends INV_NOKIT")].strip().split("\n")

    # devices from N without W, $ fields and comments gone, continuations joined
    assert inverter[1:] == [
        "NM0 Y N_A_3 VSS VSS nmos_rvt L=2e-08 nfin=3",
        "NM1 Y N_A_3 VDD VDD pmos_rvt L=2e-08 nfin=3",
        "x_PM_INV_NOKIT%A vss A N_A_2 N_A_3 PM_INV_NOKIT%A",
        "cc_1 Y N_A_2 0.0025f",
    ]
    assert ".subckt PM_INV_NOKIT%A vss 4 2 3\nr1 4 2 12.5\nr2 2 3 2.5\nc1 2 vss 0.0093f\n" in text
    assert "BUF_NOKIT" not in text
    assert "$" not in text


def test_kit_cell_pin_order():
    netlist = ("module one(y, a, b, c); input a; input b; input c; output y;\n"
               "OA21x2_ASAP7_75t_R u (.Y(y), .B(c), .A2(b), .A1(a));\nendmodule\n")
    text = stage.convert_text(netlist, Path(stage.CELL_LIBRARY).read_text())
    assert "Xu a VSS VDD b c y OA21x2_ASAP7_75t_R" in text.split("\n")
    devices = [line for line in text.split("\n") if line[:1] in ("N", "M")]
    assert devices and all(line.startswith("NM") and " W=" not in line for line in devices)


def test_tiny_netlist_runs(tmp_path):
    # Y is B0 or not (A or B1)
    body = "\n".join([
        f".include {PDK}/asap7/models/ngspice/7nm_TT.pm",
        convert(),
        f"Vdd VDD 0 {VDD}",
        "Va A 0 0", "Vb1 B1 0 0", "Vb0 B0 0 0",
        "X1 Y A B1 B0 Z1 Z0 VDD 0 tiny",
        ".control",
        "op", "print v(y) v(z0) v(z1)",
        f"alter va dc={VDD}", "op", "print v(y)",
        ".endc",
    ])
    corner = SimpleNamespace(folder=tmp_path)
    text = run_ngspice(corner, "* tiny\n" + body + "\n.end\n", "tiny")
    high = [float(v) for v in re.findall(r"(?m)^v\(y\) = (\S+)", text)]
    assert high[0] > 0.95 * VDD and high[1] < 0.05 * VDD
    assert printed(text, "v(z0)") > 0.95 * VDD
    assert abs(printed(text, "v(z1)")) < 0.01


@pytest.mark.parametrize("old, new, message", [
    ("wire _0_;", "wire _0_", "expected"),
    (".A(_1_)", ".A()", "unconnected"),
    (".A(_1_)", ".Q(_1_)", "has no pin Q"),
    ("    .Y(Y),\n    .A(_1_)", "    .Y(Y)", "pin A of INV_NOKIT is not connected"),
    (".B(B[1])", ".B(B[2])", "outside its declared range"),
    (".B(B[1])", ".B(B)", "pin B takes 2 bits"),
    (".B(_0_)", ".B(_9_)", "_9_ is not declared"),
    ("1'b0", "1'bx", "not all zeros and ones"),
    ("wire _1_;", "wire _1_; #5", "can't read"),
    ("endmodule", "", "no endmodule"),
    ("wire _1_;", "reg _1_;", "no place"),
    ("{ 1'b0, Y }", "{ 2'b00, Y }", "assign of 3 bits to 2"),
    (".A(A),", ".A(A),\n    .A(A),", "connected twice"),
])
def test_garbled_netlist_raises(old, new, message):
    assert old in TINY
    with pytest.raises(stage.NetlistError, match=message):
        convert(TINY.replace(old, new, 1))


def test_unknown_cell_raises():
    with pytest.raises(stage.NetlistError, match="no cell INV_OTHER"):
        convert(TINY.replace("INV_NOKIT", "INV_OTHER"))
    with pytest.raises(stage.NetlistError, match="no subcircuit pm_inv_nokit%a"):
        convert(cells=CELLS.replace("PM_INV_NOKIT%A vss 4 2 3", "PM_INV_LOST%A vss 4 2 3"))


@pytest.mark.parametrize("old, new, message", [
    ("c1 Y VSS 0.05f", "L1 Y VSS 1n", "no rule"),
    (".ends\n\n.subckt BUF_NOKIT", "\n.subckt BUF_NOKIT", ".subckt inside"),
    ("M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1", "M0 Y A nmos_rvt", "fewer than four nodes"),
])
def test_garbled_library_raises(old, new, message):
    assert old in CELLS
    with pytest.raises(stage.NetlistError, match=message):
        stage.read_library(CELLS.replace(old, new, 1))


def test_missing_files_raise(tmp_path):
    with pytest.raises(stage.NetlistError, match="no file"):
        stage.convert(tmp_path / "none.v", CASES / "deser2_cells.sp")
    with pytest.raises(stage.NetlistError, match="no file"):
        stage.convert(CASES / "deser2_tiny.v", tmp_path / "none.sp")


# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------

def test_thinned_keeps_corners_only():
    t = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((t - 0.4e-9) / 0.1e-9, 0, 1) * VDD
    wiggle = 1e-3 * np.sin(2 * np.pi * t / 50e-12)
    kept_t, kept_v = stage.thinned(t, ramp + wiggle, 5e-3)
    assert kept_t.size <= 6
    assert np.max(np.abs(np.interp(t, kept_t, kept_v) - ramp - wiggle)) <= 5e-3
    assert np.any(np.isclose(kept_t, 0.4e-9)) and np.any(np.isclose(kept_t, 0.5e-9))

    # a 20 mV bump stays
    bump = ramp + np.where(np.abs(t - 0.8e-9) < 5e-12, 20e-3, 0)
    assert np.any(np.abs(stage.thinned(t, bump, 5e-3)[0] - 0.8e-9) < 6e-12)

    # equal times keep the later value
    kept_t, kept_v = stage.thinned(np.array([0, 1e-9, 1e-9, 2e-9]), np.array([0, 0.1, 0.7, 0.7]))
    assert list(kept_t) == [0, 1e-9, 2e-9] and kept_v[1] == 0.7


def lane_record():
    t = np.linspace(0, 4e-9, 401)
    data = {"t": t, "v(ck1g75)": np.where(t % 1.14e-9 < 0.57e-9, VDD, 0.0)}
    for k in range(8):
        data[f"v(dout{k})"] = np.full(t.size, VDD * (k % 2))
    return data, ["v(ck1g75)"] + [f"v(dout{k})" for k in range(7, -1, -1)]


def test_sources_and_reset():
    data, saved = lane_record()
    text, points = stage.stage_sources(data, saved, (2.5e-9, 2.7e-9), VDD, 2e-9)
    assert text.count("pwl(") == 10 and "VDOUT7 DOUT7 0" in text and "VCK1G75 CK1G75 0" in text
    assert points < 60

    # RSTN crosses half the supply at the reset times
    card = text[text.index("VRSTN"):]
    points = np.array([[float(x) for x in line[1:].split()] for line in card.split("\n")
                       if line.startswith("+ ") and len(line.split()) == 3])
    falls = points[:, 0][np.flatnonzero(np.diff(points[:, 1]) < 0)]
    rises = points[:, 0][np.flatnonzero(np.diff(points[:, 1]) > 0)]
    assert np.interp(2.5e-9, points[:, 0], points[:, 1]) == pytest.approx(VDD / 2)
    assert np.interp(2.7e-9, points[:, 0], points[:, 1]) == pytest.approx(VDD / 2)
    assert len(falls) == 1 and len(rises) == 2 and rises[0] == 0.0

    with pytest.raises(SimulationError, match="before the supply"):
        stage.stage_sources(data, saved, (1.5e-9, 2.7e-9), VDD, 2e-9)


def test_missing_lane_node_raises():
    data, saved = lane_record()
    del data["v(dout3)"]
    with pytest.raises(SimulationError, match=r"no v\(dout3\)"):
        stage.stage_sources(data, saved, (2.5e-9, 2.7e-9), VDD, 2e-9)
    with pytest.raises(SimulationError, match="not a node voltage"):
        stage.input_nodes(["i(vdd)"])


def test_output_loads():
    netlist = stage.read_netlist("module m(CK875, DATA, D); output CK875; output [1:0] DATA; input D;\nendmodule\n")
    lines = stage.output_loads(netlist).split("\n")
    assert lines == ["Cload_CK875 CK875 0 {4.628990e-16+cwire*cfac}",
                     "Cload_DATA1 DATA1 0 {5.616790e-16+cwire*cfac}",
                     "Cload_DATA0 DATA0 0 {5.616790e-16+cwire*cfac}"]


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def word_result(word, port="DATA", level=None):
    t = np.array([0.0, 1e-9, 2e-9])
    result = {"t": t}
    for bit in range(16):
        value = VDD if (word >> bit) & 1 else 0.0
        result[f"v({port.lower()}{bit})"] = np.full(t.size, value)
    if level is not None:
        result[f"v({port.lower()}5)"][:] = level
    return result


def test_stage_words_bit_order():
    instants = np.array([0.5e-9, 1.5e-9])
    assert list(stage.stage_words(word_result(0xA5C3), "DATA", instants, VDD)) == [0xA5C3, 0xA5C3]
    assert list(stage.stage_words(word_result(0x0001, "ERR"), "ERR", instants, VDD)) == [1, 1]
    with pytest.raises(SimulationError, match=r"DATA\[5\] is at 0.350 V, no level"):
        stage.stage_words(word_result(0xA5C3, level=0.35), "DATA", instants, VDD)
    with pytest.raises(SimulationError, match=r"no v\(err0\)"):
        stage.stage_words(word_result(0xA5C3), "ERR", instants, VDD)


def test_compare_words():
    instants = np.array([1e-9, 2e-9, 3e-9])
    assert stage.compare_words("DATA", instants, [1, 2, 3], [1, 2, 3]) == 3
    with pytest.raises(SimulationError, match="DATA at 2.0000 ns is 0002 on the transistors and 0004"):
        stage.compare_words("DATA", instants, [1, 2, 3], [1, 4, 3])
    with pytest.raises(SimulationError, match="ERR at 1.0000 ns is 0005 on the transistors and 0001"):
        stage.compare_words("ERR", instants, [5, 2, 3], [1, 2, 3])
    with pytest.raises(SimulationError, match="2 transistor words against 3"):
        stage.compare_words("DATA", instants, [1, 2], [1, 2, 3])


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_pwl_current():
    # 1 mA for 1 ns with 1 ns ramps either side is 2 pC, 1.4 pJ at 0.7 V
    result = {"t": np.array([0, 1e-9, 2e-9, 3e-9, 4e-9]), "i(vstage)": np.array([0, -1e-3, -1e-3, 0, 0])}
    assert stage.stage_energy(result, VDD, 0, 4e-9, 7) == pytest.approx(0.2, rel=1e-12)
    assert stage.stage_energy(result, VDD, 1e-9, 2e-9, 7) == pytest.approx(0.1, rel=1e-12)
    assert stage.stage_energy(result, VDD, 0.5e-9, 1e-9, 1) == pytest.approx(0.7 * 0.375, rel=1e-12)

    with pytest.raises(WaveformError, match="current sign"):
        stage.stage_energy({**result, "i(vstage)": -result["i(vstage)"]}, VDD, 0, 4e-9, 7)
    with pytest.raises(WaveformError, match="outside the data"):
        stage.stage_energy(result, VDD, 0, 5e-9, 7)
    with pytest.raises(SimulationError, match="no supply current"):
        stage.stage_energy({"t": result["t"]}, VDD, 0, 4e-9, 7)


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def test_pieces_cover_the_span():
    # 9.0 ns to 20.4 ns in pieces of 2.2 ns, a lead of 4.4 ns and words of 1 ns
    spans = stage.pieces(9.0e-9, 20.4e-9, 2.2e-9, 4.4e-9, 1e-9)
    assert [round(span.shift * 1e12) for span in spans] == [4000, 6000, 9000, 11000, 13000, 15000]
    assert [round(span.start * 1e12) for span in spans] == [5000, 5200, 4400, 4600, 4800, 5000]
    assert [round((span.end - span.start) * 1e12) for span in spans] == [2200] * 5 + [400]
    # every shift is whole words, and every part begins within a word after the lead
    assert all(abs(span.shift / 1e-9 - round(span.shift / 1e-9)) < 1e-9 for span in spans)
    assert all(4.4e-9 - 1e-18 <= span.start < 5.4e-9 for span in spans)
    # the parts tile the span in record time
    parts = [(span.shift + span.start, span.shift + span.end) for span in spans]
    assert parts[0][0] == pytest.approx(9.0e-9) and parts[-1][1] == pytest.approx(20.4e-9)
    assert all(b == pytest.approx(c) for (_, b), (c, _) in zip(parts, parts[1:]))

    # a span shorter than a piece is one piece
    [span] = stage.pieces(6e-9, 7e-9, 5e-9, 4.4e-9, 1e-9)
    assert span.shift == pytest.approx(1e-9) and span.end - span.start == pytest.approx(1e-9)
    with pytest.raises(SimulationError, match="within the stage's lead"):
        stage.pieces(4e-9, 9e-9, 2e-9, 4.4e-9, 1e-9)
    with pytest.raises(SimulationError, match="no piece"):
        stage.pieces(9e-9, 8e-9, 1e-9, 4.4e-9, 1e-9)
    with pytest.raises(SimulationError, match="no piece"):
        stage.pieces(9e-9, 10e-9, 0.0, 4.4e-9, 1e-9)


def test_shifted_record_starts_at_the_shift():
    t = np.linspace(0, 4e-9, 401)
    data = {"t": t, "v(a)": t * 1e9, "v(b)": 4.0 - t * 1e9}
    moved = stage.shifted(data, ["v(a)", "v(b)"], 1.005e-9)
    assert moved["t"][0] == 0.0 and moved["t"][-1] == pytest.approx(2.995e-9)
    assert moved["v(a)"][0] == pytest.approx(1.005) and moved["v(b)"][0] == pytest.approx(2.995)
    # a later time reads the record's value that much later, not earlier
    assert np.interp(1e-9, moved["t"], moved["v(a)"]) == pytest.approx(2.005)

    with pytest.raises(SimulationError, match="outside the lane's record"):
        stage.shifted(data, ["v(a)"], 5e-9)
    with pytest.raises(SimulationError, match="outside the lane's record"):
        stage.shifted(data, ["v(a)"], -1e-12)
    with pytest.raises(SimulationError, match=r"no v\(c\)"):
        stage.shifted(data, ["v(c)"], 1e-9)
