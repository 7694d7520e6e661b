import numpy as np
import pytest

from renda import sndr_db
from renda.sinc3 import sinc3

FS = 20e6
BAND = 156.25e3


def direct(bits, decimation=64):
    # each word is the order-3 kernel over the bits up to two clocks before it is taken
    kernel = np.convolve(np.convolve(np.ones(decimation), np.ones(decimation)), np.ones(decimation))
    padded = np.concatenate((np.zeros(kernel.size, dtype=np.int64), bits))
    ends = np.arange(decimation - 5, bits.size - 3, decimation) + kernel.size
    return np.array([int(kernel @ padded[end - kernel.size + 1:end + 1][::-1]) for end in ends])


def ideal_loop(u):
    x1 = x2 = 0.0
    bits = np.empty(u.size, dtype=np.int64)
    for n, sample in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v > 0
        x1, x2 = x1 + 0.2 * (sample - v), x2 + 0.5 * x1 - 0.25 * v
    return bits


def test_all_ones_and_zeros():
    ones = sinc3(np.ones(64 * 10, dtype=np.int64))
    assert np.all(ones[3:] == 2**18)
    assert np.all(sinc3(np.zeros(64 * 10, dtype=np.int64)) == 0)


def test_matches_direct_kernel():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 64 * 40)
    assert np.array_equal(sinc3(bits), direct(bits))


def test_one_bit_moves_by_one_clock():
    # a lone one just before or after a frame boundary lands in different words
    early, late = np.zeros(64 * 8, dtype=np.int64), np.zeros(64 * 8, dtype=np.int64)
    early[64 * 4 - 5] = 1
    late[64 * 4 - 4] = 1
    assert sinc3(early)[3] == 1
    assert sinc3(late)[3] == 0
    assert sinc3(late)[4] == 64 * 65 // 2
    assert sinc3(early).sum() == sinc3(late).sum() == 64**2


def test_half_density():
    words = sinc3(np.tile([0, 1], 64 * 8))
    assert np.all(words[3:] == 2**17)


def test_ideal_loop_sndr():
    # 2^18 clocks of the loop equations at -6 dBFS
    words_used, cycles = 4096, 67
    n = np.arange(64 * (words_used + 8))
    u = 0.5 * np.sin(2 * np.pi * cycles / (64 * words_used) * n)
    words = sinc3(ideal_loop(u))[-words_used:].astype(float)
    assert sndr_db(words, FS / 64, BAND) == pytest.approx(74.9, abs=0.5)


def test_too_short_fails():
    with pytest.raises(ValueError, match="truncated"):
        sinc3(np.ones(62, dtype=np.int64))


def test_garbled_bits_fail():
    with pytest.raises(ValueError, match="garbled"):
        sinc3(np.array([0, 1, 2, 1] * 64))
    with pytest.raises(ValueError, match="garbled"):
        sinc3(np.array([0.0, 0.5] * 64))
    with pytest.raises(ValueError, match="garbled"):
        sinc3(np.array(list("01" * 64)))
