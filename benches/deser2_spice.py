#!/usr/bin/env python3
# ============================================================================
# deser2_spice.py   1:2 stage on the kit's cell SPICE
# ============================================================================

import argparse
import dataclasses
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lanelib import ROOT, SimulationError, corner_from_environment, deck, run_ngspice
from measure import power, stimulus, wave

# The extracted cell netlists carry each cell's own wiring resistance and
# capacitance, which is most of what a 7 nm gate switches; the .cdl holds
# the transistors alone.
CELL_LIBRARY   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
STAGE_NETLIST  = ROOT / "build/logic/rx_deser2.synth.v"
STAGE          = "rx_deser2"
SUPPLIES       = ("VDD", "VSS")
FOLDER         = "deser2_spice"
STAGE_TAIL_WORDS = 2
# The span from the energy window's start to the run's end is cut into
# pieces of two words, which run side by side. Each piece's supply rises
# over 1.2 ns and its RSTN pulse comes one word ahead of the lane's, so that
# its release meets CK1G75 at the lane's phase. Its part begins two and a
# half words after that, when the stage has formed a whole word.
PIECE_WORDS       = 2
PIECE_POWER_UP    = 1.2e-9
PIECE_RESET_WORDS = 1
PIECE_LEAD_WORDS  = 2.5

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

# Each DATA and ERR bit is loaded as the D pin of one word register in
# rx_ctrl, and CK875 as that register's clock pin, each with one wire load
# of the corner. The pin capacitances are those of DFFASRHQNx1_ASAP7_75t_R
# in asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
D_PIN_CAP      = 0.561679e-15
CLOCK_PIN_CAP  = 0.462899e-15
CLOCK_OUTPUTS  = ("CK875",)
RESET_EDGE     = 10e-12
# The lane's nodes carry several millivolts of supply ripple. Points within
# 5 mV of a straight line are dropped from each PWL source, which keeps the
# edges and cuts the breakpoints that the ripple would force on the run.
PWL_TOLERANCE  = 5e-3
STEP           = 1e-12
# With a 20 ps or a 5 ps limit the stage stopped on a time step too small
# in its first clock cycles. With 2 ps, the lane's own limit, it ran through.
MAX_STEP       = 2e-12
# A word bit is read as a level only within 20% of a rail
LOW_LEVEL      = 0.2
HIGH_LEVEL     = 0.8
WORD_BITS      = 16


class NetlistError(ValueError):
    """A structural netlist or a cell library that can't be converted."""


# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    pins: list
    lines: list
    children: list = field(default_factory=list)


def spice_lines(text):
    """Lines of a SPICE file with continuations joined, comments and $ fields dropped."""
    joined = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = " ".join(token for token in line.split() if not token.startswith("$"))
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], " ".join([joined[-1][1], *line[1:].split()]))
        else:
            joined.append((number, line))
    return joined


def device_line(line):
    """A cell's transistor line for ngspice: named from N, without W.

    ngspice reaches BSIM-CMG through OSDI only from instances that start with
    N. The model takes the width from nfin and rejects W.
    """
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"a transistor line with fewer than four nodes and a model: {line!r}")
    kept = [parameter for parameter in fields[6:] if not parameter.lower().startswith("w=")]
    return " ".join(["N" + fields[0], *fields[1:6], *kept])


def read_library(text):
    """Subcircuits of a cell library by lower-case name."""
    cells, current = {}, None
    for number, line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = Cell(fields[1], fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            if current.name.lower() in cells:
                raise NetlistError(f"line {number}: {current.name} is defined twice")
            cells[current.name.lower()] = current
            current = None
        elif current is None:
            continue
        elif keyword[0] == "m":
            current.lines.append(device_line(line))
        elif keyword[0] == "x":
            current.children.append(fields[-1].lower())
            current.lines.append(line)
        elif keyword[0] in "rc":
            current.lines.append(line)
        else:
            raise NetlistError(f"line {number}: no rule for {line!r} in {current.name}")
    if current is not None:
        raise NetlistError(f"{current.name} has no .ends")
    return cells


def library_text(cells, used):
    """The subcircuits of the used cells and of every subcircuit they call."""
    written, order, pending = set(), [], [name.lower() for name in used]
    while pending:
        name = pending.pop()
        if name in written:
            continue
        if name not in cells:
            raise NetlistError(f"the cell library has no subcircuit {name}")
        written.add(name)
        order.append(cells[name])
        pending.extend(cells[name].children)
    blocks = []
    for cell in sorted(order, key=lambda cell: cell.name.lower()):
        blocks.append("\n".join([f".subckt {cell.name} {' '.join(cell.pins)}", *cell.lines, f".ends {cell.name}"]))
    return "\n\n".join(blocks) + "\n"


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bB][01xXzZ_]+)|(\d+)|([()\[\]{}:;,.=]))")
DIRECTIONS = ("input", "output", "inout")


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    name: str
    ports: list
    directions: dict
    ranges: dict
    instances: list
    assigns: list


def tokens(text):
    """Identifiers, constants and marks of a Verilog text without its comments."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position, line = [], 0, 1
    while position < len(text):
        blank = re.compile(r"\s*").match(text, position).end()
        line += text.count("\n", position, blank)
        position = blank
        if position == len(text):
            break
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: can't read {text[position:].strip()[:40]!r}")
        escaped, name, constant, number, mark = match.groups()
        if escaped:
            found.append(("name", escaped[1:], line))
        elif name:
            found.append(("name", name, line))
        elif constant:
            found.append(("constant", constant, line))
        elif number:
            found.append(("number", int(number), line))
        else:
            found.append(("mark", mark, line))
        position = match.end()
    return found


class Reader:
    def __init__(self, items):
        self.items = items
        self.at = 0

    def peek(self):
        return self.items[self.at][:2] if self.at < len(self.items) else (None, None)

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] is None:
            raise NetlistError("the netlist ends inside a statement")
        if (kind and item[0] != kind) or (value is not None and item[1] != value):
            wanted = value if value is not None else kind
            raise NetlistError(f"line {self.items[self.at][2]}: expected {wanted!r} but found {item[1]!r}")
        self.at += 1
        return item[1]

    def mark(self, value):
        if self.peek() == ("mark", value):
            self.at += 1
            return True
        return False


def read_range(reader):
    if not reader.mark("["):
        return None
    high = reader.take("number")
    reader.take("mark", ":")
    low = reader.take("number")
    reader.take("mark", "]")
    return high, low


def read_expression(reader):
    """A net expression as a list of (name, bit or None) and constant bits, most significant first."""
    if reader.mark("{"):
        bits = []
        while True:
            bits += read_expression(reader)
            if reader.mark("}"):
                return bits
            reader.take("mark", ",")
    kind, value = reader.peek()
    if kind == "constant":
        reader.take()
        width, digits = value.lower().split("'b")
        digits = digits.replace("_", "")
        if len(digits) != int(width):
            raise NetlistError(f"constant {value} has {len(digits)} digits for {width} bits")
        if set(digits) - {"0", "1"}:
            raise NetlistError(f"constant {value} is not all zeros and ones")
        return [("constant", int(d)) for d in digits]
    name = reader.take("name")
    if not reader.mark("["):
        return [(name, None)]
    high = reader.take("number")
    if reader.mark(":"):
        low = reader.take("number")
        reader.take("mark", "]")
        step = -1 if high >= low else 1
        return [(name, k) for k in range(high, low + step, step)]
    reader.take("mark", "]")
    return [(name, high)]


def whole_buses(bits, ranges):
    """Bits with each bus named without an index spread over its declared range."""
    spread = []
    for name, bit in bits:
        if name != "constant" and name not in ranges:
            raise NetlistError(f"net {name} is not declared")
        if name != "constant" and bit is None and ranges[name] is not None:
            high, low = ranges[name]
            step = -1 if high >= low else 1
            spread += [(name, k) for k in range(high, low + step, step)]
        else:
            spread.append((name, bit))
    return spread


def read_netlist(text):
    """The one module of a structural Verilog netlist as yosys writes it."""
    reader = Reader(tokens(text))
    reader.take("name", "module")
    name = reader.take("name")
    ports = []
    if reader.mark("("):
        if not reader.mark(")"):
            while True:
                ports.append(reader.take("name"))
                if reader.mark(")"):
                    break
                reader.take("mark", ",")
    reader.take("mark", ";")
    netlist = Netlist(name, ports, {}, {}, [], [])

    while True:
        kind, word = reader.peek()
        if kind is None:
            raise NetlistError(f"module {name} has no endmodule")
        if kind != "name":
            raise NetlistError(f"a statement starts with {word!r}")
        reader.take()
        if word == "endmodule":
            break
        if word in DIRECTIONS or word == "wire":
            declared = read_range(reader)
            while True:
                net = reader.take("name")
                if word in DIRECTIONS:
                    if net not in ports:
                        raise NetlistError(f"{word} {net} is not a port of {name}")
                    netlist.directions[net] = word
                if net in netlist.ranges and netlist.ranges[net] != declared:
                    raise NetlistError(f"{net} is declared with two ranges")
                netlist.ranges[net] = declared
                if reader.mark(";"):
                    break
                reader.take("mark", ",")
        elif word == "assign":
            left = whole_buses(read_expression(reader), netlist.ranges)
            reader.take("mark", "=")
            right = whole_buses(read_expression(reader), netlist.ranges)
            reader.take("mark", ";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
            netlist.assigns += list(zip(left, right))
        elif word in ("module", "reg", "always", "initial", "parameter", "localparam"):
            raise NetlistError(f"{word} has no place in a mapped netlist")
        else:
            instance = Instance(word, reader.take("name"), {})
            reader.take("mark", "(")
            if not reader.mark(")"):
                while True:
                    reader.take("mark", ".")
                    pin = reader.take("name")
                    reader.take("mark", "(")
                    if reader.mark(")"):
                        raise NetlistError(f"pin {pin} of {instance.name} is left unconnected")
                    bits = whole_buses(read_expression(reader), netlist.ranges)
                    reader.take("mark", ")")
                    if pin in instance.pins:
                        raise NetlistError(f"pin {pin} of {instance.name} is connected twice")
                    instance.pins[pin] = bits
                    if reader.mark(")"):
                        break
                    reader.take("mark", ",")
            reader.take("mark", ";")
            netlist.instances.append(instance)

    if reader.peek()[0] is not None:
        raise NetlistError(f"text after endmodule of {name}")
    missing = [port for port in ports if port not in netlist.directions]
    if missing:
        raise NetlistError(f"port {missing[0]} of {name} has no direction")
    return netlist


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def node_name(name, bit):
    """SPICE node of one net bit: DATA[15] becomes DATA15."""
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return text if bit is None else f"{text}{bit}"


def net_bits(netlist, name):
    declared = netlist.ranges[name]
    if declared is None:
        return [None]
    high, low = declared
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


class Nets:
    """Verilog net bits joined by assign statements, each group with one SPICE node."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.parent = {}

    def key(self, bit):
        name, index = bit
        if name == "constant":
            return ("constant", index)
        if name not in self.netlist.ranges:
            raise NetlistError(f"net {name} is not declared")
        if index not in net_bits(self.netlist, name):
            raise NetlistError(f"{name}[{index}] lies outside its declared range"
                               if index is not None else f"{name} is a bus and needs a bit index")
        return bit

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, a, b):
        a, b = self.find(self.key(a)), self.find(self.key(b))
        if a != b:
            self.parent[a] = b


def subckt(netlist, cells, name=None):
    """The netlist as a subcircuit on the library's cells, then the cells used.

    The subcircuit's pins are the module's ports in header order, each bus
    from its first declared bit, then VDD and VSS. Each instance lists its
    nodes in the order of its cell's .subckt line.
    """
    name = name or netlist.name
    nets = Nets(netlist)
    for left, right in netlist.assigns:
        nets.join(left, right)

    # One node for each group: the constant's rail, else its first port bit
    port_bits = [(port, bit) for port in netlist.ports for bit in net_bits(netlist, port)]
    owner = {}
    for bit in port_bits:
        node = node_name(*bit)
        if node.upper() in SUPPLIES or node == "0":
            raise NetlistError(f"port bit {node} takes the name of a supply")
        if node.lower() in owner:
            raise NetlistError(f"two port bits share the SPICE node name {node}")
        owner[node.lower()] = nets.find(bit)
    zero, one = nets.find(("constant", 0)), nets.find(("constant", 1))
    if zero == one:
        raise NetlistError("an assign joins the two constants")
    nodes = {zero: "VSS", one: "VDD"}
    groups = {}
    for bit in port_bits:
        groups.setdefault(nets.find(bit), []).append(node_name(*bit))
    ties = []
    for root, members in groups.items():
        if root not in nodes:
            nodes[root], members = members[0], members[1:]
        ties += [(member, nodes[root]) for member in members]

    def node(bit):
        root = nets.find(nets.key(bit))
        if root not in nodes:
            text = node_name(*root)
            if text.upper() in SUPPLIES or text == "0":
                raise NetlistError(f"net {text} takes the name of a supply")
            if owner.setdefault(text.lower(), root) != root:
                raise NetlistError(f"two nets share the SPICE node name {text}")
            nodes[root] = text
        return nodes[root]

    lines = [f".subckt {name} " + " ".join(node_name(*bit) for bit in port_bits) + " VDD VSS"]
    for k, (port, rail) in enumerate(ties):
        lines.append(f"Vtie{k} {port} {rail} 0")
    instance_names = set()
    for instance in netlist.instances:
        cell = cells.get(instance.cell.lower())
        if cell is None:
            raise NetlistError(f"the cell library has no cell {instance.cell} (instance {instance.name})")
        label = "X" + node_name(instance.name, None)
        if label.lower() in instance_names:
            raise NetlistError(f"two instances are named {label}")
        instance_names.add(label.lower())
        wanted = {pin.lower(): pin for pin in cell.pins if pin.upper() not in SUPPLIES}
        given = {pin.lower(): pin for pin in instance.pins}
        unknown = sorted(set(given) - set(wanted))
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.cell} has no pin {given[unknown[0]]}")
        missing = sorted(set(wanted) - set(given))
        if missing:
            raise NetlistError(f"{instance.name}: pin {wanted[missing[0]]} of {instance.cell} is not connected")
        pins = []
        for pin in cell.pins:
            if pin.upper() in SUPPLIES:
                pins.append(pin.upper())
                continue
            bits = instance.pins[given[pin.lower()]]
            if len(bits) != 1:
                raise NetlistError(f"{instance.name}: pin {pin} takes {len(bits)} bits")
            pins.append(node(bits[0]))
        lines.append(f"{label} {' '.join(pins)} {cell.name}")
    lines.append(f".ends {name}")
    used_cells = sorted({instance.cell for instance in netlist.instances})
    return "\n".join(lines) + "\n\n" + library_text(cells, used_cells)


def convert_text(netlist, library):
    """Text of a structural Verilog netlist on a cell library's SPICE, both given as text."""
    return subckt(read_netlist(netlist), read_library(library))


def convert(netlist_path=STAGE_NETLIST, library_path=CELL_LIBRARY):
    """Text of the synthesised netlist on the kit's cell SPICE."""
    for path in (netlist_path, library_path):
        if not Path(path).is_file():
            raise NetlistError(f"no file {path}")
    return convert_text(Path(netlist_path).read_text(), Path(library_path).read_text())


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def thinned(t, v, tolerance=PWL_TOLERANCE):
    """Points of a waveform that keep every dropped point within tolerance of the line between kept ones."""
    t, v = wave.check_time(t), np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise wave.WaveformError("the waveform has a bad value or does not match its time axis")
    # wrdata can print two close steps at one time; the later value is kept
    keep = np.concatenate([np.diff(t) > 0, [True]])
    t, v = t[keep], v[keep]
    chosen = np.zeros(t.size, dtype=bool)
    chosen[[0, -1]] = True
    spans = [(0, t.size - 1)]
    while spans:
        a, b = spans.pop()
        if b - a < 2:
            continue
        inner = slice(a + 1, b)
        line = v[a] + (v[b] - v[a]) * (t[inner] - t[a]) / (t[b] - t[a])
        miss = np.abs(v[inner] - line)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            middle = a + 1 + worst
            chosen[middle] = True
            spans += [(a, middle), (middle, b)]
    return t[chosen], v[chosen]


def input_nodes(saved):
    """Stage pin of each saved lane node: v(dout7) drives DOUT7."""
    pins = {}
    for name in saved:
        match = re.fullmatch(r"v\((\w+)\)", name)
        if not match:
            raise SimulationError(f"{name} is not a node voltage")
        pins[name] = match[1].upper()
    return pins


def stage_sources(data, saved, reset, vdd, power_up, tolerance=PWL_TOLERANCE):
    """PWL sources of the stage's inputs from the lane's nodes, and RSTN, which rises with the supply
    and is low over reset."""
    missing = [name for name in ["t", *saved] if name not in data]
    if missing:
        raise SimulationError(f"the lane record has no {missing[0]}")
    cards, points = [], 0
    for name, pin in input_nodes(saved).items():
        t, v = thinned(data["t"], data[name], tolerance)
        points += t.size
        cards.append(stimulus.pwl_card(list(zip(t, v)), name=f"V{pin}", node=pin))
    low, high = reset
    if not power_up + RESET_EDGE / 2 < low < high - RESET_EDGE:
        raise SimulationError(f"reset {low:.4g} s to {high:.4g} s is too short or comes before the supply is up")
    # the 50% points fall at the reset times, as the replay's levels do
    edges = [(0.0, 0.0), (power_up, vdd), (low - RESET_EDGE / 2, vdd), (low + RESET_EDGE / 2, 0.0),
             (high - RESET_EDGE / 2, 0.0), (high + RESET_EDGE / 2, vdd)]
    cards.append(stimulus.pwl_card(edges, name="VRSTN", node="RSTN"))
    return "".join(cards), points


def output_loads(netlist):
    """Load capacitors on the output pins, one register pin and one wire each."""
    lines = []
    for port in netlist.ports:
        if netlist.directions[port] != "output":
            continue
        pin = CLOCK_PIN_CAP if port in CLOCK_OUTPUTS else D_PIN_CAP
        for bit in net_bits(netlist, port):
            node = node_name(port, bit)
            lines.append(f"Cload_{node} {node} 0 {{{pin:.6e}+cwire*cfac}}")
    return "\n".join(lines)


def output_names(netlist):
    return [f"v({node_name(port, bit).lower()})" for port in netlist.ports if netlist.directions[port] == "output"
            for bit in net_bits(netlist, port)]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def stage_deck(corner, netlist, stage_path, sources, end, power_up):
    """The stage on its own supply, which rises to the corner's vdd with the lane's, its inputs and loads,
    saved to stage.txt."""
    pins = " ".join(node_name(port, bit) for port in netlist.ports for bit in net_bits(netlist, port))
    saved = ["i(vstage)", *output_names(netlist)]
    body = "\n".join([
        f'.include "{stage_path}"',
        "* At full supply the operating point failed in gmin and source stepping,",
        "* so the stage powers up from zero with the lane.",
        f"Vstage VDD 0 pwl(0 0 {power_up:.6e} {corner.vdd:.6g})",
        f"Xstage {pins} VDD 0 {netlist.name}",
        "* inputs from the lane's nodes",
        sources,
        "* loads in rx_ctrl",
        output_loads(netlist),
        f".tran {STEP:g} {end:.12e} 0 {MAX_STEP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        "run",
        "wrdata stage.txt " + " ".join(saved),
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        "rusage traniter tranpoints time",
        ".endc",
    ])
    return deck(corner, f"{netlist.name} on the kit's cell SPICE, inputs from the lane", body), saved


def run_stage(corner, data, saved, reset, power_up, netlist_path=STAGE_NETLIST, library_path=CELL_LIBRARY,
              end=None):
    """Run the stage on the lane's record in corner.folder up to end (default the record's end); its saved
    waveforms and the number of PWL points."""
    netlist = read_netlist(Path(netlist_path).read_text())
    if netlist.name != STAGE:
        raise NetlistError(f"{netlist_path} holds {netlist.name}, not {STAGE}")
    stage_path = corner.folder / f"{STAGE}.spice"
    stage_path.write_text(convert(netlist_path, library_path))
    sources, points = stage_sources(data, saved, reset, corner.vdd, power_up)
    last = float(data["t"][-1])
    end = last if end is None else float(end)
    if not power_up < end <= last:
        raise SimulationError(f"the stage's run must end within the lane's record, not at {end:.6g} s")
    text, names = stage_deck(corner, netlist, stage_path, sources, end, power_up)
    run_ngspice(corner, text, "stage", expect_end=end)
    return wave.read_wrdata(corner.folder / "stage.txt", names, layout="single"), points


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def shifted(data, names, shift):
    """The lane's record from shift on, moved to start at time zero."""
    t = np.asarray(data["t"], dtype=float)
    if not 0.0 <= shift < t[-1]:
        raise SimulationError(f"a shift of {shift:.6g} s lies outside the lane's record")
    later = t > shift
    moved = {"t": np.concatenate([[0.0], t[later] - shift])}
    for name in names:
        if name not in data:
            raise SimulationError(f"the lane record has no {name}")
        values = np.asarray(data[name], dtype=float)
        moved[name] = np.concatenate([[np.interp(shift, t, values)], values[later]])
    return moved


@dataclass(frozen=True)
class Piece:
    shift: float     # record time at the piece's own time zero
    start: float     # own time of the piece's first word and energy
    end: float       # own time at which its run ends


def pieces(start, end, length, lead, word):
    """Pieces of the given length that cover start..end of the record.

    Each is shifted by whole words so that its part begins between lead and
    lead + word of its own time, and a reset at the same own times meets the
    word clock at the record's phase in every piece.
    """
    if not length > 0 or not word > 0 or not end > start:
        raise SimulationError(f"no piece of {length:.4g} s covers {start:.6g} s to {end:.6g} s")
    if start < lead:
        raise SimulationError(f"the span starts at {start * 1e9:.4f} ns, within the stage's lead of "
                              f"{lead * 1e9:.4f} ns")
    spans, begin = [], start
    while begin < end * (1 - 1e-9):
        shift = math.floor((begin - lead) / word + 1e-9) * word
        own = begin - shift
        spans.append(Piece(shift, own, min(own + length, end - shift)))
        begin += length
    return spans


# ----------------------------------------------------------------------------
# Words and energy
# ----------------------------------------------------------------------------

def stage_words(result, port, instants, vdd, width=WORD_BITS):
    """The word on a stage's output bus at each instant; a bit between the level bands raises."""
    words = np.zeros(len(instants), dtype=np.int64)
    for bit in range(width):
        name = f"v({port.lower()}{bit})"
        if name not in result:
            raise SimulationError(f"the stage run saved no {name}")
        level = wave.sample(result["t"], result[name], instants) / vdd
        unknown = (level > LOW_LEVEL) & (level < HIGH_LEVEL)
        if np.any(unknown):
            at = instants[np.argmax(unknown)]
            raise SimulationError(f"{port}[{bit}] is at {level[np.argmax(unknown)] * vdd:.3f} V, no level, "
                                  f"at {at * 1e9:.4f} ns")
        words |= (level >= HIGH_LEVEL).astype(np.int64) << bit
    return words


def compare_words(port, instants, spice, replay):
    """Raise at the first instant where the transistor words differ from the replay's."""
    spice, replay = np.asarray(spice), np.asarray(replay)
    if spice.shape != replay.shape or spice.size == 0:
        raise SimulationError(f"{port}: {spice.size} transistor words against {replay.size} replay words")
    wrong = np.flatnonzero(spice != replay)
    if wrong.size:
        k = wrong[0]
        raise SimulationError(f"{port} at {instants[k] * 1e9:.4f} ns is {spice[k]:04x} on the transistors and "
                              f"{replay[k]:04x} in the replay ({wrong.size} of {spice.size} words differ)")
    return spice.size


def stage_energy(result, vdd, t0, t1, bits):
    """Energy per bit (pJ) that the stage's own supply delivers over t0..t1."""
    if "i(vstage)" not in result:
        raise SimulationError("the stage run saved no supply current")
    return power.energy_per_bit(result["t"], result["i(vstage)"], vdd, t0, t1, bits)


# ----------------------------------------------------------------------------
# Lane bench entry
# ----------------------------------------------------------------------------

def stage_figures(corner, data, start, latency):
    """Energy per bit of the 1:2 stage over the lane's energy window and its words against the replay.

    data is the lane's record with the demux outputs and CK1G75 (DESER_SAVED).
    Every file goes in corner.folder/deser2_spice. Returns deser2_energy_pj,
    deser2_wall_s (the pieces' ngspice runs side by side), deser2_words_compared
    (DATA and ERR words together), deser2_pwl_points and deser2_pieces.
    """
    import lane

    folder = Path(corner.folder) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in lane.DESER_SAVED if name not in data]
    if missing:
        raise SimulationError(f"the lane record has no {missing[0]}")

    # The stage on transistors costs about 50 CPU s a nanosecond, so the run
    # ends two words after the energy window, which holds every word formed
    # from the window's bits.
    t0, t1 = lane.window_times(start, latency, lane.QUIET_FIRST)
    end = min(float(data["t"][-1]), t1 + STAGE_TAIL_WORDS * lane.WORD_BITS * lane.UI)

    # Replay of the synthesised netlist in Icarus
    lane.run_deser(lane.deser_model(folder), data, corner.vdd, folder)
    times, clock, replay_data, replay_err = lane.read_deser_record((folder / "deser2_words.txt").read_text(),
                                                          float(data["t"][-1]))
    instants, data_words = lane.received_words((times, clock, replay_data), end)
    _, err_words = lane.received_words((times, clock, replay_err), end)

    # Every piece's part of the span, with its own reset and lead
    word = lane.WORD_BITS * lane.UI
    reset = tuple(edge - PIECE_RESET_WORDS * word for edge in lane.RESET)
    spans = pieces(t0, end, PIECE_WORDS * word, reset[1] + PIECE_LEAD_WORDS * word, word)

    def piece(index):
        own = dataclasses.replace(corner, folder=folder / f"piece{index}")
        own.folder.mkdir(exist_ok=True)
        record = shifted(data, lane.DESER_SAVED, spans[index].shift)
        # one step past the part, so that rounding in the written times can't cut its end
        run_end = min(spans[index].end + MAX_STEP, float(record["t"][-1]))
        return run_stage(own, record, lane.DESER_SAVED, reset, PIECE_POWER_UP, end=run_end)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(spans)) as pool:
        results = list(pool.map(piece, range(len(spans))))
    wall = time.monotonic() - started

    energy, points, compared = 0.0, 0, 0
    for span, (result, count) in zip(spans, results):
        points += count
        chosen = (instants >= span.shift + span.start) & (instants < span.shift + span.end)
        for port, replay in (("DATA", data_words), ("ERR", err_words)):
            spice = stage_words(result, port, instants[chosen] - span.shift, corner.vdd)
            compared += compare_words(port, instants[chosen], spice, replay[chosen])
        # a piece past the window's end adds no energy, whatever rounding leaves of it
        stop = min(span.end, t1 - span.shift)
        if stop - span.start > lane.UI / 2:
            energy += stage_energy(result, corner.vdd, span.start, stop, lane.WINDOW_BITS)
    expected = 2 * np.count_nonzero(instants >= t0)
    if compared != expected:
        raise SimulationError(f"the pieces compared {compared} words of {expected}")

    return {"deser2_energy_pj": energy, "deser2_wall_s": wall, "deser2_words_compared": compared,
            "deser2_pwl_points": points, "deser2_pieces": len(spans)}


# ----------------------------------------------------------------------------
# Runs by hand
# ----------------------------------------------------------------------------

def main():
    import lane

    parser = argparse.ArgumentParser(description="The 1:2 stage on the kit's cell SPICE, fed by a lane run's record")
    parser.add_argument("record", type=Path, help="lane.txt of a lane run")
    parser.add_argument("--latency-ns", type=float, required=True, help="latency_ns that the lane run printed")
    args = parser.parse_args()
    corner = corner_from_environment()
    data = wave.read_wrdata(args.record, lane.SAVED + lane.DESER_SAVED, layout="single")
    figures = stage_figures(corner, data, lane.START, args.latency_ns * 1e-9)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
