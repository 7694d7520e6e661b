"""Parallel transistor fingers of an extracted netlist merged into one device each.

Magic extracts every finger as a transistor of its own, which doubles the simulation time of the
drawn cells against their schematics. Fingers that share gate, bulk, model, length and the same
pair of diffusion nets are one device with ng fingers, so they are written as one, with the
widths and the diffusion areas and perimeters summed on each net. Every other line, and every
capacitor, is kept as it is.

    python3 -m renda.fingers build/extracted/ota.spice build/extracted/ota_merged.spice
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps", "ng")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """The lines with parallel fingers merged; returns (lines, fingers read, devices written)."""
    out = []
    groups = {}
    fingers = 0
    circuit = None
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            circuit = line.split()[1] if line.lower().startswith(".subckt") else None
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if params.pop("m", "1") != "1":
            raise ValueError(f"{name}: a multiplier is not merged")
        other = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED))
        key = (circuit, model, gate, bulk, frozenset((drain, source)), other)
        fingers += 1
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "area": {}, "perimeter": {}, "other": other, "at": len(out)}
            out.append(None)
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    for (_, model, gate, bulk, _, _), group in groups.items():
        drain, source = group["drain"], group["source"]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        fields = [f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}",
                  f"ad={area_d * 1e12:.6g}p", f"as={area_s * 1e12:.6g}p",
                  f"pd={perimeter_d * 1e6:.6g}u", f"ps={perimeter_s * 1e6:.6g}u"]
        fields += [f"{key}={text}" for key, text in group["other"]]
        out[group["at"]] = f"{group['name']} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}\n"
    return out, fingers, len(groups)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    merged, fingers, devices = merge(lines)
    merged.insert(1, f"* {fingers} transistor fingers merged into {devices} devices by renda.fingers\n")
    with open(target, "w") as handle:
        handle.writelines(merged)
    print(f"{target}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m renda.fingers EXTRACTED MERGED")
    main(*sys.argv[1:])
