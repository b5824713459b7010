# ============================================================================
# cases.py   self-checking cases of rx_ctrl around the lane model
# ============================================================================

import numpy as np

import cocotb
from cocotb.triggers import Timer

from model.lane import ModelLane
from model.mismatch import draw
from rxbench import (ADAPT, ADAPT_EN, CAL, ENABLE, FAILED, LINE_IDLE, PRBS_WORDS, STATUS, TRACK, TRACK_EN,
                     RESET_CYCLES, WAIT_BIAS, RxBench, alternating_line, config, constant_line, edge_ps, guarded,
                     idle_line, output_levels, prbs_line, unknown_bits, write_result)
from training import bring_up, load_params
from trips import SLICERS, residual_steps

# ----------------------------------------------------------------------------
# Registers and limits of the cases
# ----------------------------------------------------------------------------

BIAS_TIMEOUT    = 0x03
CAL_TIMEOUT     = 0x04
ADAPT_TIMEOUT   = 0x05
TRACK_TIMEOUT   = 0x06
CAL_BUSY        = 1 << 11
CAL_SATURATED   = 1 << 12
CAL_DONE        = 1 << 10
CAL_CODES       = 0x30    # CAL_EA to CAL_OE, then CAL_OS_E and CAL_OS_O
UNIT_WORDS      = 16      # one time-out unit
LOSS_WINDOW     = 64      # words of the loss-of-lock test

CAL_WORDS       = 8192    # default CAL time-out, the longest calibration
SHORT_UNITS     = 64      # 1024 words, for the time-out cases
RESIDUAL_STEPS  = 2
MISMATCH_SEED   = 7
MISMATCH_SIGMA  = 10e-3
SUMMER_OFFSET   = 60e-3
SLICER_SPREAD   = 20e-3   # each data slicer, opposite signs
SUMMER_BEYOND   = 120e-3  # past the summer code's 93 mV
# An offset on one slicer alone is shared with the summer code, which takes
# the mean of the two data slicers, so the two get opposite signs. 250 mV is
# beyond the data trim's reach of 63 steps of about 2.85 mV at tt (180 mV);
# the 150 mV used before the trim DAC's 9 kohm loads is now within it.
SATURATING      = 250e-3
SUMMER_END      = 31
SUMMER_LSB      = 2       # summer code about the offset over its LSB

OPTIONS = dict(noise_mv=1.0, jitter_ps=0.5)


def lane_with(offsets):
    """The fitted parameters and a maker of model lanes with these offsets."""
    settings = config()
    params = load_params(settings)
    return params, (lambda: ModelLane(params, settings["seed"], offsets=offsets or None, **OPTIONS))


def cause_of(status):
    return (status >> 4) & 0xF


def signed(value):
    return value - (1 << 16) if value & 0x8000 else value


def record(passed, detail, **figures):
    write_result({"passed": bool(passed), "detail": detail, "figures": figures})


def entered(bench, state):
    """Word at which state was first seen, or None."""
    return next((word for word, seen in bench.history if seen == state), None)


async def cal_codes(bench):
    keys = [key for key in SLICERS] + ["os_e", "os_o"]
    return {key: signed(await bench.read(CAL_CODES + index)) for index, key in enumerate(keys)}


async def calibrate(dut, offsets):
    """Calibrate on an idle line; the bench, the codes, their residuals and the status word."""
    _, make_lane = lane_with(offsets)
    bench = RxBench(dut, make_lane())
    await bring_up(bench, {})
    await bench.run_until(lambda b: b.state in (ADAPT, FAILED), CAL_WORDS + 1024)
    status = await bench.read(STATUS)
    codes = await cal_codes(bench)
    residuals = {}
    if bench.state == ADAPT:
        residuals = {key: residual_steps(make_lane, codes, key) for key in SLICERS}
    return bench, codes, residuals, status


def calibration_verdict(bench, codes, residuals, status):
    """Passed and its detail for a case that must calibrate."""
    worst = [key for key, value in residuals.items() if value is None or abs(value) > RESIDUAL_STEPS]
    shown = " ".join(f"{key[5:]} {'beyond' if value is None else f'{value:+.1f}'}"
                     for key, value in residuals.items())
    passed = bench.state == ADAPT and bool(status & CAL_DONE) and len(residuals) == 6 and not worst
    detail = (f"state {bench.state} cause {cause_of(status)}, os {codes['os_e']} {codes['os_o']}, "
              f"residual steps {shown or 'not measured'}")
    return passed, detail


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
@guarded
async def reset(dut):
    # outputs with RSTN low and the clock running, then four words after release
    bench = RxBench(dut, source=lambda word: (0, 0))
    cocotb.start_soon(bench.drive())
    await Timer(edge_ps(RESET_CYCLES), unit="ps")
    during = output_levels(dut)
    await bench.released.wait()
    await bench.run_to(4)
    after = output_levels(dut)

    unknown = unknown_bits(during, after)
    total = sum(len(bits) for bits in after.values())
    count = sum(unknown.values())
    names = ", ".join(f"{name} {bits}" for name, bits in unknown.items()) or "none"
    record(count == 0, f"{count} of {total} output bits X or Z in reset or four words after it ({names})",
           unknown_outputs=count, output_bits=total)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

@cocotb.test()
@guarded
async def idle_calibrates(dut):
    params, _ = lane_with(None)
    offsets = draw(params, MISMATCH_SEED, sigma_device=MISMATCH_SIGMA)
    bench, codes, residuals, status = await calibrate(dut, offsets)
    passed, detail = calibration_verdict(bench, codes, residuals, status)
    record(passed, detail, residuals=residuals, codes=codes, offsets=offsets)


@cocotb.test()
@guarded
async def summer_offset_60mv(dut):
    params, _ = lane_with(None)
    offsets = {"summer_e": SUMMER_OFFSET, "summer_o": -SUMMER_OFFSET}
    bench, codes, residuals, status = await calibrate(dut, offsets)
    passed, detail = calibration_verdict(bench, codes, residuals, status)

    # a positive code lowers the summer output, so it cancels a positive offset
    wanted = {phase: offsets[f"summer_{phase}"] / params["tap_dac"]["offset_lsb"] for phase in ("e", "o")}
    taken = all(abs(codes[f"os_{phase}"] - wanted[phase]) <= SUMMER_LSB for phase in wanted)
    record(passed and taken, f"{detail}, summer codes for {wanted['e']:+.1f} {wanted['o']:+.1f}",
           residuals=residuals, codes=codes)


@cocotb.test()
@guarded
async def trips_40mv_apart(dut):
    # even phase: data slicers apart; odd phase: summer code at its end stop
    offsets = {"slicer_ea": SLICER_SPREAD, "slicer_eb": -SLICER_SPREAD, "summer_o": SUMMER_BEYOND}
    bench, codes, residuals, status = await calibrate(dut, offsets)
    passed, detail = calibration_verdict(bench, codes, residuals, status)
    end_stop = abs(codes["os_o"]) == SUMMER_END
    record(passed and end_stop, f"{detail}, odd summer code at its end stop {'yes' if end_stop else 'no'}",
           residuals=residuals, codes=codes)


@cocotb.test()
@guarded
async def saturating_offset(dut):
    offsets = {"slicer_ea": SATURATING, "slicer_eb": -SATURATING}
    _, make_lane = lane_with(offsets)
    bench = RxBench(dut, make_lane())
    await bring_up(bench, {})
    await bench.run_until(lambda b: b.state in (ADAPT, FAILED), CAL_WORDS + 1024)
    status = await bench.read(STATUS)
    cause = cause_of(status)
    passed = bench.state == FAILED and cause == 4 and bool(status & CAL_SATURATED)
    record(passed, f"state {bench.state} cause {cause}, expected FAILED on cause 4 (saturated)",
           state=bench.state, cause=cause)


@cocotb.test()
@guarded
async def prbs_busy(dut):
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane(), line=prbs_line)
    await bring_up(bench, {"registers": [(CAL_TIMEOUT, SHORT_UNITS)]})
    await bench.run_until(lambda b: b.state in (ADAPT, FAILED), 4 * SHORT_UNITS * UNIT_WORDS)
    await timed_out(bench, CAL, 3, SHORT_UNITS, ("CAL_BUSY", CAL_BUSY))


@cocotb.test()
@guarded
async def line_1010_no_idle_bit(dut):
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane(), line=alternating_line)
    await bring_up(bench, {"registers": [(CAL_TIMEOUT, SHORT_UNITS)]}, control=ENABLE | ADAPT_EN | TRACK_EN)
    await bench.run_until(lambda b: b.state in (ADAPT, FAILED), 4 * SHORT_UNITS * UNIT_WORDS)
    status = await bench.read(STATUS)
    cause = cause_of(status)
    passed = bench.state == FAILED and cause == 2 and not bench.forced and not bench.moved
    record(passed, f"state {bench.state} cause {cause}, mux forced {int(bench.forced)}, "
           f"codes moved {int(bench.moved)}, expected cause 2 with neither",
           state=bench.state, cause=cause, forced=bench.forced, moved=bench.moved)


# ----------------------------------------------------------------------------
# PRBS-7 checker
# ----------------------------------------------------------------------------

ZERO_WORDS = 512
PRBS_RUN   = 512


@cocotb.test()
@guarded
async def all_zero_words(dut):
    def words(word):
        if word < ZERO_WORDS:
            return 0, 0
        bits = PRBS_WORDS[word % 127]
        return int(np.dot(bits, 1 << np.arange(16))), 0

    bench = RxBench(dut, source=words)
    locked_on_zeros = False
    await bench.start()
    while bench.words < ZERO_WORDS:
        await bench.run_to(bench.words + 4)
        locked_on_zeros |= bool(int(dut.LOCKED.value))
    no_data_on_zeros = int(dut.NO_DATA.value)
    await bench.run_to(ZERO_WORDS + PRBS_RUN)
    locked, no_data = int(dut.LOCKED.value), int(dut.NO_DATA.value)
    passed = not locked_on_zeros and no_data_on_zeros and locked and not no_data
    record(passed, f"zero words: locked {int(locked_on_zeros)} no_data {no_data_on_zeros}; "
           f"PRBS-7 words: locked {locked} no_data {no_data}; expected 0 1 then 1 0",
           locked_on_zeros=locked_on_zeros, no_data_on_zeros=no_data_on_zeros, locked=locked, no_data=no_data)


# ----------------------------------------------------------------------------
# Time-outs
# ----------------------------------------------------------------------------

async def timed_out(bench, state, cause_expected, units, flag=None):
    """Record whether bench failed on cause_expected once state had lasted its time-out.

    A status flag, when given, must read set after the failure.
    """
    status = await bench.read(STATUS)
    cause = cause_of(status)
    start, end = entered(bench, state), entered(bench, FAILED)
    span = None if start is None or end is None else end - start
    flagged = flag is None or bool(status & flag[1])
    passed = (bench.state == FAILED and cause == cause_expected and span is not None
              and units * UNIT_WORDS <= span <= (units + 2) * UNIT_WORDS and flagged)
    flags = f", {flag[0]} {int(bool(status & flag[1]))}" if flag else ""
    wanted = f" with {flag[0]} 1" if flag else ""
    record(passed, f"state {bench.state} cause {cause} after {span} words in state {state}{flags}, "
           f"expected cause {cause_expected} after {units * UNIT_WORDS} words{wanted}",
           state=bench.state, cause=cause, words=span)


@cocotb.test()
@guarded
async def timeout_bias(dut):
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane())
    await bring_up(bench, {"registers": [(BIAS_TIMEOUT, SHORT_UNITS)]}, bias=False)
    await bench.run_until(lambda b: b.state == FAILED, 4 * SHORT_UNITS * UNIT_WORDS)
    await timed_out(bench, WAIT_BIAS, 1, SHORT_UNITS)


@cocotb.test()
@guarded
async def timeout_cal(dut):
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane())
    await bring_up(bench, {"registers": [(CAL_TIMEOUT, SHORT_UNITS)]}, control=ENABLE | ADAPT_EN | TRACK_EN)
    await bench.run_until(lambda b: b.state == FAILED, 4 * SHORT_UNITS * UNIT_WORDS)
    await timed_out(bench, CAL, 2, SHORT_UNITS)


@cocotb.test()
@guarded
async def timeout_adapt(dut):
    # the line stays dead after calibration, so the checker never locks
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane())
    await bring_up(bench, {"registers": [(ADAPT_TIMEOUT, SHORT_UNITS)]})
    await bench.run_until(lambda b: b.state == FAILED, CAL_WORDS + 4 * SHORT_UNITS * UNIT_WORDS)
    await timed_out(bench, ADAPT, 5, SHORT_UNITS)


@cocotb.test()
@guarded
async def timeout_track(dut):
    # ADAPT_EN clear reaches TRACK on lock alone; then the line goes constant
    _, make_lane = lane_with(None)
    bench = RxBench(dut, make_lane())

    def switch(b):
        if b.line is idle_line and b.state == ADAPT:
            b.line = prbs_line

    bench.on_word = switch
    await bring_up(bench, {"registers": [(TRACK_TIMEOUT, SHORT_UNITS)]}, control=ENABLE | LINE_IDLE | TRACK_EN)
    await bench.run_until(lambda b: b.state in (TRACK, FAILED), CAL_WORDS + 4096)
    if bench.state != TRACK:
        record(False, f"state {bench.state} before the line went constant, TRACK expected", state=bench.state)
        return
    bench.on_word = None
    bench.line = constant_line
    constant_from = bench.words
    await bench.run_until(lambda b: b.state == FAILED, constant_from + 4 * SHORT_UNITS * UNIT_WORDS)
    status = await bench.read(STATUS)
    cause = cause_of(status)
    end = entered(bench, FAILED)
    lost = None if end is None else end - constant_from
    # The loss of lock is timed from the word in which the lock drops, and a
    # constant line drops it within one loss window.
    earliest = SHORT_UNITS * UNIT_WORDS
    latest = SHORT_UNITS * UNIT_WORDS + LOSS_WINDOW
    passed = bench.state == FAILED and cause == 6 and lost is not None and earliest <= lost <= latest
    record(passed, f"state {bench.state} cause {cause} {lost} words after the line went constant, "
           f"expected cause 6 within {earliest} to {latest} words",
           state=bench.state, cause=cause, words=lost)
