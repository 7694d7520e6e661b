"""Post-processing of the modulator testbench: ones density, integrator swings."""

import os
import sys

import numpy as np

from renda.density import ones_density
from renda.waveform import peak_abs, read_wrdata, sample_at

# timing of the modulator testbench
CLOCK_PERIOD = 50e-9
FIRST_RISE = 10e-9
RESET_CLOCKS = 10
LEAD_IN_CLOCKS = 16
COUNTED_CLOCKS = 256
# DOUT is read on the falling edge of CLK, the integrators just before the next rise
DOUT_DELAY = CLOCK_PERIOD / 2
SETTLED_BEFORE_RISE = 1e-9


def measure(path, vdd, vind, vref):
    time, (clk, dout, x1p, x1n, x2p, x2n) = read_wrdata(path, 6)
    first = RESET_CLOCKS + LEAD_IN_CLOCKS
    rises = FIRST_RISE + CLOCK_PERIOD * np.arange(first, first + COUNTED_CLOCKS)

    # the clock must really rise where the bits are counted
    if np.any(sample_at(time, clk, rises + 2e-9) < 0.9 * vdd):
        raise ValueError("CLK is not high after the expected rising edges")

    levels = sample_at(time, dout, rises + DOUT_DELAY)
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise ValueError("DOUT is between levels at a sampling instant")
    bits = (levels > 0.5 * vdd).astype(int)
    density = ones_density(bits, COUNTED_CLOCKS)
    ideal = (1 + vind / vref) / 2
    if not 0 < ideal < 1:
        raise ValueError(f"input {vind} V is outside the reference range")

    settled = rises + CLOCK_PERIOD - SETTLED_BEFORE_RISE
    x1 = sample_at(time, x1p - x1n, settled)
    x2 = sample_at(time, x2p - x2n, settled)
    return {
        "ones": int(bits.sum()),
        "density": density,
        "density_error_pct": abs(density - ideal) / ideal * 100,
        "int1_swing_v": peak_abs(x1),
        "int2_swing_v": peak_abs(x2),
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vind = float(os.environ["SIGNOFF_VIND"])
    vref = float(os.environ["SIGNOFF_VREF"])
    figures = measure(os.path.join(folder, "modulator.txt"), vdd, vind, vref)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
