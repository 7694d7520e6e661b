import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


class NetlistError(Exception):
    pass


# STATEMENTS

def statements(text):
    """Logical lines of SPICE text as lists of words, with comments dropped and continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    return lines


def subcircuits(text, strict=False):
    """Each subcircuit as {name: (ports, [words of each element line])}, names as the file spells them.

    Strict reading refuses an element outside any subcircuit and a subcircuit left open at the end,
    which is how a truncated or garbled file shows.
    """
    circuits, current = {}, None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            circuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current:
            circuits[current][1].append(words)
        elif strict and not keyword.startswith("."):
            raise NetlistError(f"{' '.join(words)} is outside any subcircuit")
    if strict and current:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return circuits


def instance(words):
    """Name in lower case, nets, model and parameters of an X line."""
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return words[0].lower(), plain[:-1], plain[-1], values


def parse(text):
    """Subcircuits of SPICE text as {name: (ports, [(instance, nets, model, values)])}, X lines only."""
    return {name: (ports, [instance(words) for words in lines if words[0][0] in "xX"])
            for name, (ports, lines) in subcircuits(text).items()}


def read_netlist(path):
    """Subcircuits of a SPICE file as {name: (ports, [(instance, nets, model, values)])}, instances in lower case."""
    return parse(Path(path).read_text())


# VALUES

def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match[1]) * scale.get(match[2], 1e6)


def quantity(text):
    """A SPICE number in base units, with its scale suffix (1.5f, 2meg, 3e-15)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# HIERARCHY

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


def port_mismatches(circuits):
    """Instances whose node count differs from their subcircuit's port count, as (cell, instance, model)."""
    return [(cell, name, model) for cell, (_, elements) in circuits.items()
            for name, nets, model, _ in elements if model in circuits and len(nets) != len(circuits[model][0])]


def flat_cells(circuits):
    """Names of the subcircuits that instantiate no other subcircuit of the same netlist, as extracted ones."""
    defined = {name.lower() for name in circuits}
    return {name for name, (_, elements) in circuits.items()
            if not any(model.lower() in defined for _, _, model, _ in elements)}


# DECKS

def inline(path, leave_out):
    """A deck's lines with its includes read in and the subcircuits named in leave_out (lower case) dropped.

    The lines are kept as written, comments included, because they go into a deck again.
    """
    lines, skipping = [], False
    for line in Path(path).read_text().replace("\n+", " ").split("\n"):
        include = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        start = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if include:
            lines += inline((Path(path).parent / include[1]).resolve(), leave_out)
        elif start and start[1].lower() in leave_out:
            skipping = True
        elif skipping:
            skipping = not re.match(r"(?i)\s*\.ends", line)
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines
