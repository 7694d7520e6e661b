import re


def read_netlist(path):
    """Subcircuits of a SPICE file as {name: (ports, [(instance, nets, model, values)])}, instances in lower case."""
    circuits, current = {}, None
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                circuits[current][1].append((words[0].lower(), plain[:-1], plain[-1], values))
    return circuits


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match[1]) * scale.get(match[2], 1e6)


def flatten(circuits, name):
    """Kit devices of one subcircuit, with hierarchical names and nets."""
    devices = {}

    def walk(cell, prefix, mapping):
        ports, elements = circuits[cell]
        for instance, nets, model, values in elements:
            nets = [mapping.get(net, f"{prefix}{net}".lower() if prefix else net) for net in nets]
            if model in circuits:
                walk(model, f"{prefix}{instance}.", dict(zip(circuits[model][0], nets)))
            else:
                devices[f"{prefix}{instance}"] = {
                    "model": model, "nets": nets,
                    "w": microns(values["w"]), "l": microns(values["l"]), "ng": int(values.get("ng", 1))}

    walk(name, "", {port: port for port in circuits[name][0]})
    return devices


def expand(circuits, name, leaves):
    """Devices of a subcircuit, with the gates opened into their transistors."""
    devices = []
    for instance, nets, model, values in circuits[name][1]:
        if model in circuits and model not in leaves:
            mapping = dict(zip(circuits[model][0], nets))
            for inner, inner_nets, inner_model, inner_values in circuits[model][1]:
                local = [mapping.get(net, f"{instance}_{net}") for net in inner_nets]
                devices.append((f"{instance}_{inner}", local, inner_model, inner_values))
        else:
            devices.append((instance, nets, model, values))
    return devices
