import re
import sys
from collections import namedtuple
from pathlib import Path

from renda.netlist import NetlistError, instance, quantity, subcircuits

GROUNDS = ("vss", "0")
NODES = {"X": ("xp", "xn"), "S": ("sp", "sn"), "F": ("fp", "fn"), "K": ("kp", "kn")}
JOINED = {"S/F": ("S", "F")}  # joined through the P2 switch
SIDE_BUDGET_FF = {"X": 50.0, "S/F": 100.0}
MATCH_BUDGET_FF = {"X": 1.0, "S": 1.0, "K": 1.0}
MIM_MODELS = ("cap_cmim", "cap_rfcmim")

# signoff's extraction ties every net that reaches no device to 0 through 1e15 ohm, so such a
# resistor is no path
SHUNT_OHM = 1e12

Cell = namedtuple("Cell", "name ports capacitors elements")


class WiringError(Exception):
    pass


# READING

def read_cell(text):
    """The one subcircuit of a flat extracted netlist, nets in lower case.

    capacitors holds (net, net, farad) for each C line, and elements holds (kind, nets) for every
    line, kind being capacitor, shunt or device.
    """
    circuits = subcircuits(text, strict=True)
    if len(circuits) != 1:
        raise WiringError(f"{len(circuits)} subcircuits, expected exactly the extracted cell")
    (name, (ports, lines)), = circuits.items()
    capacitors, elements = [], []
    for words in lines:
        kind = words[0][0].lower()
        if kind in "cr":
            if len(words) != 4:
                raise WiringError(f"cannot read '{' '.join(words)}'")
            first, second, value = words[1].lower(), words[2].lower(), quantity(words[3])
            if kind == "c":
                capacitors.append((first, second, value))
                elements.append(("capacitor", (first, second)))
            elif value >= SHUNT_OHM and "0" in (first, second):
                elements.append(("shunt", (first, second)))
            else:
                elements.append(("device", (first, second)))
        elif kind == "x":
            _, nets, model, _ = instance(words)
            kind = "capacitor" if model.lower() in MIM_MODELS else "device"
            elements.append((kind, tuple(net.lower() for net in nets)))
        else:
            raise WiringError(f"cannot read '{' '.join(words)}'")
    return Cell(name, {port.lower() for port in ports}, capacitors, elements)


# FIGURES

def wiring_ff(cell, nets):
    """Capacitance to ground and coupling, in fF, on a group of nets taken as one node.

    A capacitor with both ends in the group is left out, because the group's switches short it.
    """
    ground = coupling = 0.0
    for first, second, farad in cell.capacitors:
        if (first in nets) == (second in nets):
            continue
        other = second if first in nets else first
        if other in GROUNDS:
            ground += farad * 1e15
        else:
            coupling += farad * 1e15
    return ground, coupling


def node_nets(cell):
    """Nets of each side of X, S, F, K and S/F, after checking that each is in the netlist."""
    present = {net for _, nets in cell.elements for net in nets}
    for pair in NODES.values():
        for net in pair:
            if net not in present:
                raise WiringError(f"net {net} is not in {cell.name}")
    nodes = {name: ({pair[0]}, {pair[1]}) for name, pair in NODES.items()}
    for name, parts in JOINED.items():
        nodes[name] = tuple(set().union(*(nodes[part][side] for part in parts)) for side in (0, 1))
    return nodes


def floating(cell):
    """Nets that reach no device, only capacitors, with their wiring capacitance in fF."""
    touched, driven = set(), set(cell.ports) | set(GROUNDS)
    for kind, nets in cell.elements:
        (driven if kind == "device" else touched).update(nets)
    return {net: sum(wiring_ff(cell, {net})) for net in sorted(touched - driven)}


def verdict(value, budget):
    return "met" if abs(value) <= budget else "missed"


def rows(cell):
    """Table rows (figure, side, ground, coupling, total, budget, verdict) of the wiring budgets."""
    table = []
    for name, (positive, negative) in node_nets(cell).items():
        sides = {"P": wiring_ff(cell, positive), "N": wiring_ff(cell, negative)}
        for side, (ground, coupling) in sides.items():
            total = ground + coupling
            if name in SIDE_BUDGET_FF:
                budget = SIDE_BUDGET_FF[name]
                table.append((name, side, ground, coupling, total, f"<= {budget:g}", verdict(total, budget)))
            else:
                table.append((name, side, ground, coupling, total, "", ""))
        difference = [p - n for p, n in zip(sides["P"], sides["N"])]
        total = sum(difference)
        if name in MATCH_BUDGET_FF:
            budget = MATCH_BUDGET_FF[name]
            table.append((name, "P-N", *difference, total, f"within {budget:g}", verdict(total, budget)))
        else:
            table.append((name, "P-N", *difference, total, "", ""))
    return table


def read_bodies(text):
    """Resistor outlines written by the layout script, as (x1, y1, x2, y2) in um."""
    bodies = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5:
            raise WiringError(f"cannot read body '{line}'")
        bodies.append(tuple(float(word) for word in words[1:]))
    return bodies


def node_places(net):
    """Points that Magic's name for an unnamed node can stand for. The name holds x and y with the
    decimal point written as an underscore and n for minus, so a name of three numbers reads two ways."""
    match = re.fullmatch(r"net_((?:n?\d+_)+n?\d+)", net)
    if not match:
        return []
    numbers = match[1].split("_")
    places = []
    for cut in (1, 2):
        x_part, y_part = numbers[:cut], numbers[cut:]
        if not 1 <= len(y_part) <= 2 or (len(x_part) == 2 and x_part[1].startswith("n")) or (len(y_part) == 2 and y_part[1].startswith("n")):
            continue
        x, y = (float(".".join(part).replace("n", "-")) for part in (x_part, y_part))
        places.append((x, y))
    return places


def floating_rows(cell, bodies=()):
    """A node inside a resistor's outline is its body, which Magic extracts apart from the terminals."""
    found = floating(cell)
    rows_ = []
    for net, farad in found.items():
        inside = any(x1 <= x <= x2 and y1 <= y <= y2 for x, y in node_places(net) for x1, y1, x2, y2 in bodies)
        rows_.append((f"floating in {cell.name}", net, None, None, farad, "rppd body" if inside else "no net",
                      "" if inside else "missed"))
    if not any(line[6] for line in rows_):
        rows_.append((f"floating in {cell.name}", "no metal", None, None, None, "no net", "met"))
    return rows_


# REPORT

def table_text(table):
    header = ("figure", "side", "ground fF", "coupling fF", "total fF", "budget fF", "verdict")
    lines = [header]
    for figure, side, ground, coupling, total, budget, judged in table:
        numbers = ["" if value is None else f"{value:.2f}" for value in (ground, coupling, total)]
        lines.append((figure, side, *numbers, budget, judged))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(text.rjust(width) if 2 <= column <= 4 else text.ljust(width)
                               for column, (text, width) in enumerate(zip(line, widths))).rstrip()
                     for line in lines)


def main(paths):
    layout = None
    if paths[:1] == ["--layout"] and len(paths) > 1:
        layout, paths = Path(paths[1]), paths[2:]
    if not paths:
        print("usage: python3 -m renda.wiring [--layout FOLDER] INTEGRATOR [CELL ...]", file=sys.stderr)
        return 2
    try:
        cells = [read_cell(Path(path).read_text()) for path in paths]
        table = rows(cells[0])
        for cell in cells:
            bodies = read_bodies((layout / f"{cell.name}.bodies").read_text()) if layout else ()
            table += floating_rows(cell, bodies)
    except (OSError, NetlistError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # A missed budget is reported, not failed, because signoff/pending carries it.
    judged = [line for line in table if line[6]]
    missed = sum(line[6] == "missed" for line in judged)
    print(f"WIRING OF {' AND '.join(cell.name.upper() for cell in cells)}")
    print(table_text(table))
    print(f"{missed} of {len(judged)} wiring budgets missed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
