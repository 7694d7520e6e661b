"""Modulator bench: the whole loop on transistors, then the noise-free model on the same clocks."""

import os
import sys
from pathlib import Path

import numpy as np

from renda.density import ones_density
from renda.model import BenchError, parameters, run_model, simulate, table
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


def model_ones(path):
    """Ones that the model gave at the counted rising edges, numbered from the first as the bench does."""
    edges = table(path, 2)
    first = RESET_CLOCKS + LEAD_IN_CLOCKS
    counted = edges[(edges[:, 0] >= first) & (edges[:, 0] < first + COUNTED_CLOCKS)]
    if counted.shape[0] != COUNTED_CLOCKS:
        raise BenchError(f"the model gave {counted.shape[0]} of {COUNTED_CLOCKS} counted bits")
    return int(counted[:, 1].sum())


def agreement(ones, model, vind, vref):
    difference = abs(ones - model) / COUNTED_CLOCKS
    return {
        "model_ones": model,
        "model_agreement_pct": difference * 100,
        "model_agreement_rel_pct": difference / ((1 + vind / vref) / 2) * 100,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vind, vref = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VIND", "VREF"))
    except KeyError as missing:
        print(f"modulator: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 1

    try:
        power = simulate("modulator", folder, header, netlist, ["power_mw"])
        figures = measure(folder / "modulator.txt", vdd, vind, vref)

        # NOISE-FREE MODEL
        # Same reset and lead-in, with this corner's gain and swing. It takes no offset and no
        # settling: each deck would add a minute or more to every one of the twelve runs, offsets of
        # 1 mV at the comparator and 0.2 mV at stage one moved no count in the model's sweep at tt,
        # and with and without the settling figures the model gave the same count at every corner
        # and input.
        blocks = {"model_ota": simulate("model_ota", folder, header, netlist)}
        model = parameters(blocks) | {"VREF": vref, "DC_V": vind, "RESET_CLOCKS": RESET_CLOCKS,
                                      "CLOCKS": RESET_CLOCKS + LEAD_IN_CLOCKS + COUNTED_CLOCKS + 2}
        run_model(folder / "model", model)
        figures |= agreement(figures["ones"], model_ones(folder / "model" / "dout.txt"), vind, vref)
    except (BenchError, ValueError, OSError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    for name, value in (power | blocks["model_ota"] | figures).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
