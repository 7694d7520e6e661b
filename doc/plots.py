"""Datasheet curves, from the run folders of one signoff run of signoff/renda.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from renda.model import (DECIMATION, FS, OSR, RECORD_WORDS, SETTLING_WORDS, CAL_WORDS,  # noqa: E402
                         run_model)
from renda.sndr import _window, sndr_db  # noqa: E402
from renda.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
LEVEL_WORDS = 4096
LEVEL_TONE_CYCLES = 67
FIGURE = {"figsize": (5.6, 3.4), "dpi": 110}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def figures(log):
    return {name: float(value) for name, value in VALUE.findall(log.read_text())
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def save(figure, path, run):
    figure.text(0.99, 0.01, f"doc/plots.py, {run}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/plots.py", "Source": run})
    plt.close(figure)
    print(f"wrote {path}")


# SPECTRUM

def spectrum(spec, out, run):
    data = np.loadtxt(spec / "model" / "tt" / "sndr" / "data.txt", dtype=np.int64, ndmin=2)
    words = data[SETTLING_WORDS:SETTLING_WORDS + RECORD_WORDS, 0].astype(float)
    fs = FS / DECIMATION
    window = _window(words.size)
    power = np.abs(np.fft.rfft((words - words.mean()) * window)) ** 2
    full_scale = (2**15 * window.sum() / 2) ** 2
    frequency = np.arange(power.size) * fs / words.size
    sndr = sndr_db(words, fs, FS / (2 * OSR))

    figure, axes = plt.subplots(**FIGURE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), lw=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 0)
    axes.set_title(f"model at tt, -6 dBFS, {words.size} words, SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    save(figure, out / "spectrum.png", run)


# SNDR AGAINST LEVEL

def sndr_levels(spec, out, run, work):
    found = figures(spec / "model" / "tt" / "command.log")
    model = {"GAIN_INT1_DB": found["gain_int1_db"], "GAIN_INT2_DB": found["gain_int2_db"],
             "SWING_V": found["swing_v"], "TAU_NS": found["tau_ns"],
             "SLEW_V_PER_NS": found["slew_v_per_ns"], "SETTLE_NS": found["window_ns"],
             "NOISE_UV": found["noise_uv"], "VREF": 1.0}
    tone = LEVEL_TONE_CYCLES / (LEVEL_WORDS * DECIMATION) * FS
    results = {}
    for level in LEVELS_DBFS:
        amplitude = 10 ** (level / 20)
        _, _, data = run_model(work / f"level_{level}", model | {
            "AMPLITUDE_V": amplitude, "TONE_HZ": tone, "SEED": 11,
            "CLOCKS": DECIMATION * (CAL_WORDS + SETTLING_WORDS + LEVEL_WORDS + 2)})
        words = data[SETTLING_WORDS:SETTLING_WORDS + LEVEL_WORDS, 0]
        results[level] = sndr_db(words, FS / DECIMATION, FS / (2 * OSR))

    figure, axes = plt.subplots(**FIGURE)
    axes.plot(list(results), list(results.values()), "o-", ms=3)
    axes.axhline(70, color="r", lw=0.6, ls="--")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"model at tt, {LEVEL_WORDS} full-precision words a level", fontsize=9)
    axes.grid(True, lw=0.3)
    save(figure, out / "sndr_level.png", run)
    return results


# ONES DENSITY

def density(spec, out, run):
    figure, axes = plt.subplots(**FIGURE)
    inputs = np.array([-0.5, 0.0, 0.5])
    axes.plot([-1, 1], [0, 1], color="0.6", lw=0.8, label="(1 + vind/vref)/2")
    for corner in CORNERS:
        read = []
        for vind in inputs:
            log = spec / "modulator" / f"{corner}_vind_{vind}" / "command.log"
            read.append(figures(log)["density"])
        axes.plot(inputs, read, "o", ms=4, label=corner)
    axes.set_xlabel("differential DC input (V)")
    axes.set_ylabel("ones density, 256 clocks")
    axes.set_title("whole modulator on transistors, drawn cells extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, lw=0.3)
    save(figure, out / "density.png", run)


# SETTLING

def settling(spec, out, run):
    figure, (wave, error) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=110)
    for corner in CORNERS:
        folder = spec / "settle" / corner
        found = figures(folder / "run.log")
        time, (x1, _) = read_wrdata(folder / "settle.txt", 2)
        time = time * 1e9 - found["p2_start_ns"]
        shown = (time > -2) & (time < 40)
        wave.plot(time[shown], x1[shown], lw=0.8, label=corner)
        final = x1[shown][-1]
        start = final - found["step_v"]
        late = shown & (time > 2)
        error.semilogy(time[late], 100 * np.abs(x1[late] - final) / abs(final - start) + 1e-4, lw=0.8,
                       label=f"{corner}, {found['settle_ns']:.1f} ns")
    wave.set_xlabel("time from the start of P2 (ns)")
    wave.set_ylabel("x1, differential (V)")
    wave.legend(fontsize=7)
    wave.grid(True, lw=0.3)
    error.axhline(0.05, color="r", lw=0.6, ls="--")
    error.axvline(22, color="r", lw=0.6, ls="--")
    error.set_ylim(1e-3, 100)
    error.set_xlabel("time from the start of P2 (ns)")
    error.set_ylabel("error (% of the step)")
    error.legend(fontsize=7)
    error.grid(True, which="both", lw=0.3)
    figure.suptitle("first integrator full-scale step, drawn cells extracted", fontsize=9)
    save(figure, out / "settling.png", run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "renda" / "spec")
    parser.add_argument("--run", required=True, help="the run's name, printed on every curve")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "plots")
    arguments = parser.parse_args()
    spectrum(arguments.spec, arguments.out, arguments.run)
    levels = sndr_levels(arguments.spec, arguments.out, arguments.run, arguments.work)
    for level, sndr in levels.items():
        print(f"{level:4d} dBFS  {sndr:6.2f} dB")
    density(arguments.spec, arguments.out, arguments.run)
    settling(arguments.spec, arguments.out, arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
