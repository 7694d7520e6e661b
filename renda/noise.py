"""Post step of the noise bench: each device group's share of the two readouts' noise."""

import math
import os
import re
import sys
from pathlib import Path

from renda.netlist import flat_cells, flatten, parse, port_mismatches

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "circuits" / name for name in ("integrator1.spice", "ota.spice", "bootswitch.spice")]
READOUTS = {"p1": "p1_noise.raw", "p2": "p2_noise.raw"}
GROUPS = ("boostn", "boostp", "core", "bias", "switch")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# one noise sub-source of a MOS, as ngspice names it in a .noise summary
SUB_SOURCE = re.compile(r"^onoise_n\.(.+)\.n(sg13_lv_[np]mos)_\w+$")


class NoiseError(Exception):
    pass


# NETLISTS

def mos_devices(text, cell):
    """Every MOS below a cell as (instance path, model, drain, gate, source), nets named as Magic does."""
    circuits = parse(text)
    for parent, name, model in port_mismatches(circuits):
        raise NoiseError(f"{name} in {parent} does not match the ports of {model}")
    devices = []
    for path, device in flatten(circuits, cell).items():
        model = device["model"].lower()
        if model in MOS_MODELS:
            devices.append((path, model, *(net.lower().replace(".", "_") for net in device["nets"][:3])))
    return devices


def group_of(path):
    """Group of a device by its instance path inside integrator1."""
    parts = path.split(".")
    if parts[0] != "xota":
        return "switch"
    if parts[1] == "xcmfb":
        return "core"
    if parts[1] == "xcore" and len(parts) > 3:
        block = parts[2]
        for start, group in (("xbn", "boostn"), ("xbp", "boostp"), ("xbias", "bias"), ("xmain", "core")):
            if block.startswith(start):
                return group
    raise NoiseError(f"no group for the OTA device {path}")


def channel_key(model, drain, gate, source):
    return model, gate, frozenset((drain, source))


def schematic_groups(text):
    """Group of each channel (model, gate, drain and source nets) of the schematic integrator1."""
    groups = {}
    for path, model, drain, gate, source in mos_devices(text, "integrator1"):
        groups.setdefault(channel_key(model, drain, gate, source), set()).add(group_of(path))
    return groups


def extracted_groups(netlist, schematic):
    """Group of each MOS of a flat integrator1, found by matching its channel in the schematic.

    Magic renumbers the devices but keeps the schematic's nets, so a device is known by its gate
    and its two channel nets. A device matching no schematic channel, or channels of two groups,
    stops the run.
    """
    groups, known = {}, schematic_groups(schematic)
    for name, nets, model, _ in parse(netlist)["integrator1"][1]:
        model, nodes = model.lower(), [net.lower() for net in nets]
        if model not in MOS_MODELS:
            continue
        found = known.get(channel_key(model, *nodes[:3]), set())
        if len(found) != 1:
            raise NoiseError(f"extracted {name} ({' '.join(nodes[:3])}) matches "
                             f"{'no' if not found else ' and '.join(sorted(found))} schematic group")
        groups[name] = found.pop()
    return groups


def is_flat(netlist):
    """Whether integrator1 in this netlist is extracted, that is, instantiates no subcircuit of its own."""
    circuits = parse(netlist)
    if "integrator1" not in circuits:
        raise NoiseError("the netlist holds no integrator1")
    return "integrator1" in flat_cells(circuits)


def classify(path, extracted):
    """Group of a device of the deck from its full instance path."""
    top, _, inner = path.partition(".")
    if top in ("xa", "xb"):
        if extracted is None:
            return group_of(inner)
        if inner not in extracted:
            raise NoiseError(f"{path} is not a MOS of the extracted integrator1")
        return extracted[inner]
    if top == "xbias" or top.startswith("xload"):
        return "bias"
    raise NoiseError(f"no group for {path}")


# SPECTRA

def read_raw(path):
    """Names and columns of an ASCII rawfile as ngspice writes it."""
    lines = Path(path).read_text().split("\n")
    header = {}
    index = 0
    while not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    names = [lines[index + 1 + n].split("\t")[2] for n in range(count)]
    if not lines[index + 1 + count].startswith("Values:"):
        raise NoiseError(f"{path}: variable list is not {count} long")
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    rows = [words[p * (count + 1) + 1:(p + 1) * (count + 1)] for p in range(points)]
    columns = [[float(row[n]) for row in rows] for n in range(count)]
    return names, columns


def integrate(frequency, density):
    """Integral of a power density over frequency, each interval taken as a power law as ngspice does."""
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency, frequency[1:], density, density[1:]):
        if p0 > 0 and p1 > 0 and p0 != p1:
            slope = math.log(p1 / p0) / math.log(f1 / f0) + 1
            total += p0 * f0 / slope * ((f1 / f0) ** slope - 1) if abs(slope) > 1e-9 else p0 * f0 * math.log(f1 / f0)
        else:
            total += (p0 + p1) / 2 * (f1 - f0)
    return total


def shares(names, columns, extracted):
    """Each group's share of the readout's total noise power, in percent."""
    frequency = columns[names.index("frequency")]
    total = integrate(frequency, [value**2 for value in columns[names.index("onoise_spectrum")]])
    if not total > 0:
        raise NoiseError("the readout has no noise")
    power = dict.fromkeys(GROUPS, 0.0)
    for name, column in zip(names, columns):
        if match := SUB_SOURCE.match(name):
            power[classify(match[1], extracted)] += integrate(frequency, [value**2 for value in column])
    if not any(power.values()):
        raise NoiseError("no MOS noise sub-source in the readout")
    return {group: 100 * value / total for group, value in power.items()}


def main():
    try:
        folder, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"noise: {missing} is not set, so this is not a signoff run", file=sys.stderr)
        return 1
    try:
        text = netlist.read_text()
        extracted = None
        if is_flat(text):
            extracted = extracted_groups(text, "\n".join(path.read_text() for path in SCHEMATICS))
        for readout, file in READOUTS.items():
            found = shares(*read_raw(folder / file), extracted)
            for group, value in found.items():
                print(f"{readout}_{group}_pct = {value:.4g}")
            print(f"{readout}_mos_pct = {sum(found.values()):.4g}")
    except (NoiseError, OSError, ValueError, IndexError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
