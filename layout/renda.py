import os
import sys
from functools import partial

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from renda.netlist import expand, flatten, microns, read_netlist  # noqa: E402

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25  # datatype of a net label on a metal
LEVEL_OF = {number: level for level, (number, _) in METAL.items()}

GRID = 0.005
PITCH = 0.6  # terminal wires leaving an OTA device
TRACK = 1.0  # bus and channel pitch
SUPPLY_WIDTH = 2.0
GAP = 1.6  # between device slots on a sheet
HEAVY = {"xcore.xmain.tail", "xcore.fn", "xcore.fp", "xcore.tn", "xcore.tp", "OUTP", "OUTN"}
SUPPLY = {"VDD", "VSS"}
QUIET = {"INP", "INN", "OUTP", "OUTN", "CMC", "xcore.fn", "xcore.fp", "xcore.tn", "xcore.tp",
         "xcore.gn1", "xcore.gn2", "xcore.gp1", "xcore.gp2", "VBN", "xcore.vbp"}  # tracks kept apart from their neighbours


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# DRAWING PRIMITIVES

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def box_in(cell, trans, layer, x1, y1, x2, y2):
    """A box given in the frame of a placed device."""
    placed = trans * db.DBox(x1, y1, x2, y2)
    box(cell, layer, placed.left, placed.bottom, placed.right, placed.top)


def wire(cell, level, x1, y1, x2, y2, width=0.4):
    """A straight Metal wire from point to point, its ends covered by half its width."""
    half = width / 2
    box(cell, METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_stack(cell, x, y, bottom, top):
    """Vias between two metals at one point, with pads that meet the minimum area."""
    low, high = min(bottom, top), max(bottom, top)
    if low == high:
        return
    for level in range(low, high):
        half = 0.21 if level == 5 else 0.095
        box(cell, VIA[level], x - half, y - half, x + half, y + half)
    for level in range(low, high + 1):
        if level == 6:
            half_x = half_y = 0.9
        elif level == 5 and high == 6:
            half_x = half_y = 0.31  # encloses TopVia1
        elif level == 1:
            half_x = half_y = 0.15
        elif level == 2:
            half_x, half_y = 0.25, 0.15
        else:
            half_x, half_y = 0.15, 0.25
        box(cell, METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)


def via(cell, level, x, y):
    """A bare via where a wire meets a track."""
    box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_row(cell, x1, x2, y, bottom, top):
    """A row of stacked vias along a rail."""
    count = int((x2 - x1 - 0.4) / 0.6) + 1
    for index in range(count):
        x = x1 + 0.2 + 0.095 + index * 0.6
        for level in range(bottom, top):
            via(cell, level, x, y)


def label(cell, level, text, x, y):
    number = METAL[level][0]
    cell.shapes(cell.layout().layer(number, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def size(value):
    return f"{value:.4f}u"


def shapes_of(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return sorted((box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.merged().each())), key=lambda b: (b.left, b.bottom))


# ROW DEVICES

class Placed:
    """One PCell instance in a row, with the points where its terminals leave it."""

    def __init__(self, name, terminals, slot):
        self.name = name
        self.terminals = terminals  # [(net, x, y, level)] where each wire starts
        self.slot = slot  # (left, right) in x
        self.well = None  # NWell box of a PMOS instance


def row_trans(x0, y0, mirror):
    return db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x0, y0))


def place_mos(top, kind, piece, x0, y0, mirror, nets):
    """Place a MOS PCell with strapped drains, sources and gates. Local +y points to the channel."""
    layout = top.layout()
    device = pcell(layout, kind, {"w": size(piece["w"]), "l": size(piece["l"]), "ng": piece["ng"]})
    strips = shapes_of(device, METAL[1])
    polys = shapes_of(device, GATPOLY)
    activ = shapes_of(device, ACTIV)
    height = max(b.height() for b in activ)
    right = max(b.right for b in activ)
    trans = row_trans(x0, y0, mirror)
    top.insert(db.DCellInstArray(device.cell_index(), trans))
    put = partial(box_in, top, trans)

    # STRAPS
    drain, gate, source = nets[0], nets[1], nets[2]
    slot_right = max(right, 1.9)
    columns = [0.35 + PITCH * k for k in range(3)]
    source_y, drain_y = height + 0.45, height + 1.05
    for index, strip in enumerate(strips):
        centre = (strip.left + strip.right) / 2
        level_y = source_y if index % 2 == 0 else drain_y
        put(METAL[1], strip.left, height, strip.right, level_y + 0.15)
        put(METAL[1], centre - 0.13, level_y - 0.15, centre + 0.13, level_y + 0.15)
        put(VIA[1], centre - 0.095, level_y - 0.095, centre + 0.095, level_y + 0.095)
    for level_y in (source_y, drain_y):
        put(METAL[2], -0.1, level_y - 0.15, slot_right + 0.1, level_y + 0.15)

    # GATE BAR
    first, last = polys[0], polys[-1]
    bar_left, bar_right = first.left - 0.12, last.right + 0.12
    if bar_right - bar_left < 0.3:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.15, middle + 0.15
    put(GATPOLY, bar_left, -0.60, bar_right, -0.12)
    for poly in polys:
        centre = snap((poly.left + poly.right) / 2)
        put(CONT, centre - 0.08, -0.44, centre + 0.08, -0.28)
    gate_x = columns[0]
    contacts = [snap((p.left + p.right) / 2) for p in polys]
    put(METAL[1], min(contacts[0] - 0.13, gate_x - 0.15), -0.48, max(contacts[-1] + 0.13, gate_x + 0.15), -0.24)

    def point(x, y):
        p = trans * db.DPoint(x, y)
        return snap(p.x), snap(p.y)

    terminals = [(gate, *point(gate_x, -0.36), 1), (drain, *point(columns[1], drain_y), 2), (source, *point(columns[2], source_y), 2)]
    placed = Placed(device.name, terminals, (x0, x0 + slot_right))
    if kind == "pmos":
        nwell = shapes_of(device, NWELL)[0]
        placed.well = trans * nwell
    return placed


def place_well_tap(top, x0, y0, mirror, net):
    """An n+ tap for an NWell that is not at VDD."""
    trans = row_trans(x0, y0, mirror)
    put = partial(box_in, top, trans)
    put(ACTIV, 0.3, 0.3, 0.9, 2.1)
    for k in range(4):
        put(CONT, 0.52, 0.5 + 0.4 * k, 0.68, 0.66 + 0.4 * k)
    put(METAL[1], 0.45, 0.4, 0.75, 2.0)
    p = trans * db.DPoint(0.6, 1.2)
    placed = Placed("tap", [(net, snap(p.x), snap(p.y), 1)], (x0, x0 + 1.2))
    placed.well = trans * db.DBox(-0.4, -0.4, 1.6, 2.8)
    return placed


def is_device(item):
    return item != "gap" and not (isinstance(item, str) and item.startswith("tap:"))


def device_name(item):
    return item if isinstance(item, str) else item[0]


def fingers_of(device, count):
    """A group of fingers of one schematic device, at the schematic's finger width."""
    return {"w": device["w"] / device["ng"] * count, "l": device["l"], "ng": count}


def finger_width(devices, items):
    """Widest finger in a row."""
    return max(devices[device_name(item)]["w"] / devices[device_name(item)]["ng"] for item in items if is_device(item))


def draw_row(top, devices, items, kind, x_start, y0, mirror):
    """Place a row of devices, left to right. Items are device names, (name, fingers), 'tap:NET' or 'gap'."""
    placed, cursor = [], x_start
    for item in items:
        if item == "gap":
            cursor += 2.2
            continue
        if isinstance(item, str) and item.startswith("tap:"):
            one = place_well_tap(top, cursor, y0, mirror, item[4:])
        else:
            name, fingers = item if isinstance(item, tuple) else (item, None)
            device = devices[name]
            piece = fingers_of(device, fingers or device["ng"])
            one = place_mos(top, kind, piece, cursor, y0, mirror, device["nets"])
            one.name = name
        placed.append(one)
        cursor = one.slot[1] + 1.0
    return placed, cursor


# OTA CAPACITORS

def place_cmim(top, device, x0, y_island, free):
    """A MIM capacitor above the VDD rail. Its top plate leaves through TopMetal1 to a Metal5 island."""
    layout = top.layout()
    side = device["w"]
    cell = pcell(layout, "cmim", {"w": size(side), "l": size(device["l"])})
    tab_x = x0 + 1.27
    bottom_x = x0 + side + 1.35
    while not (free(tab_x) and free(bottom_x)):
        x0 += 0.2
        tab_x, bottom_x = x0 + 1.27, x0 + side + 1.35
    mim_y = y_island + 0.5 + 0.4 + 0.6
    place(top, cell, x0, mim_y)

    # TOP PLATE
    box(top, METAL[6], tab_x - 1.0, y_island - 0.8, tab_x + 1.0, mim_y + 1.5)
    box(top, METAL[5], tab_x - 0.5, y_island - 0.5, tab_x + 0.5, y_island + 0.5)
    box(top, VIA[5], tab_x - 0.21, y_island - 0.21, tab_x + 0.21, y_island + 0.21)

    # BOTTOM PLATE
    plate_right = x0 + side + 0.6
    top_net, bottom_net = device["nets"][0], device["nets"][1]
    if bottom_net != "VSS":
        box(top, METAL[5], plate_right - 0.5, mim_y + 1.0, bottom_x + 0.25, mim_y + 2.0)
        box(top, METAL[5], bottom_x - 0.25, y_island - 0.5, bottom_x + 0.25, mim_y + 2.0)
    return {"top": (top_net, tab_x, y_island), "bottom": (bottom_net, bottom_x, y_island),
            "right": plate_right, "upper": mim_y + side + 0.6, "plate_right": x0 + side - 0.5}


# OTA

NMOS_ROW = [
    ("xcore.xmain.xmsa1", 3), ("xcore.xmain.xmsa2", 3), ("xcore.xmain.xmsb1", 13), ("xcore.xmain.xmsb2", 13),
    ("xcore.xmain.xmc1", 4), ("xcore.xmain.xmc2", 4), ("xcore.xmain.xmc2", 4), ("xcore.xmain.xmc1", 4),
    ("xcore.xmain.xmsb2", 12), ("xcore.xmain.xmsb1", 12), ("xcore.xmain.xmsa2", 2), ("xcore.xmain.xmsa1", 2),
    "xcore.xbn1.xmc1", "xcore.xbn1.xmc2", "xcore.xbn1.xms1", "xcore.xbn1.xms2",
    "xcore.xbn2.xms2", "xcore.xbn2.xms1", "xcore.xbn2.xmc2", "xcore.xbn2.xmc1",
    "xcore.xbp1.xml1", "xcore.xbp1.xml2", "xcore.xbp1.xm1", "xcore.xbp1.xm2", "xcore.xbp1.xmt",
    "xcore.xbp2.xmt", "xcore.xbp2.xm2", "xcore.xbp2.xm1", "xcore.xbp2.xml2", "xcore.xbp2.xml1",
    "xcmfb.xmra3p", "xcmfb.xmra1p", "xcmfb.xmrb1p", "xcmfb.xmrb2p", "xcmfb.xmpre",
    "xcmfb.xmrb2n", "xcmfb.xmrb1n", "xcmfb.xmra1n", "xcmfb.xmra3n",
    "xcore.xbias.xmb7", "xcore.xbias.xmb7c", "xcore.xbias.xmb9", "xcore.xbias.xmr", "xcore.xbias.xmb1", "xcore.xbias.xmb4",
]

PMOS_ROW = [
    ("xcore.xmain.xmp1", 5), ("xcore.xmain.xmp2", 5), ("xcore.xmain.xmp2", 5), ("xcore.xmain.xmp1", 5),
    ("xcore.xmain.xmt", 19),
    "gap", "tap:xcore.xmain.tail", ("xcore.xmain.xm1", 2), ("xcore.xmain.xm2", 2), ("xcore.xmain.xm2", 2),
    ("xcore.xmain.xm1", 2), "gap",
    ("xcore.xmain.xmt", 19),
    ("xcore.xmain.xmpc1", 8), ("xcore.xmain.xmpc2", 8), ("xcore.xmain.xmpc2", 8), ("xcore.xmain.xmpc1", 8),
    ("xcore.xmain.xmp1", 4), ("xcore.xmain.xmp2", 4), ("xcore.xmain.xmp2", 5), ("xcore.xmain.xmp1", 5),
    "xcore.xbp1.xmc1", "xcore.xbp1.xmc2", "xcore.xbp1.xms1", "xcore.xbp1.xms2",
    "xcore.xbp2.xms2", "xcore.xbp2.xms1", "xcore.xbp2.xmc2", "xcore.xbp2.xmc1",
    "xcore.xbn1.xmt", "xcore.xbn1.xml1", "xcore.xbn1.xml2",
    "gap", "xcore.xbn1.xm1", "xcore.xbn1.xm2", "tap:xcore.xbn1.tail", "gap",
    "xcore.xbn2.xml2", "xcore.xbn2.xml1", "xcore.xbn2.xmt",
    "gap", "tap:xcore.xbn2.tail", "xcore.xbn2.xm2", "xcore.xbn2.xm1", "gap",
    "xcmfb.xmra4p", "xcmfb.xmra2p", "xcmfb.xmra2n", "xcmfb.xmra4n",
    "xcore.xbias.xmb2", "xcore.xbias.xmb3", "xcore.xbias.xmb5", "xcore.xbias.xmb8", "xcore.xbias.xmb6",
]

CAP_ROW = [
    "xcmfb.xccp", "xcmfb.xcrp", "xcmfb.xcrn", "xcmfb.xccn",
    "xcore.xbias.xcdn", "xcore.xbias.xcdrn", "xcore.xbias.xcdp", "xcore.xbias.xcdrp",
]

OTA_SIGNALS = ["INP", "INN", "OUTP", "OUTN", "VOCM", "P1", "P1B", "P2", "P2B", "RST", "IREF", "RBP", "RBN"]
OTA_PORTS = OTA_SIGNALS + ["VDD", "VSS"]
TRACK_ORDER = [  # channel tracks from the bottom; each input and output has a quiet neighbour
    "INP", "IREF", "INN", "RBP", "OUTP", "RBN", "OUTN", "VOCM", "RST", "P1", "P1B", "P2", "P2B",
]


def check_rows(devices):
    """Every schematic finger is drawn exactly once."""
    drawn = {}
    for item in filter(is_device, NMOS_ROW + PMOS_ROW):
        name, fingers = item if isinstance(item, tuple) else (item, devices[item]["ng"])
        drawn[name] = drawn.get(name, 0) + fingers
    for name in CAP_ROW:
        drawn[name] = 1
    for name, device in devices.items():
        wanted = device["ng"] if device["model"].startswith("sg13") else 1
        if drawn.get(name) != wanted:
            raise RuntimeError(f"{name}: {drawn.get(name)} drawn, {wanted} wanted")
    for name in drawn:
        if name not in devices:
            raise RuntimeError(f"{name} is not in the schematic")


def draw_ota(layout):
    circuits = read_netlist(os.path.join(ROOT, "circuits", "ota.spice"))
    devices = flatten(circuits, "ota")
    check_rows(devices)
    top = layout.create_cell("ota")
    x_start = 3.0

    # NMOS ROW
    nmos_y = 4.0
    nmos, nmos_end = draw_row(top, devices, NMOS_ROW, "nmos", x_start, nmos_y, False)
    nmos_height = finger_width(devices, NMOS_ROW)

    # CHANNEL
    nets = []
    for one in nmos:
        for net, *_ in one.terminals:
            if net not in SUPPLY and net not in nets:
                nets.append(net)
    for item in PMOS_ROW:
        if isinstance(item, str) and item.startswith("tap:") and item[4:] not in nets:
            nets.append(item[4:])
    for name in [device_name(item) for item in PMOS_ROW if is_device(item)] + CAP_ROW:
        for net in devices[name]["nets"][:3]:
            if net not in SUPPLY and net not in nets:
                nets.append(net)
    for port in OTA_SIGNALS:
        if port not in nets:
            raise RuntimeError(f"port {port} reaches no device")
    tracks, y = {}, nmos_y + nmos_height + 2.0
    for net in TRACK_ORDER + [net for net in nets if net not in TRACK_ORDER]:
        width = 0.8 if net in HEAVY else 0.3
        space = 0.7 if net in QUIET else 0.3
        y += width / 2 + space - 0.3
        tracks[net] = (snap(y), width)
        y += width / 2 + space
    channel_top = y + 0.5

    # PMOS ROW
    pmos_y = snap(channel_top + finger_width(devices, PMOS_ROW) + 1.5)
    pmos, pmos_end = draw_row(top, devices, PMOS_ROW, "pmos", x_start, pmos_y, True)

    # WELLS
    strip_bottom = pmos_y + 2.3
    groups, current = [], None
    for one in pmos:
        at_vdd = one.name != "tap" and devices[one.name]["nets"][3] == "VDD"
        key = "VDD" if at_vdd else "own"
        if current and current[0] == key:
            current[1].append(one)
        else:
            current = (key, [one])
            groups.append(current)
    for key, members in groups:
        left = min(m.well.left for m in members)
        right = max(m.well.right for m in members)
        bottom = min(m.well.bottom for m in members)
        upper = strip_bottom + 0.5 if key == "VDD" else max(m.well.top for m in members)
        box(top, NWELL, left, bottom, right, upper)

    # RAILS
    width = max(nmos_end, pmos_end) + 1.0
    rail_vss = (0.0, 2.5)
    rail_vdd = (strip_bottom + 0.1, strip_bottom + 1.7)

    # substrate ties under the VSS rail
    place(top, pcell(layout, "ptap1", {"w": size(snap(width - 3.0)), "l": "1.0u"}), 1.5, 0.75)
    box(top, METAL[1], 1.5, 0.75, width - 1.5, 1.75)
    box(top, METAL[2], 1.5, 0.75, width - 1.5, 1.75)
    via_row(top, 1.5, width - 1.5, 1.25, 1, 3)

    # n-well ties under the VDD rail
    # These are drawn by hand because the kit's ntap1 adds nBuLay, which Magic reads as a deep n-well.
    box(top, NWELL, 1.0, strip_bottom, width - 1.0, rail_vdd[1] + 0.4)
    tie_y = (rail_vdd[0] + rail_vdd[1]) / 2
    box(top, ACTIV, 1.8, tie_y - 0.4, width - 1.8, tie_y + 0.4)
    count = int((width - 4.0) / 0.4)
    for k in range(count):
        x = 2.0 + 0.4 * k
        box(top, CONT, x, tie_y - 0.08, x + 0.16, tie_y + 0.08)
    box(top, METAL[1], 1.9, tie_y - 0.3, width - 1.9, tie_y + 0.3)
    box(top, METAL[2], 1.9, tie_y - 0.3, width - 1.9, tie_y + 0.3)
    via_row(top, 1.9, width - 1.9, tie_y, 1, 3)

    # DEVICE WIRES
    # NMOS wires rise on Metal5 and PMOS wires fall on Metal3, so they can share x in the channel.
    # Supply wires go the other way, to their rails.
    nmos_columns = []
    for one in nmos:
        for net, x, y0, level in one.terminals:
            if net == "VSS":
                via_stack(top, x, y0, level, 3)
                wire(top, 3, x, y0, x, rail_vss[1] - 0.3, 0.3)
            else:
                via_stack(top, x, y0, level, 5)
                track_y, track_width = tracks[net]
                wire(top, 5, x, y0, x, track_y, 0.3)
                via(top, 4, x, track_y)
                nmos_columns.append(x)
    for one in pmos:
        for net, x, y0, level in one.terminals:
            via_stack(top, x, y0, level, 3)
            if net == "VDD":
                wire(top, 3, x, y0, x, rail_vdd[0] + 0.3, 0.3)
            else:
                track_y, track_width = tracks[net]
                wire(top, 3, x, y0, x, track_y, 0.3)
                via(top, 3, x, track_y)

    # CAPACITORS
    # Their Metal5 drops cross the channel too, so each is moved clear of the NMOS wires.
    def free(x):
        return all(abs(x - column) > 0.65 for column in nmos_columns) and x > 3.0

    island_y = rail_vdd[1] + 1.0
    cursor, caps = x_start, []
    for name in CAP_ROW:
        cap = place_cmim(top, devices[name], cursor, island_y, free)
        caps.append(cap)
        cursor = cap["right"] + 2.0
    vss_top = max(cap["upper"] for cap in caps) + 2.5
    width = max(width, cursor)
    rail_top = (vss_top, vss_top + 2.0)
    for cap in caps:
        for end in ("top", "bottom"):
            net, x, y0 = cap[end]
            if net == "VDD":
                box(top, METAL[5], x - 0.5, rail_vdd[0] + 0.3, x + 0.5, y0 + 0.5)
                via_stack(top, x, (rail_vdd[0] + rail_vdd[1]) / 2, 3, 5)
            elif net == "VSS":
                right = cap["plate_right"]
                box(top, METAL[5], right - 1.0, cap["upper"] - 0.5, right, rail_top[0] + 1.0)
                via_stack(top, right - 0.5, rail_top[0] + 0.6, 3, 5)
            else:
                track_y, track_width = tracks[net]
                wire(top, 5, x, y0, x, track_y, 0.5)
                via(top, 4, x, track_y)
    box(top, METAL[3], 0.0, rail_top[0], width, rail_top[1])

    # VSS between the two rails, on the left edge
    box(top, METAL[5], 0.2, rail_vss[0] + 0.2, 1.2, rail_top[1] - 0.2)
    for y0 in (1.25, rail_top[0] + 1.0):
        for dy in (-0.4, 0.4):
            via_stack(top, 0.7, y0 + dy, 3, 5)

    # rails at the full width
    box(top, METAL[3], 0.0, rail_vss[0], width, rail_vss[1])
    box(top, METAL[3], 0.0, rail_vdd[0], width, rail_vdd[1])

    # TRACKS
    reach = {}
    for one in nmos + pmos:
        for net, x, *_ in one.terminals:
            reach.setdefault(net, []).append(x)
    for cap in caps:
        for end in ("top", "bottom"):
            net, x, _ = cap[end]
            reach.setdefault(net, []).append(x)
    for net, (track_y, track_width) in tracks.items():
        xs = reach.get(net, [])
        left = 1.6 if net in OTA_SIGNALS else min(xs)
        box(top, METAL[4], left - 0.15, track_y - track_width / 2, max(xs) + 0.15, track_y + track_width / 2)

    # PORTS
    for net in OTA_SIGNALS:
        track_y, _ = tracks[net]
        via(top, 3, 1.75, track_y)
        box(top, METAL[3], 0.0, track_y - 0.15, 1.9, track_y + 0.15)
        label(top, 3, net, 0.15, track_y)
    label(top, 3, "VSS", 0.15, (rail_vss[0] + rail_vss[1]) / 2)
    label(top, 3, "VDD", 0.15, (rail_vdd[0] + rail_vdd[1]) / 2)
    return top


# BUS

class Sheet:
    """One cell whose devices reach horizontal Metal2 tracks, one for each net.

    Pins above drop on Metal3 to an upper bus and pins below rise on Metal4 to a lower bus, so
    the two never cross. A net on both buses is joined by a Metal4 riser left of every pin."""

    def __init__(self, cell, spaced=()):
        self.cell = cell
        self.spaced = set(spaced)  # high-impedance nets: a narrow track with a track's room each side
        self.above = []  # net, x, y
        self.below = []
        self.exports = []  # net, x, y_end
        self.tracks = {}

    def pin_above(self, net, x, y, level=3):
        if level != 3:
            via_stack(self.cell, x, y, level, 3)
        self.above.append((net, x, y))

    def pin_below(self, net, x, y, level=4):
        if level != 4:
            via_stack(self.cell, x, y, level, 4)
        self.below.append((net, x, y))

    def export(self, net, x, y_end):
        self.exports.append((net, x, y_end))

    def track(self, net):
        """Width of a net's track and the room it takes."""
        if net in ("VDD", "VSS"):
            return SUPPLY_WIDTH, TRACK + SUPPLY_WIDTH
        if net in self.spaced:
            return 0.2, 2 * TRACK + 0.2
        return 0.4, TRACK + 0.4

    def draw(self, y_top, order, left=None, labelled=None, mirror=False):
        """Tracks downward from y_top, upper bus first; returns the bottom of the lower bus.

        Nets take tracks in the given order, then in pin order; with mirror, the lower bus takes
        them in reverse, so that the nets on either side of the gap come from one end of order.
        With left given, the nets in labelled (all of order if None) run to the left edge."""
        labelled = set(order if labelled is None else labelled)
        above = {pin[0] for pin in self.above + self.exports}
        below = {pin[0] for pin in self.below}
        upper = list(dict.fromkeys([net for net in order if net in above or net not in below]
                                   + [pin[0] for pin in self.above + self.exports]))
        lower = list(dict.fromkeys([net for net in order if net in below] + [pin[0] for pin in self.below]))
        if mirror:
            lower = lower[::-1]
        y = y_top
        lower_tracks = {}
        for nets, tracks in ((upper, self.tracks), (lower, lower_tracks)):
            for net in nets:
                width, room = self.track(net)
                y -= room / 2
                tracks[net] = (y, width)
                y -= room / 2
            y -= TRACK
        xs = {}
        for net, x, _ in self.above + self.exports:
            xs.setdefault(net, []).append(x)
        lower_xs = {}
        for net, x, _ in self.below:
            lower_xs.setdefault(net, []).append(x)
        start = min([x for _, x, _ in self.above + self.below + self.exports] + ([left] if left is not None else []))
        risers = [net for net in lower if net in self.tracks]
        for index, net in enumerate(risers):
            x = start - 1.0 - index * TRACK
            xs.setdefault(net, []).append(x)
            lower_xs[net].append(x)
            wire(self.cell, 4, x, lower_tracks[net][0], x, self.tracks[net][0])
            via_stack(self.cell, x, lower_tracks[net][0], 2, 4)
            via_stack(self.cell, x, self.tracks[net][0], 2, 4)
        self.left = start - 1.0 - len(risers) * TRACK
        for tracks, points_of in ((self.tracks, xs), (lower_tracks, lower_xs)):
            for net, (y_track, width) in tracks.items():
                points = points_of.get(net, [])
                x1 = min(points) if points else self.left
                if left is not None and net in labelled:
                    x1 = self.left
                x2 = max(points) if points else x1 + 2.0
                wire(self.cell, 2, x1 - 0.3, y_track, x2 + 0.3, y_track, width)
        for net in lower:
            self.tracks.setdefault(net, lower_tracks[net])
        for net, x, y_pin in self.above:
            y_track = self.tracks[net][0]
            wire(self.cell, 3, x, y_pin, x, y_track)
            via_stack(self.cell, x, y_track, 2, 3)
        for net, x, y_pin in self.below:
            y_track = lower_tracks[net][0]
            wire(self.cell, 4, x, y_pin, x, y_track)
            via_stack(self.cell, x, y_track, 2, 4)
        self.exports = [(net, x, y - 1.0 if y_end is None else y_end) for net, x, y_end in self.exports]
        for net, x, y_end in self.exports:
            y_track = self.tracks[net][0]
            wire(self.cell, 3, x, y_track, x, y_end)
            via_stack(self.cell, x, y_track, 2, 3)
        self.check()
        return y

    def check(self):
        """Refuse two nets that drop on one Metal3 column."""
        drops = [(net, x, min(y, self.tracks[net][0]), max(y, self.tracks[net][0]))
                 for net, x, y in self.above + self.exports]
        for net, x, y1, y2 in drops:
            for other, x_other, y3, y4 in drops:
                if other != net and abs(x - x_other) < 0.81 and y1 < y4 + 0.5 and y3 < y2 + 0.5:
                    raise RuntimeError(f"{net} and {other} drop on one column at x {x:.2f}")


# SHEET DEVICES

class Slot:
    def __init__(self, left, right, top):
        self.left, self.right, self.top = left, right, top


def draw_mos(sheet, model, w, l, ng, nets, x, y):
    """A MOS with its left active edge at x and its bottom at y; pins drop to the bus.

    The gate is contacted left of the channel, the drains are joined on Metal2 above and the
    sources on Metal1 below, so the three pins sit on their own columns."""
    cell = sheet.cell
    layout = cell.layout()
    kind = "pmos" if "pmos" in model else "nmos"
    device = pcell(layout, kind, {"model": model, "w": size(w), "l": size(l), "ng": ng})
    place(cell, device, x, y)
    width = w / ng
    strips = [(item.left, item.right) for item in shapes_of(device, METAL[1]) if item.height() > 0.2]
    gates = shapes_of(device, GATPOLY)
    active = max(shapes_of(device, ACTIV), key=lambda item: item.width())
    right = x + active.right
    drain, gate, source, bulk = nets

    # gate
    gate_x = x + active.left - 0.55
    gate_y = y + width + 0.43
    box(cell, GATPOLY, gate_x - 0.15, y + width + 0.1, x + gates[-1].right, y + width + 0.62)
    box(cell, CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    via_stack(cell, gate_x, gate_y, 1, 3)
    sheet.pin_above(gate, gate_x, gate_y)

    # drains
    drain_y = y + width + 1.0
    drain_x = right + 0.8
    for left_edge, right_edge in strips[1::2]:
        center = x + (left_edge + right_edge) / 2
        box(cell, METAL[1], x + left_edge, y + width - 0.1, x + right_edge, drain_y)
        via_stack(cell, center, drain_y, 1, 2)
    first = x + (strips[1][0] + strips[1][1]) / 2
    wire(cell, 2, first, drain_y, drain_x, drain_y)
    via_stack(cell, drain_x, drain_y, 2, 3)
    sheet.pin_above(drain, drain_x, drain_y)

    # sources
    source_y = y - 0.55
    source_x = right + 1.8
    for left_edge, right_edge in strips[0::2]:
        box(cell, METAL[1], x + left_edge, source_y, x + right_edge, y + 0.1)
    wire(cell, 1, x + strips[0][0] + 0.08, source_y, source_x, source_y)
    via_stack(cell, source_x, source_y, 1, 3)
    sheet.pin_above(source, source_x, source_y)

    end = draw_body_tap(sheet, kind, bulk, right + 2.6, y)
    if kind == "pmos":
        box(cell, NWELL, x + active.left - 1.2, y - 1.0, end + 0.1, y + width + 0.9)
    return Slot(x + active.left - 1.0, end, drain_y + 0.3)


def draw_body_tap(sheet, kind, net, x, y):
    name = "ntap1" if kind == "pmos" else "ptap1"
    place(sheet.cell, pcell(sheet.cell.layout(), name, {"w": "1u", "l": "1u"}), x, y)
    via_stack(sheet.cell, x + 0.5, y + 0.5, 1, 3)
    sheet.pin_above(net, x + 0.5, y + 0.5)
    return x + 1.24


def draw_rppd(sheet, w, l, nets, x, y):
    cell = sheet.cell
    place(cell, pcell(cell.layout(), "rppd", {"w": size(w), "l": size(l), "Calculate": "w&l"}), x, y)
    bottom_y = y - 0.28
    top_y = y + l + 0.28
    via_stack(cell, x + w / 2, bottom_y, 1, 3)
    sheet.pin_above(nets[0], x + w / 2, bottom_y)
    box(cell, METAL[1], x + 0.02, top_y - 0.15, x + w + 1.6, top_y + 0.15)
    via_stack(cell, x + w + 1.4, top_y, 1, 3)
    sheet.pin_above(nets[1], x + w + 1.4, top_y)
    return Slot(x - 0.3, x + w + 1.8, top_y + 0.3)


def draw_cap(sheet, nets, x, y):
    """One cap_cmim unit with both plates brought down below it as Metal3 pins."""
    cell = sheet.cell
    place(cell, pcell(cell.layout(), "cmim", {"w": size(UNIT), "l": size(UNIT)}), x, y)
    top, bottom = nets
    box(cell, METAL[5], x + 1.0, y - 2.0, x + 2.0, y)
    via_stack(cell, x + 1.5, y - 1.6, 3, 5)
    sheet.pin_above(bottom, x + 1.5, y - 1.6)
    box(cell, METAL[6], x + 5.2, y - 3.6, x + 7.0, y + 1.0)
    via_stack(cell, x + 6.1, y - 2.7, 3, 6)
    sheet.pin_above(top, x + 6.1, y - 2.7)
    return Slot(x - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)


def draw_isolated(sheet, members, x, y):
    """NMOS in one isolbox: the p-well is the bulk net of the members, the n-ring goes to VDD."""
    cell = sheet.cell
    cursor = x + 2.5
    tallest = 0.0
    for model, w, l, ng, nets in members:
        slot = draw_mos(sheet, model, w, l, ng, nets, cursor + 1.0, y)
        cursor = slot.right + GAP
        tallest = max(tallest, slot.top)
    hole_left, hole_bottom = x, y - 2.4
    hole_right, hole_top = cursor + 0.6, tallest + 1.0
    ring = pcell(cell.layout(), "isolbox", {"l": size(round(hole_right - hole_left + 2.1, 2)),
                                            "w": size(round(hole_top - hole_bottom + 2.1, 2)),
                                            "cont_ring": "O"})
    place(cell, ring, hole_left, hole_bottom)
    via_stack(cell, hole_right + 0.54, hole_bottom - 0.54, 1, 3)
    sheet.pin_above("VDD", hole_right + 0.54, hole_bottom - 0.54)
    return Slot(hole_left - 1.05, hole_right + 1.05, hole_top + 1.05)


def draw_devices(sheet, devices, x, y, handlers=None):
    """Devices left to right from x with their bottoms at y; returns the slots."""
    slots = []
    for name, nets, model, values in devices:
        if handlers and name in handlers:
            slot = handlers[name](x)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            slot = draw_mos(sheet, model, microns(values["w"]), microns(values["l"]),
                            int(values.get("ng", 1)), nets, x + 1.0, y)
        elif model == "rppd":
            slot = draw_rppd(sheet, microns(values["w"]), microns(values["l"]), nets, x + 0.5, y)
        elif model == "cap_cmim":
            slot = draw_cap(sheet, nets, x + 1.0, y + 4.0)
        else:
            raise RuntimeError(f"no drawing for {name} ({model})")
        slots.append(slot)
        x = slot.right + GAP
    return slots


# BOOTSTRAPPED SWITCH

def draw_bootswitch(layout):
    """Cell bootswitch; its ports leave the bottom edge on Metal3 at the x returned with it, in port order."""
    circuits = read_netlist(os.path.join(ROOT, "circuits", "bootswitch.spice"))
    ports = circuits["bootswitch"][0]
    devices = {name: (name, nets, model, values) for name, nets, model, values in circuits["bootswitch"][1]}
    cell = layout.create_cell("bootswitch")
    sheet = Sheet(cell)

    # isolated wells, one for each NMOS bulk other than VSS
    wells = {}
    for name, nets, model, values in devices.values():
        if model == "sg13_lv_nmos" and nets[3] != "VSS":
            wells.setdefault(nets[3], []).append(
                (model, microns(values["w"]), microns(values["l"]), int(values.get("ng", 1)), nets))
    x = 0.0
    for members in wells.values():
        x = draw_isolated(sheet, members, x, 0.0).right + 3.0

    isolated = {name for name, nets, model, _ in devices.values() if model == "sg13_lv_nmos" and nets[3] != "VSS"}
    rest = [device for name, device in devices.items() if name not in isolated]
    slots = draw_devices(sheet, rest, x, 0.0)

    right = slots[-1].right + 1.0
    pins = {}
    for index, net in enumerate(ports):
        pins[net] = right + 0.5 + index * TRACK
        sheet.export(net, pins[net], None)
    y_bottom = sheet.draw(-4.5, ["VDD", "VSS"] + [net for net in ports if net not in ("VDD", "VSS")]) - 1.0
    for net, x in pins.items():
        label(cell, 3, net, x, y_bottom + 0.3)
    return cell, pins, y_bottom


# CAPACITOR ARRAY

# capacitor groups: name, P-side plates, N-side plates (top plate first)
CAP_GROUPS = [
    ("Cs", ("BP", "SP"), ("BN", "SN")),
    ("Coff", ("SP", "XP"), ("SN", "XN")),
    ("Cls", ("KP", "LP"), ("KN", "LN")),
    ("Cf", ("FP", "OUTP"), ("FN", "OUTN")),
]
# Each side's plates from the most sensitive (the OTA input X, then the summing nodes) to the
# driven ones (bottom plates, outputs), so that the two sides' driven nets meet at the shield
SIDE_P = ["XP", "SP", "FP", "KP", "LP", "BP", "OUTP"]
SIDE_N = [net[:-1] + "N" for net in SIDE_P]
SHIELD = "VSS"  # between the two sides' tracks, so that no P-side net runs beside an N-side one
ARRAY_ROWS = 7
ARRAY_COLUMNS = 12
UNIT = 11.5
UNIT_PITCH = 14.0

def assign_units(counts):
    """Net pair of every active unit, with each side of each group centred on the array.

    A quad of units mirrored in both axes gives each side one diagonal, so both centroids sit at
    the centre. Odd counts take units in pairs from the middle row, signed so that their offsets
    cancel as far as the counts allow."""
    middle = (ARRAY_ROWS - 1) // 2
    centre = (ARRAY_COLUMNS - 1) / 2
    quads = sorted(((row, column) for row in range(middle) for column in range(ARRAY_COLUMNS // 2)),
                   key=lambda item: ((item[0] - middle) ** 2 + (item[1] - centre) ** 2, item))
    pairs = list(range(ARRAY_COLUMNS // 2 - 1, -1, -1))
    plan = {}
    for _, side_p, side_n in CAP_GROUPS:
        count = counts[side_p]
        if counts[side_n] != count:
            raise RuntimeError(f"{side_p} and {side_n} differ in unit count")
        plan[side_p] = [count % 2, count // 2]  # middle-row pairs, quads
    largest = max(plan, key=lambda side: counts[side])
    while sum(item[1] for item in plan.values()) > len(quads) and plan[largest][1] > 0:
        plan[largest][0] += 2
        plan[largest][1] -= 1
    if sum(item[1] for item in plan.values()) > len(quads) or sum(item[0] for item in plan.values()) > len(pairs):
        raise RuntimeError("capacitor groups do not fit the array")

    units = {}
    quad_index = pair_index = 0
    for _, side_p, side_n in CAP_GROUPS:
        pair_count, quad_count = plan[side_p]
        for index in range(quad_count):
            row, column = quads[quad_index]
            quad_index += 1
            mirror_row, mirror_column = ARRAY_ROWS - 1 - row, ARRAY_COLUMNS - 1 - column
            first, second = (side_p, side_n) if index % 2 == 0 else (side_n, side_p)
            units[(row, column)] = units[(mirror_row, mirror_column)] = first
            units[(row, mirror_column)] = units[(mirror_row, column)] = second
        chosen = pairs[pair_index:pair_index + pair_count]
        pair_index += pair_count
        offsets = [centre - column for column in chosen]
        signs = best_signs(offsets)
        for column, sign in zip(chosen, signs):
            left, right = (side_p, side_n) if sign > 0 else (side_n, side_p)
            units[(middle, column)] = left
            units[(middle, ARRAY_COLUMNS - 1 - column)] = right
    return units


def best_signs(offsets):
    """Signs for the offsets with the smallest sum."""
    best = None
    for mask in range(2 ** len(offsets)):
        signs = [1 if mask >> index & 1 else -1 for index in range(len(offsets))]
        total = abs(sum(sign * offset for sign, offset in zip(signs, offsets)))
        if best is None or total < best[0] - 1e-9:
            best = (total, signs)
    return best[1]


def draw_array(sheet, counts, x0, y0):
    """Common-centroid array with a ring of dummies; returns its right edge and top."""
    cell = sheet.cell
    units = assign_units(counts)
    layout = cell.layout()
    unit_cell = pcell(layout, "cmim", {"w": size(UNIT), "l": size(UNIT)})

    # columns and their channels: P-side tracks, a shield, then the N-side tracks in mirror order
    channel_nets = []
    for column in range(ARRAY_COLUMNS):
        nets = set()
        for row in range(ARRAY_ROWS):
            nets.update(units[(row, column)])
        if not nets <= set(SIDE_P + SIDE_N):
            raise RuntimeError(f"plates {sorted(nets - set(SIDE_P + SIDE_N))} belong to no side")
        side_p = [net for net in SIDE_P if net in nets]
        side_n = [net for net in SIDE_N if net in nets]
        channel_nets.append(side_p + [SHIELD] + side_n[::-1])
    column_x = [x0]
    x = x0 + UNIT_PITCH
    channel_x = []
    for column in range(ARRAY_COLUMNS):
        column_x.append(x)
        start = x + UNIT + 0.6 + 1.2
        channel_x.append({net: start + index * TRACK for index, net in enumerate(channel_nets[column])})
        x = start + (max(len(nets) for nets in channel_nets) - 1) * TRACK + 2.9
    column_x.append(x)
    right = x + UNIT + 0.6
    row_y = [y0 + index * UNIT_PITCH for index in range(ARRAY_ROWS + 2)]
    top = row_y[-1] + UNIT + 0.6

    # units
    for row_index, y in enumerate(row_y):
        for column_index, x in enumerate(column_x):
            place(cell, unit_cell, x, y)
            row, column = row_index - 1, column_index - 1
            if not (0 <= row < ARRAY_ROWS and 0 <= column < ARRAY_COLUMNS):
                continue
            top_net, bottom_net = units[(row, column)]
            tracks = channel_x[column]
            x_top, x_bottom = tracks[top_net], tracks[bottom_net]
            box(cell, METAL[6], x + 9.5, y + 7.6, x_top + 0.9, y + 9.4)
            via_stack(cell, x_top, y + 8.5, 4, 6)
            box(cell, METAL[5], x + 11.5, y + 2.2, x_bottom + 0.31, y + 2.8)
            via_stack(cell, x_bottom, y + 2.5, 4, 5)

    # column tracks; the shield runs from the lowest active row to the bus
    for column in range(ARRAY_COLUMNS):
        for net, x in channel_x[column].items():
            if net == SHIELD:
                sheet.pin_below(net, x, row_y[1])
                continue
            rows = [row for row in range(ARRAY_ROWS) if net in units[(row, column)]]
            low = row_y[min(rows) + 1]
            offset = 2.5 if units[(min(rows), column)][1] == net else 8.5
            sheet.pin_below(net, x, low + offset)

    # dummy ring tied to VSS through both plates
    for y in (row_y[0], row_y[-1]):
        box(cell, METAL[5], x0 - 0.6, y - 0.6, right, y + UNIT + 0.6)
        box(cell, METAL[6], x0 + 0.08, y + 0.08, right - 0.68, y + UNIT - 0.08)
        for column in range(ARRAY_COLUMNS):
            via_stack(cell, column_x[column + 1] + UNIT + 1.2, y + UNIT / 2, 5, 6)
    for x in (column_x[0], column_x[-1]):
        box(cell, METAL[5], x - 0.6, y0 - 0.6, x + UNIT + 0.6, top)
        box(cell, METAL[6], x + 0.08, y0 + 0.08, x + UNIT - 0.08, top - 0.68)
    tie_x = x0 + (UNIT + UNIT_PITCH) / 2
    via_stack(cell, tie_x, row_y[-1] + UNIT / 2, 4, 5)
    sheet.pin_below("VSS", tie_x, row_y[-1] + UNIT / 2)
    return right, top


# OTA PORTS

def find_ports(ota_cell):
    """Label position, metal level and nearest edge of each OTA port, from the cell's own texts."""
    layout = ota_cell.layout()
    box_ = ota_cell.dbbox()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LEVEL_OF:
            continue
        for shape in ota_cell.shapes(index).each():
            if not shape.is_text() or shape.text_string not in OTA_PORTS:
                continue
            point = shape.dtext.trans.disp
            distances = {"left": point.x - box_.left, "right": box_.right - point.x,
                         "bottom": point.y - box_.bottom, "top": box_.top - point.y}
            found[shape.text_string] = (point.x, point.y, LEVEL_OF[info.layer], min(distances, key=distances.get))
    missing = [port for port in OTA_PORTS if port not in found]
    if missing:
        raise RuntimeError(f"ota cell has no label for {' '.join(missing)}")
    return found


def connect_ota(sheet, ota_cell, x0, y0, nets):
    """Each port leaves its edge in its own metal, then runs on Metal3 across and Metal4 up."""
    cell = sheet.cell
    place(cell, ota_cell, x0, y0)
    box_ = ota_cell.dbbox().moved(db.DVector(x0, y0))
    ports = find_ports(ota_cell)
    left_columns = box_.left - 2.0
    right_columns = box_.right + 2.0
    below = box_.bottom - 2.0

    # Side runs on Metal3 are 0.2 um wide because ports can sit 0.6 um apart, and a run passes
    # the via pad where the port below turns up.
    for port in sorted(ports, key=lambda name: ports[name][1]):
        px, py, level, edge = ports[port]
        px, py = px + x0, py + y0
        net = nets[port]
        if edge == "top":
            wire(cell, level, px, py, px, box_.top + 1.0, 0.3)
            sheet.pin_below(net, px, box_.top + 1.0, level)
            continue
        if edge == "bottom":
            wire(cell, level, px, py, px, below, 0.3)
            via_stack(cell, px, below, level, 3)
            ex, ey = right_columns, below
            right_columns += TRACK
            below -= TRACK
            wire(cell, 3, px, ey, ex, ey, 0.3)
        elif edge == "left":
            ex, ey = left_columns, py
            left_columns -= TRACK
            wire(cell, level, px, py, box_.left - 1.0, py, 0.3)
            via_stack(cell, box_.left - 1.0, py, level, 3)
            wire(cell, 3, box_.left - 1.0, py, ex, py, 0.2)
        else:
            ex, ey = right_columns, py
            right_columns += TRACK
            wire(cell, level, px, py, box_.right + 1.0, py, 0.3)
            via_stack(cell, box_.right + 1.0, py, level, 3)
            wire(cell, 3, box_.right + 1.0, py, ex, py, 0.2)
        sheet.pin_below(net, ex, ey, 3)


def ota_margins(ota_cell):
    """Room left of and below the OTA for its escape columns and rows."""
    ports = find_ports(ota_cell)
    count = {edge: sum(1 for port in ports.values() if port[3] == edge) for edge in ("left", "bottom")}
    return count["left"] * TRACK + 3.0, count["bottom"] * TRACK + 3.0


# INTEGRATOR

INTEGRATOR1_PORTS = ["INP", "INN", "VREFP", "VREFN", "OUTP", "OUTN", "P1", "P1B", "P1D", "P1DB",
                     "P2", "P2B", "P2D", "P2DB", "V", "VB", "CAL", "RST", "VCMI", "VOCM", "IREF",
                     "VDD", "VSS"]


def draw_integrator1(layout, ota_cell):
    """Cell integrator1 of circuits/integrator1.spice around a drawn OTA cell."""
    circuits = read_netlist(os.path.join(ROOT, "circuits", "integrator1.spice"))
    devices = expand(circuits, "integrator1", leaves={"ota", "bootswitch"})
    caps = [device for device in devices if device[2] == "cap_cmim"]
    counts = {}
    for _, nets, _, _ in caps:
        counts[tuple(nets)] = counts.get(tuple(nets), 0) + 1
    if sum(counts.values()) != ARRAY_ROWS * ARRAY_COLUMNS:
        raise RuntimeError(f"{sum(counts.values())} capacitor units do not fill the array")
    ota = next(device for device in devices if device[2] == "ota")
    switches = [device for device in devices if device[2] == "bootswitch"]
    others = [device for device in devices if device[2] not in ("cap_cmim", "ota", "bootswitch")]

    # the switches on the high-impedance nets sit nearest the risers at the left end of the bus
    quiet = {net for net in SIDE_P + SIDE_N if net[:-1] in ("X", "S", "F", "K")}
    others.sort(key=lambda device: 0 if quiet & set(device[1]) else 1 if set(SIDE_P + SIDE_N) & set(device[1]) else 2)

    cell = layout.create_cell("integrator1")
    sheet = Sheet(cell, spaced=quiet)
    boot_cell, boot_pins, boot_bottom = draw_bootswitch(layout)

    # capacitor array and OTA below the bus
    array_right, array_top = draw_array(sheet, counts, 0.0, 0.0)
    left_margin, bottom_margin = ota_margins(ota_cell)
    ota_box = ota_cell.dbbox()
    ota_x = array_right + left_margin - ota_box.left
    ota_y = bottom_margin - ota_box.bottom
    ota_ports = read_netlist(os.path.join(ROOT, "circuits", "ota.spice"))["ota"][0]
    if sorted(ota_ports) != sorted(OTA_PORTS):
        raise RuntimeError("the ota subcircuit's ports differ from the labels looked for")
    connect_ota(sheet, ota_cell, ota_x, ota_y, dict(zip(ota_ports, ota[1])))
    lower_top = max(array_top, ota_y + ota_box.top + 1.5)

    # switches and gates above the bus
    upper = set(INTEGRATOR1_PORTS) | {net for device in switches + others for net in device[1]}
    lower = {net for device in caps + [ota] for net in device[1]}
    bus_height = sum(sheet.track(net)[1] for nets in (upper, lower) for net in nets) + 2 * TRACK
    bus_top = lower_top + 3.0 + bus_height
    row_y = bus_top + 3.0

    def switch_handler(name, nets):
        def handler(x):
            outline = boot_cell.dbbox()
            origin_x = x - outline.left
            origin_y = row_y - boot_bottom - 0.5
            place(cell, boot_cell, origin_x, origin_y)
            for port, net in zip(boot_pins, nets):  # pins keep the subcircuit's port order
                sheet.pin_above(net, origin_x + boot_pins[port], origin_y + boot_bottom)
            return Slot(x, origin_x + outline.right, origin_y + outline.top)
        return handler

    handlers = {name: switch_handler(name, nets) for name, nets, _, _ in switches}
    draw_devices(sheet, switches[:1] + others + switches[1:], 0.0, row_y, handlers)
    # bus order: the P side, VSS, the shared nets, VDD, then the N side in mirror order, so that
    # no track of one side runs beside a track of the other
    side_p = ["INP"] + SIDE_P
    side_n = ["INN"] + SIDE_N
    every = dict.fromkeys(INTEGRATOR1_PORTS + [net for device in devices for net in device[1]])
    shared = [net for net in every if net not in side_p + side_n + ["VDD", "VSS"]]
    order = side_p + ["VSS"] + shared + ["VDD"] + side_n[::-1]
    bottom = sheet.draw(bus_top, order, left=-2.0, labelled=INTEGRATOR1_PORTS, mirror=True)
    if bottom < lower_top + 1.0:
        raise RuntimeError("the bus runs into the array")

    # port labels at the left end of their tracks
    for port in INTEGRATOR1_PORTS:
        y_track, _ = sheet.tracks[port]
        label(cell, 2, port, sheet.left, y_track)
    return cell


# OUTPUT

def write_picture(gds, path, outline):
    """A small plan of the cell, rendered without a display in the kit's colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, max(200, round(800 * outline.height() / outline.width())))


def write_cell(cell):
    """The cell and everything below it, its plan and its area."""
    gds = os.path.join(ROOT, "build", "layout", f"{cell.name}.gds")
    cell.write(gds)
    outline = cell.dbbox()
    write_picture(gds, os.path.join(ROOT, "doc", f"layout_{cell.name}.png"), outline)
    print(f"{cell.name}: {outline.width():.2f} x {outline.height():.2f} um, area {outline.width() * outline.height():.0f} um^2")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    ota = draw_ota(layout)
    integrator1 = draw_integrator1(layout, ota)

    os.makedirs(os.path.join(ROOT, "build", "layout"), exist_ok=True)
    write_cell(ota)
    write_cell(integrator1)


if __name__ == "__main__":
    main()
