"""Model sweeps outside CI: offsets at vind = -0.5 V, and the calibrated words over DC input."""

import itertools
import os
import sys
from pathlib import Path

import numpy as np

from renda.model import BenchError, CAL_WORDS, DECIMATION, LSB12_PER_DATA, parameters, run_model, simulate
from renda.modulator import COUNTED_CLOCKS, LEAD_IN_CLOCKS, RESET_CLOCKS, model_ones

# offsets of the agreement sweep, and the input it is run at
OFFSET_VIND = -0.5
COMPARATOR_OFFSETS_V = (-1e-3, 0.0, 1e-3)
INT1_OFFSETS_V = (-0.2e-3, 0.0, 0.2e-3)

# DC sweep
DC_INPUTS_V = np.round(np.arange(-1.0, 1.0001, 0.05), 3)
ACCURATE_V = 0.8
SETTLING_WORDS = 4
AVERAGED_WORDS = 16
LSB12_V = 2.0 / 4096


def offset_sweep(folder, model, vref):
    counts = {}
    for comparator, int1 in itertools.product(COMPARATOR_OFFSETS_V, INT1_OFFSETS_V):
        run = folder / f"offsets_{comparator * 1e3:+.1f}_{int1 * 1e3:+.1f}"
        run_model(run, model | {"VREF": vref, "DC_V": OFFSET_VIND, "RESET_CLOCKS": RESET_CLOCKS,
                                "CLOCKS": RESET_CLOCKS + LEAD_IN_CLOCKS + COUNTED_CLOCKS + 2,
                                "COMPARATOR_OFFSET_V": comparator, "OFFSET_V": int1})
        counts[comparator, int1] = model_ones(run / "dout.txt")
    return counts


def dc_sweep(folder, model, vref):
    """Mean 12-bit word after calibration for each DC input, from full-precision words."""
    means = {}
    for vin in map(float, DC_INPUTS_V):
        run = folder / f"dc_{vin:+.2f}"
        _, _, data = run_model(run, model | {
            "VREF": vref, "DC_V": vin, "CLOCKS": DECIMATION * (CAL_WORDS + SETTLING_WORDS + AVERAGED_WORDS + 2)})
        if data.shape[0] < SETTLING_WORDS + AVERAGED_WORDS:
            raise BenchError(f"{data.shape[0]} calibrated words at {vin} V")
        words = data[SETTLING_WORDS:SETTLING_WORDS + AVERAGED_WORDS]
        means[vin] = (words[:, 0].mean() * LSB12_PER_DATA, words[:, 1].min(), words[:, 1].max())
    return means


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        print(f"sweeps: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 1

    try:
        blocks = {name: simulate(name, folder, header, netlist) for name in ("model_ota", "settle")}
        model = parameters(blocks)
        counts = offset_sweep(folder, model, vref)
        means = dc_sweep(folder, model, vref)
    except (BenchError, ValueError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    # OFFSETS
    ideal = (1 + OFFSET_VIND / vref) / 2 * COUNTED_CLOCKS
    print(f"ones in {COUNTED_CLOCKS} clocks at vind = {OFFSET_VIND} V, noise-free model, ideal {ideal:g}")
    print("comparator_mv  int1_mv  ones")
    for (comparator, int1), ones in counts.items():
        print(f"{comparator * 1e3:12.1f}  {int1 * 1e3:7.1f}  {ones:4d}")
    print(f"offset_ones_min = {min(counts.values())}")
    print(f"offset_ones_max = {max(counts.values())}")

    # DC
    print("vin_v  full_precision_lsb  error_lsb  data12_min  data12_max")
    errors = []
    for vin, (mean, low, high) in means.items():
        error = mean - vin / LSB12_V
        if abs(vin) <= ACCURATE_V + 1e-9:
            errors.append(abs(error))
        print(f"{vin:+6.2f}  {mean:18.2f}  {error:9.2f}  {low:10d}  {high:10d}")
    print(f"dc_error_lsb = {max(errors):.4f}")
    print(f"data12_at_plus_1v = {means[1.0][2]}")
    print(f"data12_at_minus_1v = {means[-1.0][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
