#!/usr/bin/env python3
# ============================================================================
# model.py   model bench: fit, sampling phase, training, margins
# ============================================================================

import os
import sys
import traceback
from pathlib import Path

# One BLAS thread, so that a bench stays on its own core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

# The project root goes first, so that "model" is the package and not this script.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lanelib import corner_from_environment  # noqa: E402
from model import fit, published, slicer  # noqa: E402
from model.bench import check_front_end, load_train, run_model  # noqa: E402
from model.lane import PHASES  # noqa: E402

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def print_figures(result):
    params = result.params
    for name in ("adapt_time_us", "adapted", "timing_margin_ui", "timing_margin_instant_ui", "eye_height_mv",
                 "eye_height_instant_mv", "eye_taps_zero_mv", "eye_slicer_memory_mv", "late_overdrive_even_uv",
                 "late_overdrive_odd_uv", "wrong_decisions", "lost_decisions", "cursor_sum_mv", "dc_gain_pulse_mv",
                 "latency_ns"):
        print(f"{name} = {result.figures[name]:.6g}")
    for phase in PHASES:
        after_one, after_zero = result.thresholds[phase]
        print(f"threshold_{phase}_after_one_mv = {after_one * 1e3:.4f}")
        print(f"threshold_{phase}_after_zero_mv = {after_zero * 1e3:.4f}")
    fitted = {"ctle_peaking_db": params["ctle"]["peaking_db"], "ctle_dc_gain_db": params["ctle"]["dc_gain_db"],
              "summer_gain": params["summer"]["gain"], "h2_lsb_mv": params["tap_dac"]["h2_lsb"] * 1e3,
              "offset_lsb_mv": params["tap_dac"]["offset_lsb"] * 1e3,
              "trim_step_mv": params["slicer"]["data_step"] * 1e3,
              "error_trim_step_mv": params["slicer"]["error_step"] * 1e3,
              "slicer_trip_mv": params["slicer"]["data_zero"] * 1e3,
              "slicer_memory_mv": params["slicer"]["data_hysteresis"] * 1e3,
              "error_slicer_memory_mv": params["slicer"]["error_hysteresis"] * 1e3,
              "clk_buf_delay_ps": params["clock"]["insertion_delay"] * 1e12,
              "aperture_lead_ps": params["slicer"]["aperture"]["lead"] * 1e12,
              "aperture_width_ps": params["slicer"]["aperture"]["width"] * 1e12,
              "aperture_centre_ps": params["slicer"]["aperture"]["centre"] * 1e12,
              "fit_cpu_s": params["fit_cpu_s"]}
    feedback = params["feedback"]
    for way in ("rise", "fall"):
        for stage in ("slicer", "dac_input"):
            fitted[f"{stage}_t0_{way}_ps"] = feedback[stage][way]["t0"] * 1e12
            fitted[f"{stage}_tau_{way}_ps"] = feedback[stage][way]["tau"] * 1e12
            fitted[f"{stage}_residual_{way}_ps"] = feedback[stage][way]["residual"] * 1e12
        fitted[f"select_to_dac_{way}_ps"] = feedback["select_to_dac"][way] * 1e12
        fitted[f"y_release_{way}_ps"] = feedback["release"][way] * 1e12
        fitted[f"latch_to_y_{way}_ps"] = feedback["latch_to_y"][way] * 1e12
        fitted[f"h2_step_settle_{way}_ps"] = feedback["settle"][way] * 1e12
    fitted.update({"slicer_reset_ps": feedback["reset"] * 1e12, "demux_capture_ps": feedback["capture"] * 1e12,
                   "latch_delay_ps": feedback["latch"] * 1e12,
                   "unresolved_decisions": sum(point["unresolved"] for point in feedback["points"])})
    fitted.update({f"error_trip_code_{'m' if code < 0 else 'p'}{abs(code)}_mv": slicer.threshold(params, code, True) * 1e3
                   for code, _ in params["slicer"]["error_table"]})
    for name, value in fitted.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.codes.items():
        print(f"code_{name} = {value}")
    for name in ("state", "cause", "locked"):
        if name in result.training:
            print(f"train_{name} = {int(result.training[name])}")


def print_published(result, folder):
    for reading, prefix in ((published.POST, "published_"), (published.PRE, "published_pre_")):
        figures = published.run(result.params, reading=reading, folder=folder)
        for name in ("eye_height_mv", "timing_margin_ui", "ffe_main", f"ffe_{reading}", "ffe_code", "dfe_h1_mv",
                     "dfe_code", "level_code", "latency_ns", "settled_updates", "updates", "cpu_s"):
            print(f"{prefix}{name} = {figures[name]:.6g}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = fit.cpu_seconds()
    try:
        corner = corner_from_environment()
        if "--front-end" in sys.argv[1:]:
            check_front_end(corner)
        else:
            train = load_train()
            result = run_model(corner, train=train)
            print_figures(result)
            # The published arrangement is a comparison, not a row: its failure
            # is printed and leaves the rows' figures standing.
            try:
                print_published(result, Path(corner.folder))
            except Exception as failure:
                traceback.print_exc()
                print(f"published arrangement failed: {failure}", file=sys.stderr)
                print("published_failed = 1")
    except Exception as failure:
        traceback.print_exc()
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"bench_cpu_s = {fit.cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
