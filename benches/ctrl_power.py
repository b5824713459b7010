#!/usr/bin/env python3
# ============================================================================
# ctrl_power.py   rx_ctrl power on the lane's words, routed design
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np
from cocotb_tools.runner import Icarus, get_results

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from lanelib import BIT_RATE  # noqa: E402
from measure.prbs import PRBS7_PERIOD, words_to_bits  # noqa: E402
from model.fit import cpu_seconds  # noqa: E402
from model.train import ADAPTED, COCOTB_DIR, build  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

FLOW_HOME      = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM       = FLOW_HOME / "platforms/asap7"
CELL_MODELS    = PLATFORM / "verilog/stdcell"
LIBERTY_DIR    = PLATFORM / "lib/NLDM"
LIBERTY_GROUPS = ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")
RCX_RULES      = PLATFORM / "rcx_patterns.rules"
POWER_TCL      = ROOT / "flow/power.tcl"
TOP            = "rx_ctrl"

SEED           = 1        # the model bench's training seed
TRACK          = 4
BRING_UP_WORDS = 8192     # TRACK is reached in about 3100 words at tt
# On the first routed rx_ctrl with the tt lane words of the sign-off run of
# c7a5f98, 127 words read 3.418 mW, 508 words 3.410 mW and 1016 words
# 3.408 mW.
WINDOW_WORDS   = 508      # four turns of a 127-word replay
BYTE_BITS      = 8
WORD_BITS      = 16
MIN_ANNOTATED  = 0.9      # share of the design's pins that the VCD must annotate

# Words of the lane go round in a loop of whole pairs of PRBS-7 periods, so
# that the checker stays locked across the turn and each bit stays on its
# own slicer phase.
LOOP_BITS      = 2 * PRBS7_PERIOD

# Unit of the report's power columns, in watts
POWER_UNITS    = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9}


class PowerError(RuntimeError):
    """A power run or report that can't give a figure."""


# ----------------------------------------------------------------------------
# Lane words from the demux record
# ----------------------------------------------------------------------------

CLOCK_BIT = 17
RESET_BIT = 16


def read_events(text):
    """The demux record as (time in ps, vector) pairs, times never falling.

    Each line is a time in ps and the 18-bit vector {CK1G75, RSTN, DOUT[7:0],
    EOUT[7:0]} in hex.
    """
    events = []
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(r"[0-9a-fA-F]{1,5}", fields[1]):
            raise PowerError(f"demux record line {number} is garbled: {line!r}")
        try:
            at = float(fields[0])
        except ValueError:
            raise PowerError(f"demux record line {number} has no time: {line!r}") from None
        vector = int(fields[1], 16)
        if not math.isfinite(at) or vector >> (CLOCK_BIT + 1):
            raise PowerError(f"demux record line {number} is out of range: {line!r}")
        if events and at < events[-1][0]:
            raise PowerError(f"demux record line {number} goes back in time")
        events.append((at, vector))
    if not events:
        raise PowerError("the demux record is empty")
    return events


def lane_bytes(events):
    """DOUT and EOUT as the 1:2 stage takes them, at each CK1G75 fall after the last reset.

    Each byte pair is the levels just before the falling edge, in order.
    """
    taken = []
    for (_, before), (_, after) in zip(events, events[1:]):
        # a reset drops every byte before it
        if not (after >> RESET_BIT) & 1:
            taken = []
            continue
        if (before >> CLOCK_BIT) & 1 and not (after >> CLOCK_BIT) & 1:
            taken.append(((before >> BYTE_BITS) & 0xFF, before & 0xFF))
    if not taken:
        raise PowerError("the demux record has no CK1G75 falling edge after its last reset")
    return taken


def lane_words(pairs):
    """(data, error) words of byte pairs, the first byte after reset the low one.

    A last byte without its pair is dropped.
    """
    pairs = list(pairs)
    for dout, eout in pairs:
        if not (0 <= int(dout) <= 0xFF and 0 <= int(eout) <= 0xFF):
            raise PowerError(f"byte pair {dout}, {eout} is not two bytes")
    return [(pairs[k][0] | pairs[k + 1][0] << BYTE_BITS, pairs[k][1] | pairs[k + 1][1] << BYTE_BITS)
            for k in range(0, len(pairs) - 1, 2)]


def clean_stretch(bits):
    """First and end index of the longest run of bits that is a PRBS-7, its first seven bits included.

    Every bit after the first seven obeys b[k] = b[k-7] ^ b[k-6] with a
    non-zero history, as the logic's checker takes it.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    best = (0, 0)
    start = 0
    for k in range(7, len(bits) + 1):
        good = k < len(bits) and bits[k] == bits[k - 7] ^ bits[k - 6] and bits[k - 7:k].any()
        if not good:
            if k - start > best[1] - best[0]:
                best = (start, k)
            start = k - 6
    return best


def replay_words(words, loop_bits=LOOP_BITS):
    """One turn of the lane's words for the logic, cut from the longest PRBS-7 stretch of its data.

    The turn holds the most whole loops of loop_bits that the stretch holds,
    data and error bits together, and is as many words as brings the loop
    back to a word boundary.
    """
    if not words:
        raise PowerError("no lane words to replay")
    data = words_to_bits(np.array([word[0] for word in words]), WORD_BITS)
    error = words_to_bits(np.array([word[1] for word in words]), WORD_BITS)
    first, end = clean_stretch(data)
    loops = (end - first) // loop_bits
    if loops < 1:
        raise PowerError(f"the lane's data holds no PRBS-7 stretch of {loop_bits} bits "
                         f"(longest {end - first} bits)")
    span = loops * loop_bits
    turn = math.lcm(span, WORD_BITS)
    index = first + np.arange(turn) % span
    weights = 1 << np.arange(WORD_BITS)
    data_words = (data[index].reshape(-1, WORD_BITS).astype(np.int64) * weights).sum(axis=1)
    error_words = (error[index].reshape(-1, WORD_BITS).astype(np.int64) * weights).sum(axis=1)
    return [(int(d), int(e)) for d, e in zip(data_words, error_words)], (first, span)


# ----------------------------------------------------------------------------
# Gate-level simulation
# ----------------------------------------------------------------------------

# Opened by the test at the first replayed word. The test ends at the
# window's close, and Icarus writes that end time as the last time stamp,
# which read_vcd takes as the end of the window.
WINDOW_MODULE = """\
`timescale 1ps / 1ps
module window_dump;
    reg DUMP = 1'b0;
    always @(posedge DUMP) begin
        $dumpfile("window.vcd");
        $dumpvars(0, rx_ctrl);
    end
endmodule
"""


# The flow takes LVT cells beside RVT ones. The platform models only the RVT
# cells, and each LVT cell has the function of the RVT cell of the same
# name, so the LVT models are a run-time copy of the RVT ones, renamed.
VT_SUFFIXES = ("RVT", "LVT")
PRIMITIVE   = re.compile(r"(?ms)^\s*primitive\b.*?^\s*endprimitive\b[^\n]*\n?")


def cell_models(folder):
    """The platform's RVT TT cell models and, written into folder, their LVT copies."""
    models = sorted(CELL_MODELS.glob("asap7sc7p5t_*_RVT_TT_*.v"))
    if len(models) != len(LIBERTY_GROUPS):
        raise PowerError(f"{len(models)} RVT TT cell models in {CELL_MODELS}, not {len(LIBERTY_GROUPS)}")
    renamed = "".join(lvt_models(model.read_text()) for model in models)
    copy = Path(folder) / "asap7sc7p5t_LVT_from_RVT_TT.v"
    copy.write_text(renamed)
    return [*models, copy]


def lvt_models(text):
    """RVT cell models renamed to their LVT cells, without the primitives that the RVT files define."""
    renamed = PRIMITIVE.sub("", text).replace("_ASAP7_75t_R", "_ASAP7_75t_L")
    if "_ASAP7_75t_L" not in renamed:
        raise PowerError("the cell models hold no RVT cell to rename")
    return renamed


def liberty_files():
    """The typical Liberty files of the platform, one a group and threshold flavour."""
    found = []
    for flavour in VT_SUFFIXES:
        for group in LIBERTY_GROUPS:
            files = sorted(LIBERTY_DIR.glob(f"asap7sc7p5t_{group}_{flavour}_TT_nldm_2*.lib*"))
            if len(files) != 1:
                raise PowerError(f"{len(files)} TT Liberty files of group {group} {flavour} in {LIBERTY_DIR}, "
                                 "not one")
            found += files
    return found


INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.M | re.S)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}


def gate_sources(folder, netlist):
    """The netlist with the VCD's window in it, stubs of physical-only cells, the cell models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.exists():
        raise PowerError(f"no netlist {netlist}")
    text = netlist.read_text()
    top = re.search(rf"(?m)^\s*module\s+{TOP}\b", text)
    if top is None:
        raise PowerError(f"{netlist} holds no module {TOP}")
    end = text.find("endmodule", top.end())
    if end < 0:
        raise PowerError(f"module {TOP} in {netlist} has no endmodule")

    # a cell without a model must have no pin connected
    models = cell_models(folder)
    defined = set()
    for model in models:
        defined.update(re.findall(r"(?m)^\s*module\s+(\w+)", model.read_text()))
    stubs = {}
    for cell, name, pins in INSTANCE.findall(text[top.end():end]):
        if cell in KEYWORDS or cell in defined:
            continue
        if pins.strip():
            raise PowerError(f"{netlist}: instance {name} of {cell} has pins but no cell model")
        stubs[cell] = f"module {cell};\nendmodule\n"

    copy = folder / f"{TOP}.gates.v"
    copy.write_text("`timescale 1ps / 1ps\n" + text[:end] + "  window_dump activity_window ();\n" + text[end:])
    window = folder / "window_dump.v"
    window.write_text(WINDOW_MODULE)
    sources = [copy, window]
    if stubs:
        stub_file = folder / "physical_stubs.v"
        stub_file.write_text("".join(stubs[cell] for cell in sorted(stubs)))
        sources.append(stub_file)
    return sources + models


class DumpingIcarus(Icarus):
    """Icarus as cocotb runs it, but with the design's own $dumpvars left on.

    The runner passes -none to vvp whenever it writes no waves itself, and
    its own waves are FST, which read_vcd can't take.
    """

    def _test_command(self):
        return [[argument for argument in command if argument != "-none"] for command in super()._test_command()]


def simulate(build_dir, folder, config):
    """Run the activity test with its configuration file and return its result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    (folder / "config.json").write_text(json.dumps(dict(config, result=str(result)), indent=1))

    # The project's model package must come ahead of benches/model.py in
    # the simulator's Python, so the path is set for the run only.
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT), str(COCOTB_DIR)]
    log = folder / "sim.log"
    try:
        xml = DumpingIcarus().test(test_module="activity", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                   testcase="window", build_dir=build_dir, test_dir=folder,
                                   extra_env={"BANTRA_CONFIG": str(folder / "config.json")},
                                   timescale=("1ps", "1ps"), log_file=log, results_xml=str(folder / "results.xml"))
        failed = get_results(xml)[1]
    except (RuntimeError, SystemExit) as error:
        raise PowerError(f"the gate-level window did not finish ({error}); see {log}") from None
    finally:
        sys.path[:] = saved
    if not result.exists():
        raise PowerError(f"the gate-level window wrote no result; see {log}")
    outcome = json.loads(result.read_text())
    if outcome.get("error") or failed:
        raise PowerError(f"the gate-level window failed: {outcome.get('error', 'see ' + str(log))}")
    return outcome


def simulate_window(folder, netlist, params, words, window_words=WINDOW_WORDS, bring_up_words=BRING_UP_WORDS,
                    seed=SEED):
    """Bring rx_ctrl's gates up on the model lane, replay words in TRACK with the VCD on, and return the result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "params.json"
    params_file.write_text(json.dumps(params, indent=1))
    before = cpu_seconds()
    build_dir = build(folder, gate_sources(folder / "gates", netlist))
    build_cpu = cpu_seconds() - before
    config = {"params": str(params_file), "seed": int(seed), "offsets": {}, "noise_mv": 1.0, "jitter_ps": 0.5,
              "phase": None, "registers": [], "bring_up_words": int(bring_up_words),
              "window_words": int(window_words), "lane_words": [list(word) for word in words]}
    run = folder / "window"
    (run / "window.vcd").unlink(missing_ok=True)
    outcome = simulate(build_dir, run, config)
    for name in ("state_at_open", "state_at_close"):
        if outcome[name] != TRACK:
            raise PowerError(f"rx_ctrl is in state {outcome[name]}, not TRACK, at the window's "
                             f"{name.split('_')[-1]}")
    if outcome["unlocked_words"] or not outcome["locked"]:
        raise PowerError(f"rx_ctrl was out of PRBS-7 lock for {outcome['unlocked_words']} words of the window")

    # edges sit on the bench's 1 ps grid
    window_s = (outcome["closed_ps"] - outcome["opened_ps"]) * 1e-12
    expected_s = window_words * WORD_BITS / BIT_RATE
    if abs(window_s - expected_s) > 2e-12:
        raise PowerError(f"the window lasted {window_s * 1e9:.4f} ns, not {window_words} words "
                         f"({expected_s * 1e9:.4f} ns)")
    outcome["vcd"] = str(run / "window.vcd")
    outcome["build_cpu_s"] = build_cpu
    check_vcd_span(outcome["vcd"], outcome["opened_ps"], outcome["closed_ps"])
    return outcome


def check_vcd_span(path, opened_ps, closed_ps):
    """The VCD must run from the window's opening to its close, in ps."""
    path = Path(path)
    if not path.exists():
        raise PowerError(f"no VCD {path}")
    stamps = []
    scale = None
    with path.open() as vcd:
        for line in vcd:
            if scale is None and line.startswith("$timescale"):
                scale = line + vcd.readline()
            elif line.startswith("#"):
                stamps.append(line)
                del stamps[1:-1]
    if scale is None or not re.search(r"\b1\s*ps\b", scale):
        raise PowerError(f"{path} is not in ps: {scale!r}")
    if not stamps:
        raise PowerError(f"{path} has no time stamp")
    first, last = int(stamps[0][1:]), int(stamps[-1][1:])
    if (first, last) != (int(opened_ps), int(closed_ps)):
        raise PowerError(f"{path} runs from {first} to {last} ps, not over the window {opened_ps} to {closed_ps} ps")


# ----------------------------------------------------------------------------
# OpenROAD power
# ----------------------------------------------------------------------------

def flow_files(results):
    """The routed database, netlist, SDC and, where the flow wrote one, SPEF of a flow's results."""
    results = Path(results).resolve()
    files = {"odb": results / "6_final.odb", "netlist": results / "6_final.v", "sdc": results / "6_final.sdc"}
    for name, path in files.items():
        if not path.exists():
            raise PowerError(f"the flow's results in {results} have no {path.name}")
    spef = results / "6_final.spef"
    files["spef"] = spef if spef.exists() else None
    return files


def run_power(folder, files, vcd):
    """Run report_power on the routed design with the VCD's activity.

    Returns the log text and OpenROAD's CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not POWER_TCL.exists():
        raise PowerError(f"no {POWER_TCL}")
    env = dict(os.environ, POWER_ODB=str(files["odb"]), POWER_SDC=str(files["sdc"]),
               POWER_LIBERTY=" ".join(str(path) for path in liberty_files()), POWER_VCD=str(Path(vcd).resolve()),
               POWER_SCOPE=TOP, POWER_SPEF=str(files["spef"] or ""), POWER_RCX_RULES=str(RCX_RULES))
    log = folder / "power.log"
    before = cpu_seconds()
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(POWER_TCL)], cwd=folder,
                              env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise PowerError("openroad is not on the PATH") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise PowerError(f"openroad exit code {done.returncode}; see {log}")
    return done.stdout, cpu_seconds() - before


def read_power(text):
    """Total power (W), annotated pins, the design's pins and the parasitics' source, from the power log.

    The report's Total row must carry four numbers and a share, its columns
    a known unit, and every cell must have its Liberty cell.
    """
    if re.search(r"(?m)^\[ERROR", text):
        raise PowerError(f"OpenROAD reported an error: {re.search(r'(?m)^.ERROR.*$', text)[0]}")
    heading = re.search(r"(?m)^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n\s*Power\s+Power\s+Power\s+"
                        r"Power\s+\((\w+)\)\s*$", text)
    if heading is None:
        raise PowerError("no report_power table in the log")
    unit = heading[1]
    if unit not in POWER_UNITS:
        raise PowerError(f"report_power gives power in {unit!r}, an unknown unit")
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    total = re.findall(r"(?m)^\s*Total\b(.*)$", text[heading.end():])
    if len(total) != 1:
        raise PowerError(f"the report has {len(total)} Total rows, not one")
    fields = total[0].split()
    if len(fields) != 5 or not all(re.fullmatch(number, field) for field in fields[:4]) or \
            not re.fullmatch(rf"{number}%", fields[4]):
        raise PowerError(f"the Total row is garbled: {total[0].strip()!r}")
    internal, switching, leakage, watts = (float(field) * POWER_UNITS[unit] for field in fields[:4])
    if not all(math.isfinite(value) for value in (internal, switching, leakage, watts)):
        raise PowerError(f"the Total row is not finite: {total[0].strip()!r}")
    if watts <= 0 or abs(internal + switching + leakage - watts) > 0.01 * watts:
        raise PowerError(f"the Total row's parts do not add up to its total: {total[0].strip()!r}")

    figures = {"power_w": watts, "internal_w": internal, "switching_w": switching, "leakage_w": leakage}
    for key, pattern in (("annotated_pins", r"Annotated (\d+) pin activities"),
                         ("design_pins", r"(?m)^power_pins (\d+)\s*$"),
                         ("unmapped_cells", r"(?m)^power_unmapped_cells (\d+)\s*$"),
                         ("parasitics", r"(?m)^power_parasitics (\w+)\s*$")):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise PowerError(f"the log holds {len(found)} lines of {key}, not one")
        figures[key] = found[0] if key == "parasitics" else int(found[0])
    if figures["unmapped_cells"]:
        raise PowerError(f"{figures['unmapped_cells']} cells of the design have no Liberty cell")
    if figures["parasitics"] not in ("spef", "extracted"):
        raise PowerError(f"unknown source of parasitics {figures['parasitics']!r}")
    if figures["design_pins"] < 1 or figures["annotated_pins"] < MIN_ANNOTATED * figures["design_pins"]:
        raise PowerError(f"the VCD annotated {figures['annotated_pins']} of {figures['design_pins']} pins, "
                         f"under {MIN_ANNOTATED:.0%}")
    return figures


# ----------------------------------------------------------------------------
# Energy per bit
# ----------------------------------------------------------------------------

def energy_pj(watts, rate=BIT_RATE):
    """Energy per bit (pJ) of a power (W) at a bit rate (b/s)."""
    if not (math.isfinite(watts) and watts > 0 and rate > 0):
        raise PowerError(f"no energy per bit from {watts!r} W at {rate!r} b/s")
    return watts / rate * 1e12


def code_offset(found, trained, keys=ADAPTED):
    """Largest distance in LSB between two sets of codes over the adapted ones."""
    missing = [key for key in keys if key not in found or key not in trained]
    if missing:
        raise PowerError(f"no code {missing[0]} to compare")
    return max(abs(int(found[key]) - int(trained[key])) for key in keys)


def ctrl_energy_figures(folder, flow_results, params, pairs, codes, window_words=WINDOW_WORDS):
    """rx_ctrl's energy per bit (pJ) on the lane's byte pairs, ctrl_energy_pj, with its other figures.

    pairs are the lane's (DOUT, EOUT) bytes at each CK1G75 fall, as
    lane_bytes takes them, params the model fitted at the corner and codes
    the trained codes that the lane ran with. flow_results is the folder of
    the routed design.
    """
    folder = Path(folder)
    files = flow_files(flow_results)
    words, (first_bit, span) = replay_words(lane_words(pairs))
    outcome = simulate_window(folder, files["netlist"], params, words, window_words)
    started = time.monotonic()
    text, openroad_cpu = run_power(folder / "power", files, outcome["vcd"])
    report = read_power(text)
    return {
        "ctrl_energy_pj":         energy_pj(report["power_w"]),
        "ctrl_power_mw":          report["power_w"] * 1e3,
        "ctrl_switching_mw":      report["switching_w"] * 1e3,
        "ctrl_internal_mw":       report["internal_w"] * 1e3,
        "ctrl_leakage_mw":        report["leakage_w"] * 1e3,
        f"ctrl_parasitics_{report['parasitics']}": 1,
        "ctrl_annotated_pct":     100.0 * report["annotated_pins"] / report["design_pins"],
        "ctrl_window_words":      window_words,
        "ctrl_replay_bits":       span,
        "ctrl_replay_first_bit":  first_bit,
        "ctrl_track_word":        outcome["tracked_at_words"],
        "ctrl_code_offset_lsb":   code_offset(outcome["codes"], codes),
        "ctrl_build_cpu_s":       outcome["build_cpu_s"],
        "ctrl_bring_up_cpu_s":    outcome["bring_up_cpu_s"],
        "ctrl_window_cpu_s":      outcome["window_cpu_s"],
        "ctrl_openroad_cpu_s":    openroad_cpu,
        "ctrl_openroad_wall_s":   time.monotonic() - started,
    }


# ----------------------------------------------------------------------------
# Run by hand on a finished lane run
# ----------------------------------------------------------------------------

def trained_codes(text):
    """code_NAME = value lines of a lane log, by name."""
    codes = {name: int(value) for name, value in re.findall(r"(?m)^code_(\w+) = (-?\d+)\s*$", text)}
    missing = [key for key in ADAPTED if key not in codes]
    if missing:
        raise PowerError(f"the lane log has no code_{missing[0]}")
    return codes


def main(arguments):
    if len(arguments) != 2:
        print("usage: ctrl_power.py LANE_FOLDER FLOW_RESULTS", file=sys.stderr)
        return 2
    lane, results = (Path(argument) for argument in arguments)
    folder = Path(os.environ.get("BENCH_DIR", ROOT / "build" / "ctrl_power" / "tt")).resolve()
    started = cpu_seconds()
    params = json.loads((lane / "params.json").read_text())
    pairs = lane_bytes(read_events((lane / "deser2_events.txt").read_text()))
    codes = trained_codes((lane / "command.log").read_text())
    figures = ctrl_energy_figures(folder, results, params, pairs, codes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
