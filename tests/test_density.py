from pathlib import Path

import numpy as np
import pytest

from renda import ones_density, parse_bitstream

CASES = Path(__file__).parent / "cases"


def test_known_density_from_file():
    bits = parse_bitstream((CASES / "density_quarter.txt").read_text())
    assert ones_density(bits, 256) == 64 / 256


def test_density_of_complement():
    bits = parse_bitstream((CASES / "density_quarter.txt").read_text())
    assert ones_density(1 - bits, 256) == 192 / 256


def test_alternating_and_runs():
    assert ones_density([0, 1] * 128) == 0.5
    assert ones_density([1] * 3 + [0] * 253) == 3 / 256


def test_truncated_bitstream_fails():
    bits = parse_bitstream((CASES / "density_truncated.txt").read_text())
    with pytest.raises(ValueError, match="truncated"):
        ones_density(bits, 256)


def test_garbled_bitstream_fails():
    with pytest.raises(ValueError, match="garbled"):
        parse_bitstream((CASES / "density_garbled.txt").read_text())


def test_garbled_values_fail():
    with pytest.raises(ValueError, match="garbled"):
        ones_density(np.array([0, 1, 2, 1]))
    with pytest.raises(ValueError, match="garbled"):
        ones_density(np.array([0.0, np.nan, 1.0]))


def test_empty_bitstream_fails():
    with pytest.raises(ValueError):
        ones_density([])
