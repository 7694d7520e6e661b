"""Power-up bench: the whole modulator from VDD = 0 V with RST and CAL from the RTL in d_cosim."""

import os
import subprocess
import sys
from pathlib import Path

from renda.model import ROOT, BenchError, simulate

FIGURES = ["rst_fall_us", "vcmi_error_mv", "vocm_error_mv", "int1_peak_v", "int2_peak_v", "cal_high",
           "cal_ones_density"]
LOGIC = [ROOT / "benches" / "powerup_digital.sv", *(ROOT / "rtl" / name for name in
                                                    ("sinc3.sv", "calibration.sv", "renda_digital.sv"))]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"powerup: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 1

    # The wrapper comes first, so that its timescale covers the RTL.
    done = subprocess.run(["iverilog", "-g2012", "-o", "powerup_digital.vvp", *map(str, LOGIC)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        print(f"powerup: iverilog failed\n{done.stdout}{done.stderr}", file=sys.stderr)
        return 1
    try:
        figures = simulate("powerup", folder, header, netlist, FIGURES)
    except (BenchError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
