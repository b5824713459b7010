# ============================================================================
# prbs.py   PRBS-7 pattern, word unpacking and bit comparison
# ============================================================================

from dataclasses import dataclass

import numpy as np

PRBS7_PERIOD = 127
MIN_BITS     = 64     # default floor on bits compared
LOCK_SIGMAS  = 6.0    # errors below chance, in binomial sigmas, for a lock


class PatternError(ValueError):
    """Bits or words that can't be compared."""


class NoLockError(PatternError):
    """No alignment of the received bits is clearly better than chance."""

    def __init__(self, message, bits_compared, bit_errors, offset):
        super().__init__(message)
        self.bits_compared = bits_compared
        self.bit_errors = bit_errors
        self.offset = offset


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def prbs7(n, seed_state=0x7F):
    """n bits of PRBS-7 (x^7 + x^6 + 1) from a 7-bit non-zero seed.

    Bit 0 of the state is the newest bit. Each step the XOR of taps 7 and 6
    (state bits 6 and 5) is shifted in and is the output bit, so every bit
    obeys b[k] = b[k-7] ^ b[k-6].
    """
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise PatternError(f"bit count must be a non-negative integer, not {n!r}")
    if not isinstance(seed_state, (int, np.integer)) or not 0 < seed_state < 128:
        raise PatternError(f"PRBS-7 seed must be 1 to 127, not {seed_state!r}")
    state = int(seed_state)
    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def words_to_bits(words, width=16, lsb_first=True):
    """Unpack words into one bit stream, word by word.

    With lsb_first the least significant bit of each word is its earliest bit.
    """
    if not isinstance(width, (int, np.integer)) or width < 1:
        raise PatternError(f"word width must be a positive integer, not {width!r}")
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise PatternError("words must be a non-empty 1-D sequence")
    if words.dtype.kind not in "iu":
        raise PatternError(f"words must be integers, not {words.dtype}")
    words = words.astype(np.int64)
    if words.min() < 0 or words.max() >= 1 << width:
        raise PatternError(f"word outside 0 to {(1 << width) - 1}")
    shifts = np.arange(width) if lsb_first else np.arange(width - 1, -1, -1)
    return ((words[:, None] >> shifts[None, :]) & 1).astype(np.uint8).ravel()


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise PatternError(f"{name} must be a 1-D sequence of bits")
    if values.dtype.kind not in "biuf":
        raise PatternError(f"{name} must be numeric bits, not {values.dtype}")
    if not np.all(np.isin(values, (0, 1))):
        raise PatternError(f"{name} holds values other than 0 and 1")
    return values.astype(np.uint8)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    """Received bits against the sent record at the best alignment.

    received[i] is compared with sent[i - offset], so a positive offset is
    a received stream that lags the sent one. first_compared_index is the
    received index of the first compared bit, first_sent_index the sent
    index that it is compared with. error_indices are received indices.
    """
    bits_compared: int
    bit_errors: int
    offset: int
    first_compared_index: int
    first_sent_index: int
    error_indices: tuple

    @property
    def error_ratio(self):
        return self.bit_errors / self.bits_compared


def lock_limit(bits_compared, sigmas=LOCK_SIGMAS):
    """Most errors that still count as a lock on this many bits.

    Unrelated bits disagree half the time with a binomial spread of
    sqrt(n)/2, so a lock must lie sigmas spreads below n/2.
    """
    return int(np.floor(bits_compared / 2 - sigmas * np.sqrt(bits_compared) / 2))


def compare(sent_bits, received_bits, settle_bits, min_bits=MIN_BITS):
    """Compare received bits with the sent record at the best alignment.

    The first settle_bits received bits are skipped. Every alignment of the
    first compared bit with a bit of the sent record is tried, comparing up
    to the end of either record. Only alignments whose errors are below
    lock_limit count, and of those the one comparing the most bits, then
    with the fewest errors, then the smallest non-negative offset, wins.
    A periodic record matches at several offsets, so the offset is then
    known only modulo the pattern period.

    Raises PatternError on garbled or too short input and NoLockError when
    no alignment locks, as with an inverted, constant or random stream.
    """
    sent = _bits(sent_bits, "sent bits")
    received = _bits(received_bits, "received bits")
    if not isinstance(settle_bits, (int, np.integer)) or settle_bits < 0:
        raise PatternError(f"settle bits must be a non-negative integer, not {settle_bits!r}")
    if not isinstance(min_bits, (int, np.integer)) or min_bits < 1:
        raise PatternError(f"min_bits must be a positive integer, not {min_bits!r}")
    if sent.size < min_bits:
        raise PatternError(f"sent record of {sent.size} bits is shorter than {min_bits}")
    if sent.min() == sent.max():
        raise PatternError("sent record is constant, so no alignment can be found")

    window = received[settle_bits:]
    if window.size < min_bits:
        raise PatternError(
            f"{window.size} received bits after {settle_bits} settling bits, "
            f"fewer than the {min_bits} required")

    # every alignment
    best = None
    nearest = None
    for start in range(sent.size - min_bits + 1):
        count = min(window.size, sent.size - start)
        errors = int(np.count_nonzero(window[:count] != sent[start:start + count]))
        offset = settle_bits - start
        if nearest is None or errors / count < nearest[1] / nearest[0]:
            nearest = (count, errors, offset)
        if errors > lock_limit(count):
            continue
        key = (-count, errors, offset < 0, abs(offset))
        if best is None or key < best[0]:
            best = (key, count, errors, offset, start)

    if best is None:
        count, errors, offset = nearest
        raise NoLockError(
            f"no lock: best alignment has {errors} errors in {count} bits at offset {offset}, "
            f"a lock needs at most {lock_limit(count)}",
            count, errors, offset)

    _, count, errors, offset, start = best
    mismatch = np.flatnonzero(window[:count] != sent[start:start + count]) + settle_bits
    return Comparison(
        bits_compared=count,
        bit_errors=errors,
        offset=offset,
        first_compared_index=settle_bits,
        first_sent_index=start,
        error_indices=tuple(int(i) for i in mismatch),
    )
