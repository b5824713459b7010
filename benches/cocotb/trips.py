# ============================================================================
# trips.py   residual slicer trips measured on the lane model
# ============================================================================

SWEEP_CODES = 6           # each side of the found code
SWEEP_WORDS = 16          # 128 decisions a code
FULL        = 0.9         # fraction of ones that counts as always one

# trim key: phase (0 even, 1 odd), forced mux, word that shows the slicer
SLICERS = {
    "trim_ea": (0, "fp", 0),
    "trim_eb": (0, "fm", 0),
    "trim_ee": (0, "fp", 1),
    "trim_oa": (1, "fp", 0),
    "trim_ob": (1, "fm", 0),
    "trim_oe": (1, "fp", 1),
}
TRIM_LIMIT = 63


def ones_fraction(lane, codes, key, words=SWEEP_WORDS):
    """Fraction of ones from one slicer on an idle line, with these codes."""
    phase, _, which = SLICERS[key]
    lane.set_codes(codes)
    lane.run_word(None)
    ones = 0
    for _ in range(words):
        word = lane.run_word(None)[which]
        ones += sum((word >> bit) & 1 for bit in range(phase, 16, 2))
    return ones / (8 * words)


def half_code(codes, fractions):
    """Code at which the fraction of ones falls through one half, or None.

    The sweep must start where the slicer always reads one and end where it
    always reads zero. The crossing then follows from the area under the
    fractions, which averages the noise of single counts.
    """
    if len(codes) < 2 or len(codes) != len(fractions):
        return None
    if fractions[0] < FULL or fractions[-1] > 1 - FULL:
        return None
    step = codes[1] - codes[0]
    return codes[0] + step * (sum(fractions) - 0.5)


def residual_steps(make_lane, found, key):
    """Found trim code less the code that trips at zero summer output, in trim steps.

    make_lane() gives a fresh model lane with the same offsets. The other
    codes stay as found, with h2 at zero and the mux forced to the slicer.
    """
    _, force, _ = SLICERS[key]
    codes = dict(found, h2_e=0, h2_o=0, fp=0, fm=0)
    codes[force] = 1
    low = max(-TRIM_LIMIT, found[key] - SWEEP_CODES)
    high = min(TRIM_LIMIT, found[key] + SWEEP_CODES)
    lane = make_lane()
    sweep = list(range(low, high + 1))
    fractions = [ones_fraction(lane, dict(codes, **{key: code}), key) for code in sweep]
    crossing = half_code(sweep, fractions)
    return None if crossing is None else found[key] - crossing
