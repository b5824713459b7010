# ============================================================================
# bench.py   model runs for the model and lane benches
# ============================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import prbs, stimulus, wave
from model import fit, search, stateye
from model.frontend import ZERO_CODES, lane_front
from model.lane import PHASES, thresholds
from model.path import Path as SignalPath
from model.spice import UI, includes, read_columns, run, supplies

# ----------------------------------------------------------------------------
# Run sizing
# ----------------------------------------------------------------------------

SEED         = 1
TRAIN_WORDS  = 50000      # 800 000 line bits, 57 us at 14 Gb/s and 50 us at 16 Gb/s
NOISE        = 1e-3       # V rms at the pads
JITTER       = 0.5e-12    # s rms on the sampling clock
SCAN_UI      = 1.0        # bathtub span about the chosen instant
TRACK        = 4          # rx_ctrl state after a finished adaptation
WORD_US      = 16 * UI * 1e6
END_STOPS    = {"trim": 63, "h2": 31}


class BenchError(RuntimeError):
    """A model run that can't give its figures."""


@dataclass
class ModelResult:
    """What the lane bench takes from the model run at its corner."""
    params: dict
    codes: dict
    latency: float                       # s, bit launch to sampling instant at the slicers
    clock_delay: float                   # s, clk_buf insertion delay
    thresholds: dict                     # V, phase -> (after a one, after a zero)
    eye_height: float                    # V, model inner eye on the codes
    figures: dict = field(default_factory=dict)
    training: dict = field(default_factory=dict)


def load_train():
    try:
        from model.train import train
    except ImportError as missing:
        raise BenchError(f"model.train is not available ({missing}), so rx_ctrl can't be trained on the model") \
            from None
    return train


def figures_for(path, params, codes, latency):
    """Eye, cursor and timing figures of the model on a set of codes.

    The eyes and the bathtub take the second tap in time from the model's
    own decisions; the instant figures take it as a settled shift from the
    sent bits, beside them.
    """
    noise = NOISE * path.noise_gain
    eye, _ = stateye.model_eye(path, params, codes, latency)
    instant, _ = stateye.model_eye(path, params, codes, latency, timed=False)
    with_memory, _ = stateye.model_eye(path, params, codes, latency, memory=True)
    flat = dict(codes)
    for name in PHASES:
        flat[f"h2_{name}"] = 0
        middle = round((codes[f"trim_{name}a"] + codes[f"trim_{name}b"]) / 2)
        flat[f"trim_{name}a"] = flat[f"trim_{name}b"] = middle
    taps_zero, _ = stateye.model_eye(path, params, flat, latency, h2_on=False)
    instants, rates = stateye.bathtub(path, params, codes, latency, noise, JITTER, span_ui=SCAN_UI)
    width, _ = stateye.open_interval(instants, rates, latency)
    _, instant_rates = stateye.bathtub(path, params, codes, latency, noise, JITTER, span_ui=SCAN_UI, timed=False)
    instant_width, _ = stateye.open_interval(instants, instant_rates, latency)
    timed = stateye.timed_samples(path, params, codes, latency)
    cursors = path.cursors(latency)
    return {"eye_height_mv": eye.height * 1e3, "eye_height_instant_mv": instant.height * 1e3,
            "eye_taps_zero_mv": taps_zero.height * 1e3, "eye_slicer_memory_mv": with_memory.height * 1e3,
            "timing_margin_ui": width / UI, "timing_margin_instant_ui": instant_width / UI,
            "late_overdrive_even_uv": timed.late[0] * 1e6, "late_overdrive_odd_uv": timed.late[1] * 1e6,
            "wrong_decisions": timed.wrong, "lost_decisions": timed.lost,
            "cursor_sum_mv": float(cursors.sum()) * 1e3,
            "dc_gain_pulse_mv": path.dc_gain * 1e3, "latency_ns": latency * 1e9}, (instants, rates, instant_rates)


def adaptation(trained, codes, words):
    """Adaptation time (us) and whether the loops converged.

    A bring-up that did not end locked in TRACK, or a loop that ends pinned
    at its end stop, has not converged: no tap has a final code to settle
    to, so the time is given as the whole run, a lower bound.
    """
    from model.train import ADAPTED
    pinned = [name for name in ADAPTED if abs(codes[name]) >= END_STOPS[name.split("_")[0]]]
    if trained.get("state") != TRACK or not trained.get("locked") or pinned:
        return words * WORD_US, 0
    return float(trained["adapt_time_us"]), 1


def run_model(corner, folder=None, seed=SEED, words=TRAIN_WORDS, train=None):
    """Fit at the corner, choose the sampling instant, train rx_ctrl on the model; a ModelResult."""
    folder = Path(folder or corner.folder)
    params = fit.fit_corner(corner)
    path = SignalPath(params)
    latency, stand_in = search.choose_latency(path, params)
    params["sampling"] = {"latency": latency}

    train = train or load_train()
    trained = train(params, folder, seed, words)
    codes = {name: 0 for name in stand_in}
    codes.update(trained["codes"])
    figures, bathtub = figures_for(path, params, codes, latency)
    figures["adapt_time_us"], figures["adapted"] = adaptation(trained, codes, words)
    limits = thresholds(params, codes)
    result = ModelResult(params, codes, latency, params["clock"]["insertion_delay"],
                         {name: (limits[name + "a"], limits[name + "b"]) for name in PHASES},
                         figures["eye_height_mv"] * 1e-3, figures, trained)
    instants, rates, instant_rates = bathtub
    record = {"corner": corner.name, "seed": seed, "words": words, "latency": latency, "instants": list(instants),
              "rates": list(rates), "instant_rates": list(instant_rates), "target": stateye.TARGET_BER,
              "noise_v": NOISE, "jitter_s": JITTER, "figures": figures, "codes": codes}
    (folder / "bathtub.json").write_text(json.dumps(record))
    return result


# ----------------------------------------------------------------------------
# Agreement with the transistor front end
# ----------------------------------------------------------------------------

VALIDATION_BITS  = 300
VALIDATION_SKIP  = 30       # bits before the compared ones, so the model and the run share a history
LAUNCH           = 0.3e-9
STEP             = 0.5e-12
MAX_STEP         = 2e-12


def front_end_run(corner, bits, flight):
    """Summer outputs of both phases for a pattern through driver, channel and the front end."""
    end = LAUNCH + flight + (len(bits) + 4) * UI
    card = stimulus.pwl_card(stimulus.pattern_points(stimulus.nrz_levels(bits), 1 / UI, LAUNCH),
                             name="vbits", node="BITS")
    saved = ["v(xeven.sp)", "v(xeven.sn)", "v(xodd.sp)", "v(xodd.sn)"]
    body = "\n".join([
        includes("spice/rx_phase.spice", "spice/channel.spice", "spice/driver.spice"),
        supplies(), card,
        "Xdrv BITS TXP TXN 0 driver cm={0.72*vdd}",
        "Xch TXP TXN RXP RXN 0 channel",
        lane_front(ZERO_CODES),
        f".tran {STEP} {end} 0 {MAX_STEP}",
        ".control", "set wr_singlescale", "save " + " ".join(saved), "run",
        "wrdata front_prbs.txt " + " ".join(saved),
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc",
    ])
    run(corner, "front end, PRBS-7 through the channel", body, "front_prbs", expect_end=end)
    data = read_columns(corner.folder / "front_prbs.txt", saved)
    return data["t"], data["v(xeven.sp)"] - data["v(xeven.sn)"], data["v(xodd.sp)"] - data["v(xodd.sn)"]


def model_sequence(path, levels, latency, shift=0.0):
    """Summer output of the model (no noise) at each bit of a sequence that starts idle.

    shift (V, one value or one for each bit) is what the DACs add ahead of
    the summer's output curve; none by default.
    """
    padded = np.concatenate([np.zeros(len(path.offsets)), levels, np.zeros(len(path.offsets))])
    index = len(path.offsets) + np.arange(len(levels))[:, None] - path.offsets[None, :]
    now, _ = path.summer_samples(padded[index], path.table(latency))
    return path.output(now + shift)


def validate(corner, params, codes, latency):
    """Model against transistors on the same PRBS-7: per-sample error and inner eye about the same thresholds."""
    path = SignalPath(params)
    bits = prbs.prbs7(VALIDATION_BITS)
    flight = latency + 2e-9
    t, even, odd = front_end_run(corner, bits, flight)
    instants = LAUNCH + latency + np.arange(VALIDATION_BITS) * UI
    transistor = np.where(np.arange(VALIDATION_BITS) % 2 == 0,
                          wave.sample(t, even, instants), wave.sample(t, odd, instants))
    model = model_sequence(path, 2.0 * bits - 1, latency)

    zero = dict(codes, h2_e=0, h2_o=0, os_e=0, os_o=0)
    limits = thresholds(params, zero)
    keep = np.arange(VALIDATION_SKIP, VALIDATION_BITS)
    figures = {}
    for name, values in (("transistor", transistor), ("model", model)):
        eyes = []
        for p, phase in enumerate(PHASES):
            mine = keep[keep % 2 == p]
            eyes.append(stateye.inner_eye(values[mine], bits[mine], bits[mine - 1],
                                          limits[phase + "a"], limits[phase + "b"]).height)
        figures[f"{name}_eye_mv"] = min(eyes) * 1e3
    error = (model - transistor)[keep]
    transistor_eye = figures["transistor_eye_mv"]
    figures["agreement_pct"] = 100 * (figures["model_eye_mv"] - transistor_eye) / transistor_eye
    figures["sample_error_rms_mv"] = float(np.sqrt(np.mean(error ** 2))) * 1e3
    figures["sample_error_max_mv"] = float(np.max(np.abs(error))) * 1e3
    figures["validation_bits"] = len(keep)
    np.savez(corner.folder / "validation.npz", bits=bits, transistor=transistor, model=model, instants=instants)
    return figures


def check_front_end(corner):
    """Fit, choose the instant on stand-in codes, and compare with the transistor front end."""
    params = fit.fit_corner(corner)
    path = SignalPath(params)
    latency, codes = search.choose_latency(path, params)
    params["sampling"] = {"latency": latency}
    fit.save(params, corner.folder / "params.json")
    print(f"latency_ns = {latency * 1e9:.4f}")
    for name, value in validate(corner, params, codes, latency).items():
        print(f"{name} = {value:.6g}")
