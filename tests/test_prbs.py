# ============================================================================
# test_prbs.py   Tests of the PRBS-7 pattern and bit comparison
# ============================================================================

import numpy as np
import pytest

from measure.prbs import (NoLockError, PatternError, compare, lock_limit,
                          prbs7, words_to_bits)

SENT_BITS = 430
LATENCY   = 37
SETTLE    = 48


@pytest.fixture
def sent():
    return prbs7(SENT_BITS)


def delayed(sent, latency=LATENCY, length=400, seed=5):
    """Received stream lagging sent by latency bits, random before the first."""
    junk = np.random.default_rng(seed).integers(0, 2, latency, dtype=np.uint8)
    return np.concatenate((junk, sent))[:length]


def pack(bits, width=16):
    bits = np.asarray(bits).reshape(-1, width)
    return [int(sum(int(b) << k for k, b in enumerate(word))) for word in bits]


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_prbs7_recurrence_and_period():
    bits = prbs7(3 * 127)
    k = np.arange(7, bits.size)
    assert np.array_equal(bits[k], bits[k - 7] ^ bits[k - 6])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64

    # no shorter period
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_from_all_ones():
    # taps 7 and 6 of 1111111 give six zeros before the first one
    assert list(prbs7(14, 0x7F)) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_seeds_are_shifts_of_one_sequence():
    reference = prbs7(254)
    other = prbs7(127, 0x01)
    assert any(np.array_equal(other, reference[s:s + 127]) for s in range(127))


@pytest.mark.parametrize("n, seed", [(10, 0), (10, 128), (10, -1), (-1, 1), (2.5, 1), (10, 1.0)])
def test_prbs7_bad_arguments(n, seed):
    with pytest.raises(PatternError):
        prbs7(n, seed)


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def test_words_to_bits_order():
    assert list(words_to_bits([0x0001])) == [1] + [0] * 15
    assert list(words_to_bits([0x0001], lsb_first=False)) == [0] * 15 + [1]
    assert list(words_to_bits([0x8000, 0x0003])) == [0] * 15 + [1] + [1, 1] + [0] * 14
    assert list(words_to_bits([0b1011], width=4)) == [1, 1, 0, 1]


def test_words_round_trip(sent):
    bits = sent[:320]
    assert np.array_equal(words_to_bits(pack(bits)), bits)


@pytest.mark.parametrize("words", [[], [-1], [0x10000], [1.5], [[1, 2]], ["0x1234"]])
def test_words_garbled(words):
    with pytest.raises(PatternError):
        words_to_bits(words)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_delayed_copy(sent):
    received = delayed(sent)
    result = compare(sent, received, SETTLE)
    assert result.offset == LATENCY
    assert result.bit_errors == 0
    assert result.bits_compared == 400 - SETTLE
    assert result.first_compared_index == SETTLE
    assert result.first_sent_index == SETTLE - LATENCY
    assert result.error_indices == ()


def test_received_record_starting_later(sent):
    received = sent[50:350]
    result = compare(sent, received, 0)
    assert (result.offset, result.bit_errors, result.bits_compared) == (-50, 0, 300)


def test_injected_errors_counted_exactly(sent):
    received = delayed(sent).copy()
    places = [SETTLE, 60, 61, 200, 333, 399]
    received[places] ^= 1
    received[10] ^= 1                       # inside the settling bits, not counted
    result = compare(sent, received, SETTLE)
    assert result.offset == LATENCY
    assert result.bit_errors == len(places)
    assert result.error_indices == tuple(places)


def test_many_errors_still_lock(sent):
    received = delayed(sent).copy()
    places = np.random.default_rng(11).choice(np.arange(SETTLE, 400), 35, replace=False)
    received[places] ^= 1
    result = compare(sent, received, SETTLE)
    assert result.offset == LATENCY
    assert result.bit_errors == 35
    assert result.error_indices == tuple(sorted(int(p) for p in places))


def test_sent_record_shorter_than_received(sent):
    # only the overlap is compared
    tail = np.random.default_rng(7).integers(0, 2, 63, dtype=np.uint8)
    received = np.concatenate((delayed(sent[:300]), tail))
    assert received.size == 400
    result = compare(sent[:300], received, SETTLE)
    assert result.offset == LATENCY
    assert result.bits_compared == 300 + LATENCY - SETTLE
    assert result.bit_errors == 0


def test_inverted_copy_is_no_lock(sent):
    with pytest.raises(NoLockError) as caught:
        compare(sent, 1 - delayed(sent), SETTLE)
    assert caught.value.bit_errors > 0.4 * caught.value.bits_compared


@pytest.mark.parametrize("stream", ["zeros", "ones", "random"])
def test_dead_or_random_stream_is_no_lock(sent, stream):
    received = {
        "zeros":  np.zeros(400, dtype=np.uint8),
        "ones":   np.ones(400, dtype=np.uint8),
        "random": np.random.default_rng(3).integers(0, 2, 400),
    }[stream]
    with pytest.raises(NoLockError, match="no lock"):
        compare(sent, received, SETTLE)


def test_all_zero_words_are_no_lock(sent):
    with pytest.raises(NoLockError):
        compare(sent, words_to_bits([0] * 25), SETTLE)


def test_stated_minimum_of_bits(sent):
    received = delayed(sent, length=SETTLE + 288)
    assert compare(sent, received, SETTLE, min_bits=250).bits_compared == 288
    with pytest.raises(PatternError, match="fewer than the 250"):
        compare(sent, received[:SETTLE + 200], SETTLE, min_bits=250)


def test_too_short_input(sent):
    with pytest.raises(PatternError, match="fewer than"):
        compare(sent, delayed(sent, length=SETTLE + 20), SETTLE)
    with pytest.raises(PatternError, match="fewer than"):
        compare(sent, delayed(sent), 400)
    with pytest.raises(PatternError, match="shorter"):
        compare(sent[:40], delayed(sent), SETTLE)


@pytest.mark.parametrize("received, settle", [
    (np.full(400, 2),                     SETTLE),
    (np.full(400, np.nan),                SETTLE),
    (np.array(["1"] * 400),               SETTLE),
    (np.zeros((20, 20), dtype=np.uint8),  SETTLE),
    (np.zeros(400, dtype=np.uint8),       -1),
    (np.zeros(400, dtype=np.uint8),       2.0),
])
def test_compare_garbled(sent, received, settle):
    with pytest.raises(PatternError) as caught:
        compare(sent, received, settle)
    assert not isinstance(caught.value, NoLockError)


def test_constant_sent_record():
    with pytest.raises(PatternError, match="constant"):
        compare(np.zeros(400, dtype=np.uint8), np.zeros(400, dtype=np.uint8), SETTLE)


def test_lock_limit():
    # n/2 less six binomial spreads of sqrt(n)/2
    assert lock_limit(64) == 8
    assert lock_limit(288) == 93
    assert lock_limit(400) == 140
