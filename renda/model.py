"""Command bench of the real-number model, with block parameters from simulations at the same corner."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from renda.netlist import flat_cells, inline, parse
from renda.sinc3 import sinc3
from renda.sndr import sndr_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "renda_model.sv", ROOT / "model" / "model_tb.sv",
           *sorted((ROOT / "rtl").glob("*.sv"))]

# block decks and the figures the model takes from each
DECKS = {
    "model_ota": ["gain_int1_db", "gain_int2_db", "swing_v"],
    "settle": ["settle_ns", "slew_ns", "step_v", "error15_pct", "error22_pct"],
    "noise": ["p1_uv", "p2_uv", "inband_uv", "thermal_snr_db"],
}
SNDR_DECKS = ("model_ota", "settle", "noise")

# clocks and words
FS = 20e6
DECIMATION = 64
OSR = 64
CAL_WORDS = 28
SETTLING_WORDS = 4
RECORD_WORDS = 16384
TONE_CYCLES = 269
AMPLITUDE_V = 0.5
CAL_OFFSET_V = 1e-3
RESIDUAL_WORDS = 1024
LSB12_PER_DATA = 1 / 16
SEEDS = {"sndr": 11, "offset_positive": 12, "offset_negative": 13}

# settling error is read from these times after P2 starts to its end
EARLY_NS, LATE_NS = 15.0, 22.0

NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                           r"interrupted due to error|Timestep too small|Unable to open|"
                           r"^Too (few|many) parameters|no such vector", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|^\s*Error: measure\s+(\w+)", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


# DECKS

def prepare(deck, header, netlist):
    """The deck with this corner's header and cells, its node paths made flat inside extracted cells."""
    circuits = parse(Path(netlist).read_text())
    body = "\n".join(inline(deck, {name.lower() for name in circuits})[1:])
    for cell in flat_cells(circuits):
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", body):
            body = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), body)
    title = f"{Path(deck).stem} for the model parameters"
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}\n.end\n'


def figures(log, names):
    """The named figures of an ngspice log, each its last printed value. Any error or failed measure fails."""
    if found := NGSPICE_ERROR.search(log):
        raise BenchError(f"ngspice: {found[0].strip()}")
    if failed := [match[1] or match[2] for match in FAILED_MEASURE.finditer(log)]:
        raise BenchError(f"measure {failed[0]} failed")
    values = {name.lower(): value for name, value in VALUE.findall(log)}
    result = {}
    for name in names:
        try:
            result[name] = float(values[name])
        except (KeyError, ValueError):
            raise BenchError(f"figure {name} is missing or not a number") from None
        if not math.isfinite(result[name]):
            raise BenchError(f"figure {name} is {values[name]}")
    return result


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, folder, header, netlist, names=None):
    deck = folder / f"{name}.run.sp"
    deck.write_text(prepare(ROOT / "benches" / f"{name}.sp", header, netlist))
    start = child_seconds()
    # Without stdbuf a message on stderr can land in the middle of a printed number.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"model: {deck.name} took {child_seconds() - start:.1f} CPU seconds", file=sys.stderr)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice on {deck.name} exited with {done.returncode}")
    return figures(log, names or DECKS[name])


# PARAMETERS

def settling(early_pct, late_pct, step_v):
    """Time constant, slew rate and window that give the measured error at both times for this step.

    The error decays with one time constant once slewing ends, so its two readings give the time
    constant, and its level at the later time gives how long slewing lasted.
    """
    early, late, step = early_pct / 100, late_pct / 100, abs(step_v)
    if not 0 < late < early or step == 0:
        raise BenchError(f"settling errors {early_pct}% and {late_pct}% do not decay")
    tau = (LATE_NS - EARLY_NS) / math.log(early / late)
    linear = math.exp(-LATE_NS / tau)
    if late <= linear:
        return {"TAU_NS": tau, "SLEW_V_PER_NS": 1e3, "SETTLE_NS": tau * math.log(1 / late)}

    # solve exp(y - 1)/y = late/linear for y = step/(slew tau) above 1
    low, high = 1.0, 2.0
    while math.exp(high - 1) / high < late / linear:
        high *= 2
        if high > 64:
            raise BenchError(f"settling error {late_pct}% at {LATE_NS} ns is beyond any slewing")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if math.exp(middle - 1) / middle < late / linear else (low, middle)
    slewing_ns = (low - 1) * tau
    if slewing_ns >= EARLY_NS:
        raise BenchError(f"slewing lasts {slewing_ns:.1f} ns, past the first error reading")
    return {"TAU_NS": tau, "SLEW_V_PER_NS": step / (low * tau), "SETTLE_NS": LATE_NS}


def parameters(blocks):
    """Model parameters from the block figures; without a settling or noise run that part is ideal."""
    ota = blocks["model_ota"]
    found = {"GAIN_INT1_DB": ota["gain_int1_db"], "GAIN_INT2_DB": ota["gain_int2_db"], "SWING_V": ota["swing_v"]}
    if "settle" in blocks:
        settle = blocks["settle"]
        found |= settling(settle["error15_pct"], settle["error22_pct"], settle["step_v"])
    if "noise" in blocks:
        # white over the Nyquist band, of which 1/OSR falls in band
        found["NOISE_UV"] = blocks["noise"]["inband_uv"] * math.sqrt(OSR)
    return found


# MODEL RUNS

def run_model(folder, settings):
    folder.mkdir(parents=True, exist_ok=True)
    start = child_seconds()
    command = ["iverilog", "-g2012", "-o", "model.vvp"]
    command += [f"-Pmodel_tb.{name}={value!r}" for name, value in settings.items()]
    command += [str(path) for path in SOURCES]
    for step in (command, ["vvp", "-n", "model.vvp"]):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        (folder / f"{step[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?i)\berror\b", done.stdout + done.stderr):
            raise BenchError(f"{step[0]} failed in {folder}")
    print(f"model: {folder.name} run took {child_seconds() - start:.1f} CPU seconds", file=sys.stderr)
    bits = table(folder / "bits.txt", 1)
    words = table(folder / "sinc3.txt", 1)
    data = table(folder / "data.txt", 2)
    return bits, words, data


def table(path, ndmin):
    """Integers written by the model testbench; a short run leaves some files empty."""
    if path.stat().st_size == 0:
        return np.empty((0,) * ndmin, dtype=np.int64)
    return np.loadtxt(path, dtype=np.int64, ndmin=ndmin)


def mismatch(bits, words):
    """Words of the logic's sinc3 that differ from the numpy sinc3, with any missing or extra word counted."""
    expected = sinc3(bits)
    shared = min(expected.size, words.size)
    return int(np.count_nonzero(expected[:shared] != words[:shared]) + abs(expected.size - words.size))


def residual_lsb(data, count):
    """Mean of the last count full-precision words, in 12-bit LSB."""
    if data.shape[0] < count:
        raise BenchError(f"{data.shape[0]} calibrated words, expected at least {count}")
    return float(data[-count:, 0].mean() * LSB12_PER_DATA)


def worst(values):
    """The value of largest magnitude, either sign."""
    if not values:
        raise BenchError("nothing to compare")
    return max(values, key=abs)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    except KeyError as missing:
        print(f"model: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 1

    try:
        blocks = {name: simulate(name, folder, header, netlist) for name in SNDR_DECKS}
        model = parameters(blocks) | {"VREF": vref}

        # SNDR
        tone = TONE_CYCLES / (RECORD_WORDS * DECIMATION) * FS
        clocks = DECIMATION * (CAL_WORDS + SETTLING_WORDS + RECORD_WORDS + 2)
        bits, words, data = run_model(folder / "sndr", model | {
            "AMPLITUDE_V": AMPLITUDE_V * vref, "TONE_HZ": tone, "CLOCKS": clocks, "SEED": SEEDS["sndr"]})
        if data.shape[0] < SETTLING_WORDS + RECORD_WORDS:
            raise BenchError(f"{data.shape[0]} calibrated words, expected {SETTLING_WORDS + RECORD_WORDS}")
        record = data[SETTLING_WORDS:SETTLING_WORDS + RECORD_WORDS]
        sndr = sndr_db(record[:, 0], FS / DECIMATION, FS / (2 * OSR))
        sndr12 = sndr_db(record[:, 1], FS / DECIMATION, FS / (2 * OSR))
        sinc3_mismatch = mismatch(bits, words)

        # CALIBRATION
        clocks = DECIMATION * (CAL_WORDS + RESIDUAL_WORDS + 2)
        residuals = []
        for sign, name in ((1, "offset_positive"), (-1, "offset_negative")):
            _, _, data = run_model(folder / name, model | {
                "OFFSET_V": sign * CAL_OFFSET_V, "CLOCKS": clocks, "SEED": SEEDS[name]})
            residuals.append(residual_lsb(data, RESIDUAL_WORDS))
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("thermal noise in the model is an estimate from .noise")
    for block in blocks.values():
        for name, value in block.items():
            print(f"{name} = {value:.6g}")
    print(f"tau_ns = {model['TAU_NS']:.6g}")
    print(f"slew_v_per_ns = {model['SLEW_V_PER_NS']:.6g}")
    print(f"window_ns = {model['SETTLE_NS']:.6g}")
    print(f"noise_uv = {model['NOISE_UV']:.6g}")
    print(f"record_words = {RECORD_WORDS}")
    print(f"tone_hz = {tone:.6g}")
    print(f"sndr_db = {sndr:.4f}")
    print(f"sndr12_db = {sndr12:.4f}")
    print(f"sinc3_mismatch_words = {sinc3_mismatch}")
    print(f"cal_residual_positive_lsb = {residuals[0]:.4f}")
    print(f"cal_residual_negative_lsb = {residuals[1]:.4f}")
    print(f"cal_residual_lsb = {abs(worst(residuals)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
