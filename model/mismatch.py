# ============================================================================
# mismatch.py   device threshold draws referred to slicer inputs
# ============================================================================

import numpy as np

DEGENERATION    = 470.0    # ohm before rfac
# A StrongARM's latch offsets reach the input divided by the gain that the
# input pair builds on the latch nodes before regeneration; 4 is an estimate
# for the 4-fin pair on its 6-fin tail.
LATCH_GAIN      = 4.0
LATCH_DEVICES   = 4        # two cross-coupled pairs


def pair(random, sigma):
    """Input-referred offset of a differential pair: the difference of its two draws."""
    return random.normal(0.0, sigma) - random.normal(0.0, sigma)


def draw(params, seed, sigma_device=10e-3):
    """Offsets (V) at the summer outputs and slicer inputs for one set of device draws.

    CTLE: its pair and its split tails, whose current difference dI (the
    tail's fitted gm times its draw) meets Rs/2, input-referred, then times
    the CTLE and summer DC gains; the one CTLE feeds both summers. Summer: its pair times its gain. Slicer: its
    input pair, and its latch devices divided by the input pair's gain.
    """
    random = np.random.default_rng(seed)
    ctle_gain = 10 ** (params["ctle"]["dc_gain_db"] / 20)
    summer_gain = params["summer"]["gain"]
    degeneration = DEGENERATION * params["rfac"]

    tail_difference = pair(random, sigma_device) * params["ctle"]["tail_gm"]
    ctle_input = pair(random, sigma_device) + tail_difference * degeneration / 2
    offsets = {}
    for phase in ("e", "o"):
        offsets[f"summer_{phase}"] = (ctle_input * ctle_gain + pair(random, sigma_device)) * summer_gain
    for phase in ("e", "o"):
        for slot in ("a", "b", "e"):
            latch = sum(random.normal(0.0, sigma_device) * (-1) ** k for k in range(LATCH_DEVICES))
            offsets[f"slicer_{phase}{slot}"] = pair(random, sigma_device) + latch / LATCH_GAIN
    return offsets


def spread(params, sigma_device=10e-3):
    """Standard deviations (V) that draw() gives, from the same rule."""
    ctle_gain = 10 ** (params["ctle"]["dc_gain_db"] / 20)
    summer_gain = params["summer"]["gain"]
    pair_sigma = np.sqrt(2) * sigma_device
    tail = pair_sigma * params["ctle"]["tail_gm"] * DEGENERATION * params["rfac"] / 2
    ctle_input = np.hypot(pair_sigma, tail)
    summer = np.hypot(ctle_input * ctle_gain, pair_sigma) * summer_gain
    slicer = np.hypot(pair_sigma, np.sqrt(LATCH_DEVICES) * sigma_device / LATCH_GAIN)
    return {"summer": float(summer), "slicer": float(slicer)}
