# ============================================================================
# fit.py   every block bench of the model at one corner
# ============================================================================

import json
import os

import numpy as np

from model import aperture, channel, clock, ctle, decision, frontend, slicer, summer, tap_dac, termination


def fit_corner(corner):
    """Run the block benches at the corner and fit every block; a JSON-able dict."""
    started = cpu_seconds()
    params, ac = fit_front_end(corner)
    trips, insertion_delay = slicer.measure(corner, params["summer"]["output_cm"])
    params["slicer"] = slicer.fit(trips)
    params["slicer"]["error_table"] = slicer.error_table(corner, params["summer"]["output_cm"])
    params["slicer"]["aperture"] = aperture.measure(corner, params["summer"]["output_cm"], insertion_delay)
    params["clock"] = clock.check(insertion_delay)
    params["feedback"] = decision.measure(corner, params)

    params["chain"] = chain_error(params, ac)
    params["fit_cpu_s"] = cpu_seconds() - started
    return json.loads(json.dumps(params, default=_plain))


def fit_front_end(corner):
    """Channel, pads, CTLE, summer and DAC steps at the corner, and the AC run they came from."""
    ac = frontend.ac_response(corner)
    dc = frontend.dc_sweep(corner)

    params = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "rfac": corner.params["rfac"],
              "grid": {"step": frontend.STEP, "count": frontend.COUNT}}
    params["channel"] = channel.measure(corner)
    params["termination"] = termination.fit(ac["f"], ac["leg"])
    params["ctle"] = ctle.fit(ac, dc)
    params["summer"] = summer.fit(ac, dc, frontend.SUMMER_CASES)
    params["tap_dac"] = tap_dac.fit(params["summer"]["shifts"])
    return params, ac


def chain_error(params, ac):
    """Chained block fits against the measured response from driver to pads and to summer output."""
    pad = channel.pad_response(params["channel"], params["termination"])
    summer_path = pad * ctle.linear(params)(ac["f"]) * summer.dynamics(params)(ac["f"]) * params["summer"]["ac_gain"]
    band = ac["f"] <= 20e9
    errors = {}
    for name, model, measured in (("pad", pad, ac["pad"]), ("summer", summer_path, ac["sum"])):
        errors[f"{name}_error"] = float(np.max(np.abs(model[band] - measured[band])) / np.max(np.abs(measured)))
    return errors


def cpu_seconds():
    """CPU seconds of this process and its finished child processes."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON-able")


def save(params, path):
    path.write_text(json.dumps(params))


def load(path):
    return json.loads(path.read_text())
