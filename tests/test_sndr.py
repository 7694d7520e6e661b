import numpy as np
import pytest

from renda import sndr_db

FS = 20e6
BAND = 156.25e3
N = 2**16


def tone_with_noise(amplitude, noise_rms, cycles=37, seed=3):
    n = np.arange(N)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * cycles * n / N) + rng.normal(0.0, noise_rms, N)


def expected_db(amplitude, noise_rms):
    # white noise spreads evenly from 0 to fs/2
    return 10 * np.log10((amplitude**2 / 2) / (noise_rms**2 * BAND / (FS / 2)))


def test_known_sndr():
    x = tone_with_noise(0.5, 1e-3)
    assert sndr_db(x, FS, BAND) == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)


def test_factor_two_in_noise_is_seen():
    a = sndr_db(tone_with_noise(0.5, 1e-3), FS, BAND)
    b = sndr_db(tone_with_noise(0.5, 2e-3), FS, BAND)
    assert a - b == pytest.approx(6.02, abs=0.5)


def test_band_edge_counts():
    # a spur just inside the band is noise, one just outside is not
    n = np.arange(N)
    x = tone_with_noise(0.5, 1e-4)
    edge_bin = int(BAND / FS * N)
    inside = x + 1e-2 * np.sin(2 * np.pi * (edge_bin - 2) * n / N)
    outside = x + 1e-2 * np.sin(2 * np.pi * (edge_bin + 20) * n / N)
    assert sndr_db(inside, FS, BAND) < sndr_db(outside, FS, BAND) - 10


def test_sign_and_phase_do_not_matter():
    x = tone_with_noise(0.5, 1e-3)
    assert sndr_db(-x, FS, BAND) == pytest.approx(sndr_db(x, FS, BAND), abs=1e-9)


def test_truncated_record_fails():
    with pytest.raises(ValueError):
        sndr_db(np.ones(10), FS, BAND)


def test_garbled_record_fails():
    x = tone_with_noise(0.5, 1e-3)
    x[100] = np.nan
    with pytest.raises(ValueError):
        sndr_db(x, FS, BAND)
