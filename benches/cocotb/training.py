# ============================================================================
# training.py   cocotb bring-up of rx_ctrl around the lane model
# ============================================================================

import json
from pathlib import Path

import cocotb

from model.lane import ModelLane
from rxbench import (ADAPT, ADAPT_EN, CTRL, ENABLE, LINE_IDLE, TRACK, TRACK_EN, RxBench, config, guarded,
                     idle_line, prbs_line, write_result)

BIAS_WORDS   = 64         # BIAS_OK rises this long after reset release
ENABLE_WORDS = 8


def load_params(settings):
    return json.loads(Path(settings["params"]).read_text())


def lane_from_config(settings):
    return ModelLane(load_params(settings), settings["seed"], offsets=settings.get("offsets") or None,
                     noise_mv=settings.get("noise_mv", 1.0), jitter_ps=settings.get("jitter_ps", 0.5),
                     phase=settings.get("phase"))


def prbs_after_calibration(bench):
    """PRBS-7 on the line from the first word that sees calibration done."""
    if bench.line is idle_line and bench.state in (ADAPT, TRACK):
        bench.line = prbs_line
        bench.prbs_start_us = bench.time_us()


async def bring_up(bench, settings, control=ENABLE | LINE_IDLE | ADAPT_EN | TRACK_EN, bias=True):
    await bench.start()
    await bench.run_to(ENABLE_WORDS)
    for address, value in settings.get("registers", []):
        await bench.write(address, value)
    await bench.write(CTRL, control)
    if bias:
        await bench.run_to(BIAS_WORDS)
        bench.dut.BIAS_OK.value = 1


@cocotb.test()
@guarded
async def train(dut):
    settings = config()
    bench = RxBench(dut, lane_from_config(settings))
    bench.trace_every = settings["trace_every"]
    bench.on_word = prbs_after_calibration
    bench.prbs_start_us = None

    await bring_up(bench, settings)
    await bench.run_to(settings["words"])

    # The trace stays on its own grid, so that the error trims are always
    # taken on the same level; the end of the run is a grid point only when
    # the word count is a whole number of trace intervals.
    final = bench.read_codes()
    status = bench.status()
    if settings["words"] % bench.trace_every == 0:
        bench.trace.append((bench.time_us(), {key: final[key] for key in bench.trace[-1][1]}))
        bench.states.append((bench.trace[-1][0], status["state"], status["cause"]))
    write_result({"codes": {key: final[key] for key in bench.trace[-1][1]}, "trace": bench.trace,
                  "states": bench.states, "state": status["state"], "cause": status["cause"],
                  "locked": status["locked"], "words": bench.words, "prbs_start_us": bench.prbs_start_us})
