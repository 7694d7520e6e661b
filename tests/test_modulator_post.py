import numpy as np
import pytest

from renda import peak_abs
from renda.modulator import (CLOCK_PERIOD, COUNTED_CLOCKS, FIRST_RISE, LEAD_IN_CLOCKS,
                             RESET_CLOCKS, measure)

VDD = 1.2


def write_waveform(path, bits, x1=0.1, x2=0.05, late_bit=None):
    """A wrdata file with a clean CLK, DOUT changing 2 ns after each rise, flat integrators."""
    clocks = RESET_CLOCKS + LEAD_IN_CLOCKS + COUNTED_CLOCKS + 2
    time = np.arange(0, FIRST_RISE + clocks * CLOCK_PERIOD, 0.5e-9)
    phase = np.mod(time - FIRST_RISE, CLOCK_PERIOD)
    clk = np.where((time >= FIRST_RISE) & (phase < CLOCK_PERIOD / 2), VDD, 0.0)
    index = np.floor((time - FIRST_RISE - 2e-9) / CLOCK_PERIOD).astype(int)
    first = RESET_CLOCKS + LEAD_IN_CLOCKS
    stream = np.zeros(clocks + 2, dtype=int)
    stream[first:first + COUNTED_CLOCKS] = bits
    dout = VDD * stream[np.clip(index, 0, clocks)]
    if late_bit is not None:
        # DOUT still moving at the sampling instant of one counted clock
        t = FIRST_RISE + (first + late_bit) * CLOCK_PERIOD + CLOCK_PERIOD / 2
        dout[np.abs(time - t) < 1e-9] = VDD / 2
    columns = [clk, dout, x1 / 2 + 0 * time, -x1 / 2 + 0 * time, x2 / 2 + 0 * time, -x2 / 2 + 0 * time]
    with open(path, "w") as f:
        for i, t in enumerate(time):
            f.write(" ".join(f"{t:.12e} {c[i]:.6e}" for c in columns) + "\n")


def test_counts_the_right_clocks(tmp_path):
    bits = np.zeros(COUNTED_CLOCKS, dtype=int)
    bits[::4] = 1
    write_waveform(tmp_path / "w.txt", bits)
    figures = measure(tmp_path / "w.txt", VDD, -0.5, 1.0)
    assert figures["ones"] == 64
    assert figures["density_error_pct"] == pytest.approx(0.0)


def test_density_error_is_relative(tmp_path):
    bits = np.zeros(COUNTED_CLOCKS, dtype=int)
    bits[:65] = 1
    write_waveform(tmp_path / "w.txt", bits)
    figures = measure(tmp_path / "w.txt", VDD, -0.5, 1.0)
    assert figures["density_error_pct"] == pytest.approx(100 / 64)


def test_swing_sign(tmp_path):
    write_waveform(tmp_path / "w.txt", np.zeros(COUNTED_CLOCKS, dtype=int), x1=-0.3, x2=0.2)
    figures = measure(tmp_path / "w.txt", VDD, 0.0, 1.0)
    assert figures["int1_swing_v"] == pytest.approx(0.3)
    assert figures["int2_swing_v"] == pytest.approx(0.2)


def test_peak_abs_both_orders():
    assert peak_abs([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert peak_abs([0.3, -0.4, 0.1][::-1]) == pytest.approx(0.4)
    assert peak_abs([-0.2, 0.5]) == pytest.approx(0.5)
    assert peak_abs([0.5, -0.2]) == pytest.approx(0.5)


def test_dout_between_levels_fails(tmp_path):
    write_waveform(tmp_path / "w.txt", np.zeros(COUNTED_CLOCKS, dtype=int), late_bit=100)
    with pytest.raises(ValueError, match="between levels"):
        measure(tmp_path / "w.txt", VDD, 0.0, 1.0)


def test_short_record_fails(tmp_path):
    write_waveform(tmp_path / "w.txt", np.zeros(COUNTED_CLOCKS, dtype=int))
    lines = (tmp_path / "w.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="outside the record"):
        measure(tmp_path / "short.txt", VDD, 0.0, 1.0)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1 0 1\n1e-9 abc 1e-9 0\n")
    with pytest.raises(ValueError):
        measure(tmp_path / "bad.txt", VDD, 0.0, 1.0)


def test_input_outside_reference_fails(tmp_path):
    write_waveform(tmp_path / "w.txt", np.zeros(COUNTED_CLOCKS, dtype=int))
    with pytest.raises(ValueError, match="outside the reference"):
        measure(tmp_path / "w.txt", VDD, -1.0, 1.0)
