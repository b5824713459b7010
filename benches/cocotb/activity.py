# ============================================================================
# activity.py   rx_ctrl gates in TRACK on the lane's own words
# ============================================================================

import time

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event

from model.train import CODE_PINS
from rxbench import TRACK, RxBench, config, guarded, write_result
from training import bring_up, lane_from_config, prbs_after_calibration

# ----------------------------------------------------------------------------
# Replay window
# ----------------------------------------------------------------------------


class Window:
    """The lane's words in turn from the first word after TRACK, with the VCD on.

    The window opens as the first replayed word goes on the line and closes
    exactly count words later, where the test ends. The line then holds its
    last byte, so that no input moves at the closing instant.
    """

    def __init__(self, dut, words, count):
        self.dump = dut.activity_window.DUMP
        self.words = [tuple(int(value) for value in word) for word in words]
        self.count = count
        self.first = None
        self.opened_ps = None
        self.closed_ps = None
        self.codes = None
        self.state = None
        self.held = None
        self.unlocked = 0
        self.closed = Event()

    def replay(self, word):
        data, error = self.words[(word - self.first) % len(self.words)]
        self.held = (data >> 8, error >> 8)
        return data, error

    def hold(self, word):
        return self.held[0] * 0x101, self.held[1] * 0x101

    def on_word(self, bench):
        if self.first is not None and self.closed_ps is None:
            self.unlocked += not int(bench.dut.LOCKED.value)
        if self.first is None:
            self.first = bench.words
            self.codes = {key: bench.codes[key] for _, key, _ in CODE_PINS}
            self.state = bench.state
            bench.lane = None
            bench.source = self.replay
            self.dump.value = 1
            self.opened_ps = get_sim_time("ps")
        elif bench.words == self.first + self.count:
            bench.source = self.hold
            self.closed_ps = get_sim_time("ps")
            self.closed.set()


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@cocotb.test()
@guarded
async def window(dut):
    settings = config()
    started = time.process_time()
    bench = RxBench(dut, lane_from_config(settings))
    bench.on_word = prbs_after_calibration
    bench.prbs_start_us = None

    # bring-up as the training runs it
    await bring_up(bench, settings)
    tracking = await bench.run_until(lambda b: b.state == TRACK, settings["bring_up_words"])
    if not tracking:
        raise RuntimeError(f"rx_ctrl is in state {bench.state}, not TRACK, after {bench.words} words")
    tracked_at = bench.words
    bring_up_cpu = time.process_time() - started

    # replay window
    window = Window(dut, settings["lane_words"], settings["window_words"])
    bench.on_word = window.on_word
    await window.closed.wait()
    status = bench.status()
    write_result({"tracked_at_words": tracked_at, "first_word": window.first, "window_words": window.count,
                  "opened_ps": window.opened_ps, "closed_ps": window.closed_ps, "codes": window.codes,
                  "state_at_open": window.state, "state_at_close": status["state"], "cause": status["cause"],
                  "locked": status["locked"], "unlocked_words": window.unlocked,
                  "prbs_start_us": bench.prbs_start_us, "bring_up_cpu_s": bring_up_cpu,
                  "window_cpu_s": time.process_time() - started - bring_up_cpu})
