# ============================================================================
# rxbench.py   lane driver, clock and register bus for rx_ctrl
# ============================================================================

import functools
import json
import os
import traceback
from fractions import Fraction
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from measure.prbs import prbs7
from model.spice import UI
from model.train import CODE_PINS, FORCE_PINS, code_from_pins

# ----------------------------------------------------------------------------
# Timing and registers
# ----------------------------------------------------------------------------

# CK1G75 runs at 8 UI. Exactly GRID_CYCLES of its periods last GRID_PS, and
# each edge is rounded to the 1 ps grid, so at 14 Gb/s seven periods take
# 4 ns, single periods are 571 or 572 ps and the mean is 571.43 ps.
WORD_CLOCK   = Fraction(8 * UI * 1e12).limit_denominator(1000)
GRID_PS      = WORD_CLOCK.numerator
GRID_CYCLES  = WORD_CLOCK.denominator
LAUNCH_PS    = 60         # DOUT and EOUT after CK1G75 rises, as the demux launches them
RESET_CYCLES = 8

CTRL         = 0x00
STATUS       = 0x01
ENABLE       = 1 << 0
LINE_IDLE    = 1 << 1
ADAPT_EN     = 1 << 2
TRACK_EN     = 1 << 3

RESET, WAIT_BIAS, CAL, ADAPT, TRACK, FAILED = range(6)

OUTPUTS = ["REG_RDATA", "TRIM_EA", "TRIM_EB", "TRIM_EE", "TRIM_OA", "TRIM_OB", "TRIM_OE", "H2_E", "H2_O",
           "OS_E", "OS_O", "FP", "FM", "CK875", "DATA", "ERR", "STATE", "CAUSE", "LOCKED", "NO_DATA"]

PRBS_WORDS = prbs7(127 * 16).reshape(127, 16)


def edge_ps(cycle, half=0):
    """Time of a rising (half 0) or falling (half 1) CK1G75 edge on the 1 ps grid."""
    return (2 * cycle + half) * GRID_PS // (2 * GRID_CYCLES)


def config():
    return json.loads(Path(os.environ["BANTRA_CONFIG"]).read_text())


def write_result(values):
    Path(config()["result"]).write_text(json.dumps(values, indent=1))


# ----------------------------------------------------------------------------
# Line patterns, 16 bits a word, bit 0 earliest
# ----------------------------------------------------------------------------

def idle_line(word):
    return None


def prbs_line(word):
    return PRBS_WORDS[word % 127]


def alternating_line(word):
    return np.tile(np.array([1, 0], dtype=np.uint8), 8)


def constant_line(word):
    return np.ones(16, dtype=np.uint8)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class RxBench:
    """Clock, reset, line and register bus around rx_ctrl.

    Every word the bench reads the code pins into the lane model, runs the
    model for that word's line bits and drives its two bytes on DOUT and
    EOUT. Without a lane, source(word) gives the (data, error) words itself.
    """

    def __init__(self, dut, lane=None, line=idle_line, source=None):
        self.dut = dut
        self.lane = lane
        self.line = line
        self.source = source
        self.words = 0
        self.reset_ps = None
        self.codes = {}
        self.state = 0
        self.forced = False
        self.moved = False
        self.history = []
        self.trace = []
        self.states = []
        self.trace_every = 0
        self.on_word = None
        self.target = None
        self.reached = Event()
        self.released = Event()

        names = [pin for pin, _, _ in CODE_PINS] + [pin for pin, _ in FORCE_PINS] + ["DOUT", "EOUT", "STATE", "CAUSE"]
        self.pins = {name: getattr(dut, name) for name in names}
        dut.RSTN.value = 0
        dut.DOUT.value = 0
        dut.EOUT.value = 0
        dut.BIAS_OK.value = 0
        dut.REG_WE.value = 0
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        dut.CK1G75.value = 0

    # time from reset release
    def time_us(self):
        return (get_sim_time("ps") - self.reset_ps) * 1e-6

    def read_codes(self):
        codes = {key: code_from_pins(self.pins[pin].value.to_unsigned(), bits) for pin, key, bits in CODE_PINS}
        for pin, key in FORCE_PINS:
            codes[key] = int(self.pins[pin].value)
        return codes

    def next_word(self):
        self.codes = self.read_codes()
        self.state = self.pins["STATE"].value.to_unsigned()
        self.forced |= bool(self.codes["fp"] or self.codes["fm"])
        self.moved |= any(self.codes[key] for _, key, _ in CODE_PINS)
        if not self.history or self.history[-1][1] != self.state:
            self.history.append((self.words, self.state))
        if self.trace_every and self.words % self.trace_every == 0:
            self.trace.append((self.time_us(), {key: self.codes[key] for _, key, _ in CODE_PINS}))
            self.states.append((self.trace[-1][0], self.state, self.pins["CAUSE"].value.to_unsigned()))
        if self.on_word is not None:
            self.on_word(self)
        if self.lane is None:
            return self.source(self.words)
        self.lane.set_codes(self.codes)
        return self.lane.run_word(self.line(self.words))

    # clock and line, one loop so that bytes stay aligned to the 1:2 stage
    async def drive(self):
        dut = self.dut
        cycle = 0
        byte = None
        data = error = 0
        while True:
            dut.CK1G75.value = 1
            await Timer(LAUNCH_PS, unit="ps")
            if byte is not None:
                if byte % 2 == 0:
                    data, error = self.next_word()
                    self.pins["DOUT"].value = data & 0xFF
                    self.pins["EOUT"].value = error & 0xFF
                else:
                    self.pins["DOUT"].value = data >> 8
                    self.pins["EOUT"].value = error >> 8
                    self.words += 1
                    if self.words == self.target:
                        self.reached.set()
                byte += 1
            await Timer(edge_ps(cycle, 1) - edge_ps(cycle) - LAUNCH_PS, unit="ps")
            dut.CK1G75.value = 0

            # The 1:2 stage pairs bytes from the first falling edge after
            # reset, so reset is released just after a falling edge and the
            # next rising edge starts word 0.
            rest = edge_ps(cycle + 1) - edge_ps(cycle, 1)
            if byte is None and cycle == RESET_CYCLES:
                await Timer(1, unit="ps")
                dut.RSTN.value = 1
                self.reset_ps = get_sim_time("ps")
                self.released.set()
                byte = 0
                rest -= 1
            await Timer(rest, unit="ps")
            cycle += 1

    async def start(self):
        cocotb.start_soon(self.drive())
        await self.released.wait()

    async def run_to(self, words):
        """Run until the word count since reset reaches words."""
        if self.words >= words:
            return
        self.target = words
        self.reached.clear()
        await self.reached.wait()

    async def run_until(self, condition, limit, step=4):
        """Run in steps of words until condition(bench) holds or the word count reaches limit."""
        while not condition(self):
            if self.words >= limit:
                return False
            await self.run_to(min(limit, self.words + step))
        return True

    # register bus on CK875
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.CK875)
        dut.REG_ADDR.value = address
        dut.REG_WDATA.value = value
        dut.REG_WE.value = 1
        await RisingEdge(dut.CK875)
        await FallingEdge(dut.CK875)
        dut.REG_WE.value = 0

    async def read(self, address):
        """REG_RDATA of address: set as CK875 falls, registered on the next rise, read at the fall after."""
        dut = self.dut
        await FallingEdge(dut.CK875)
        dut.REG_ADDR.value = address
        await RisingEdge(dut.CK875)
        await FallingEdge(dut.CK875)
        return dut.REG_RDATA.value.to_unsigned()

    def status(self):
        return {"state": self.dut.STATE.value.to_unsigned(), "cause": self.dut.CAUSE.value.to_unsigned(),
                "locked": int(self.dut.LOCKED.value), "no_data": int(self.dut.NO_DATA.value)}


def output_levels(dut):
    """Every output's bits as text, most significant first, by output name."""
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


def unknown_bits(*readings):
    """Output bits that read X or Z in any of the readings, by output name."""
    found = {}
    for name in OUTPUTS:
        count = sum(1 for bits in zip(*(reading[name] for reading in readings))
                    if any(bit not in "01" for bit in bits))
        if count:
            found[name] = count
    return found


def guarded(body):
    """Run a case body, writing its error as its result when it raises."""
    @functools.wraps(body)
    async def run(dut):
        try:
            await body(dut)
        except Exception as error:
            write_result({"error": f"{type(error).__name__}: {error}",
                          "traceback": traceback.format_exc()})
            raise
    return run
