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

from renda.netlist import flatten, microns, read_netlist  # noqa: E402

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


# BLOCKS

class Block:
    """Devices of one cell, the Metal3 pins they leave and the vertical wires drawn to tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = []
        self.verticals = []  # net, level, x, low, high

    def pin_above(self, net, x, y):
        self.pins.append((net, x, y))

    def clear(self, net, level, x, low, high):
        """Whether a vertical fits, apart from other nets and from its own net's vias."""
        return all(other_level != level or abs(x - x_other) >= (0.599 if other == net else 0.699)
                   or not (low < other_high + 0.5 and other_low < high + 0.5)
                   for other, other_level, x_other, other_low, other_high in self.verticals)

    def vertical(self, net, level, x, y1, y2, draw=True):
        low, high = min(y1, y2), max(y1, y2)
        for other, other_level, x_other, other_low, other_high in self.verticals:
            if other != net and other_level == level and abs(x - x_other) < 0.699 and low < other_high + 0.5 and other_low < high + 0.5:
                raise RuntimeError(f"{net} and {other} meet on Metal{level} at x {x:.2f}")
        self.verticals.append((net, level, x, low, high))
        if draw:
            wire(self.cell, level, x, y1, x, y2)


class Channel:
    """Metal2 tracks stacked upward from y_bottom in the order given."""

    def __init__(self, block, y_bottom, nets):
        self.block = block
        self.tracks = {}
        y = y_bottom
        for net in nets:
            width = SUPPLY_WIDTH if net in SUPPLY else 0.4
            y += width / 2 + 0.25
            self.tracks[net] = (snap(y), width)
            y += width / 2 + 0.25
        self.bottom, self.top = y_bottom, y
        self.reach = {}

    def join(self, net, x, y, level=3):
        """A vertical from a pin at (x, y) to the net's track."""
        if net not in self.tracks:
            raise RuntimeError(f"{net} has no track here")
        track, _ = self.tracks[net]
        self.block.vertical(net.rstrip("^"), level, x, y, track)
        if level == 4:  # the via's Metal3 pad
            self.block.vertical(net.rstrip("^"), 3, x, track - 0.25, track + 0.25, draw=False)
        via_stack(self.block.cell, x, track, 2, level)
        self.reach.setdefault(net, []).append(x)

    def draw(self, spans=None):
        for net, (track, width) in self.tracks.items():
            xs = self.reach.get(net, []) + list((spans or {}).get(net, ()))
            if xs:
                box(self.block.cell, METAL[2], min(xs) - 0.3, track - width / 2, max(xs) + 0.3, track + width / 2)


# SMALL CELLS

LEAF_TRACKS = {  # bottom up
    "integrator1_inv": ["VSS", "A", "Y", "VDD"],
    "integrator1_nand": ["VSS", "MID", "A", "B", "Y", "VDD"],
    "bootswitch": ["OUT", "IN", "VDD", "GATE", "BOT", "TOP", "MID", "PGATE", "HOLD", "CK", "CKB", "VSS"],
}
LEAF_ORDER = {
    "integrator1_inv": ["xmn", "xmp"],
    "integrator1_nand": ["xmnb", "xmna", "xmpa", "xmpb"],
    "bootswitch": ["xcb"],
}
LEAF_UPPER = {"bootswitch": ["xmchg", "xmpass", "xmpu", "xmpd", "xmbot", "xmholdn", "xmholdp", "xmoff"]}  # above the channel
ISOLATED = {"bootswitch": [["xmsw", "xmin"], ["xmcas"]]}  # NMOS on their own p-wells, drawn first


def draw_leaf(layout, name, path):
    """A gate or the bootstrapped switch: devices in a row under its own channel, and each port
    leaving the top edge on Metal4. Returns the cell and the x of each port."""
    ports, elements = read_netlist(os.path.join(ROOT, "circuits", path))[name]
    devices = {element[0]: element for element in elements}
    cell = layout.create_cell(name)
    block = Block(cell)
    x, tops = 0.0, []
    for group in ISOLATED.get(name, []):
        members = [(devices[item][2], microns(devices[item][3]["w"]), microns(devices[item][3]["l"]),
                    int(devices[item][3].get("ng", 1)), devices[item][1]) for item in group]
        slot = draw_isolated(block, members, x, 0.0)
        tops.append(slot.top)
        x = slot.right + 2.0  # nBuLay spacing
    slots = draw_devices(block, [devices[item] for item in LEAF_ORDER[name]], x, 0.0)
    drawn = sum(ISOLATED.get(name, []), []) + LEAF_ORDER[name] + LEAF_UPPER.get(name, [])
    if sorted(drawn) != sorted(devices):
        raise RuntimeError(f"{name}: drawn {sorted(drawn)}, schematic {sorted(devices)}")

    channel = Channel(block, max(tops + [slot.top for slot in slots]) + 0.5, LEAF_TRACKS[name])
    for net, px, py in block.pins:
        channel.join(net, px, py)
    block.pins = []
    upper = [devices[item] for item in LEAF_UPPER.get(name, [])]
    if upper:
        shift = upper_shift(block, channel, upper)
        slots += draw_devices(block, upper, shift, channel.top + 1.5)
    for net, px, py in block.pins:  # down on Metal4, over the lower row's risers
        via_stack(cell, px, py, 3, 4)
        channel.join(net, px, py, 4)
    exits, top = {}, max([channel.top] + [slot.top for slot in slots])
    for port in ports:
        x, track = snap(slots[0].left + 0.3), channel.tracks[port][0]
        while not (block.clear(port, 4, x, track, top) and block.clear(port, 3, x, track - 0.25, track + 0.25)):
            x = snap(x + 0.1)
        exits[port] = x
        channel.join(port, exits[port], top, 4)
    channel.draw()
    return cell, exits


def upper_shift(block, channel, devices):
    """The first x from 0 at which a row drawn above the channel lands its via pads clear of the
    risers from below, and its own net's risers far enough that no two vias overlap in part. The row
    is drawn once in a scratch layout to find its pins."""
    layout = db.Layout()
    scratch = Block(layout.create_cell("scratch"))
    draw_devices(scratch, devices, 0.0, 0.0)
    for step in range(400):
        shift = step * 0.1
        if all(abs(x + shift - x_other) >= (0.599 if other == net else 0.699)
               or not low < channel.tracks[net][0] + 0.75 or not channel.tracks[net][0] - 0.75 < high
               for net, x, _ in scratch.pins for other, _, x_other, low, high in block.verticals):
            return shift
    raise RuntimeError("no room for the upper row")


# DEVICES

class Slot:
    def __init__(self, left, right, top):
        self.left, self.right, self.top = left, right, top


def draw_mos(block, model, w, l, ng, nets, x, y):
    """A MOS with its left active edge at x and its bottom at y; its pins leave on Metal3.

    The gate is contacted left of the channel, the drains are joined on Metal2 above and the
    sources on Metal1 below, so the three pins sit on their own columns."""
    cell = block.cell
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
    block.pin_above(gate, gate_x, gate_y)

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
    block.pin_above(drain, drain_x, drain_y)

    # sources
    source_y = y - 0.55
    source_x = right + 1.8
    for left_edge, right_edge in strips[0::2]:
        box(cell, METAL[1], x + left_edge, source_y, x + right_edge, y + 0.1)
    wire(cell, 1, x + strips[0][0] + 0.08, source_y, source_x, source_y)
    via_stack(cell, source_x, source_y, 1, 3)
    block.pin_above(source, source_x, source_y)

    end = draw_body_tap(block, kind, bulk, right + 2.6, y)
    if kind == "pmos":
        box(cell, NWELL, x + active.left - 1.2, y - 1.0, end + 0.1, y + width + 0.9)
    return Slot(x + active.left - 1.0, end, drain_y + 0.3)


def draw_body_tap(block, kind, net, x, y):
    name = "ntap1" if kind == "pmos" else "ptap1"
    place(block.cell, pcell(block.cell.layout(), name, {"w": "1u", "l": "1u"}), x, y)
    via_stack(block.cell, x + 0.5, y + 0.5, 1, 3)
    block.pin_above(net, x + 0.5, y + 0.5)
    return x + 1.24


def draw_rppd(block, w, l, nets, x, y):
    cell = block.cell
    place(cell, pcell(cell.layout(), "rppd", {"w": size(w), "l": size(l), "Calculate": "w&l"}), x, y)
    bottom_y = y - 0.28
    top_y = y + l + 0.28
    via_stack(cell, x + w / 2, bottom_y, 1, 3)
    block.pin_above(nets[0], x + w / 2, bottom_y)
    box(cell, METAL[1], x + 0.02, top_y - 0.15, x + w + 1.6, top_y + 0.15)
    via_stack(cell, x + w + 1.4, top_y, 1, 3)
    block.pin_above(nets[1], x + w + 1.4, top_y)
    return Slot(x - 0.3, x + w + 1.8, top_y + 0.3)


def draw_cap(block, nets, x, y):
    """One cap_cmim unit with both plates brought down below it as Metal3 pins."""
    cell = block.cell
    place(cell, pcell(cell.layout(), "cmim", {"w": size(UNIT), "l": size(UNIT)}), x, y)
    top, bottom = nets
    box(cell, METAL[5], x + 1.0, y - 2.0, x + 2.0, y)
    via_stack(cell, x + 1.5, y - 1.6, 3, 5)
    block.pin_above(bottom, x + 1.5, y - 1.6)
    box(cell, METAL[6], x + 5.2, y - 3.6, x + 7.0, y + 1.0)
    via_stack(cell, x + 6.1, y - 2.7, 3, 6)
    block.pin_above(top, x + 6.1, y - 2.7)
    return Slot(x - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)


def draw_isolated(block, members, x, y):
    """NMOS in one isolbox: the p-well is the bulk net of the members, the n-ring goes to VDD."""
    cell = block.cell
    cursor = x + 2.5
    tallest = 0.0
    for model, w, l, ng, nets in members:
        slot = draw_mos(block, model, w, l, ng, nets, cursor + 1.0, y)
        cursor = slot.right + GAP
        tallest = max(tallest, slot.top)
    hole_left, hole_bottom = x, y - 2.4
    hole_right, hole_top = cursor + 0.6, tallest + 1.0
    ring = pcell(cell.layout(), "isolbox", {"l": size(round(hole_right - hole_left + 2.1, 2)),
                                            "w": size(round(hole_top - hole_bottom + 2.1, 2)),
                                            "cont_ring": "O"})
    place(cell, ring, hole_left, hole_bottom)
    via_stack(cell, hole_right + 0.54, hole_bottom - 0.54, 1, 3)
    block.pin_above("VDD", hole_right + 0.54, hole_bottom - 0.54)
    return Slot(hole_left - 1.05, hole_right + 1.05, hole_top + 1.05)


def draw_devices(block, devices, x, y):
    """Devices left to right from x with their bottoms at y; returns the slots."""
    slots = []
    for name, nets, model, values in devices:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            slot = draw_mos(block, model, microns(values["w"]), microns(values["l"]),
                            int(values.get("ng", 1)), nets, x + 1.0, y)
        elif model == "rppd":
            slot = draw_rppd(block, microns(values["w"]), microns(values["l"]), nets, x + 0.5, y)
        elif model == "cap_cmim":
            slot = draw_cap(block, nets, x + 1.0, y + 4.0)
        else:
            raise RuntimeError(f"no drawing for {name} ({model})")
        slots.append(slot)
        x = slot.right + GAP
    return slots


# CAPACITOR ARRAY

UNIT = 11.5
UNIT_PITCH = 14.0
EXIT_PITCH = 16.0  # from the lower dummy row to row 0, room for the plates' exits
AXIS_GAP = 8.25  # from the axis to column 0; the axis column of dummies sits between the halves
COLUMNS = ["Coff", "Cls", "Cf", "Cf", "Cs", "Cf", "Cf"]  # from the axis outward
ROWS = 6
PLATES = {"Coff": ("XP", "SP"), "Cls": ("KP", "LP"), "Cf": ("FP", "OUTP"), "Cs": ("SP", "BP")}  # top, bottom
EXITS = [(0, "top"), (0, "bottom"), (1, "top"), (1, "bottom"), (3, "top"), (3, "bottom"), (4, "top"), (4, "bottom")]


def unit_group(column, row):
    # Cs takes rows 0 to 4 of the middle column, so one Cf unit above it joins the Cf columns
    return "Cf" if COLUMNS[column] == "Cs" and row == ROWS - 1 else COLUMNS[column]


def draw_half_array(cell, counts, y0):
    """One half's units, columns outward from the axis and rows up from y0 (row 0's bottom).
    Same-net neighbours are bridged on TopMetal1 and Metal5; returns the exits on Metal4 and the top."""
    unit = pcell(cell.layout(), "cmim", {"w": size(UNIT), "l": size(UNIT)})
    drawn = {}
    for column in range(len(COLUMNS)):
        for row in range(ROWS):
            drawn[unit_group(column, row)] = drawn.get(unit_group(column, row), 0) + 1
    if drawn != counts:
        raise RuntimeError(f"array plan {drawn} against schematic {counts}")

    # grid: row -1 and row ROWS and the last column are dummies
    xs = [AXIS_GAP + UNIT_PITCH * column for column in range(len(COLUMNS) + 1)]
    ys = [y0 - EXIT_PITCH] + [y0 + UNIT_PITCH * row for row in range(ROWS + 1)]
    grid = {}
    for column, x in enumerate(xs):
        for row, y in zip(range(-1, ROWS + 1), ys):
            dummy = column == len(COLUMNS) or row in (-1, ROWS)
            grid[(column, row)] = ("VSS", "VSS") if dummy else PLATES[unit_group(column, row)]
            place(cell, unit, x, y)

    # bridges
    for (column, row), (top, bottom) in grid.items():
        x, y = xs[column], ys[row + 1]
        right, upper = grid.get((column + 1, row)), grid.get((column, row + 1))
        # top-plate bridges sit low in a gap and bottom-plate bridges high, so that no bridge of
        # one plate runs over a bridge of the other
        if right and right[0] == top:
            box(cell, METAL[6], x + UNIT - 1.0, y + 1.0, x + UNIT_PITCH + 1.0, y + 3.0)
        if right and right[1] == bottom:
            box(cell, METAL[5], x + UNIT, y + 8.5, x + UNIT_PITCH, y + 10.5)
        if upper and upper[0] == top:
            box(cell, METAL[6], x + 1.0, y + UNIT - 1.0, x + 3.0, ys[row + 2] + 1.0)
        if upper and upper[1] == bottom:
            box(cell, METAL[5], x + 8.5, y + UNIT, x + 10.5, ys[row + 2])
        if top == "VSS" and right and right[0] == "VSS":
            box(cell, METAL[5], x + UNIT, y + 1.0, x + UNIT_PITCH, y + 3.0)
            via_stack(cell, x + UNIT + 1.25, y + 2.0, 5, 6)

    # bridges to the axis column, drawn by the cell above
    for y in (ys[0], ys[-1]):
        box(cell, METAL[6], 4.0, y + 1.0, xs[0] + 1.0, y + 3.0)
        box(cell, METAL[5], 4.0, y + 8.5, xs[0], y + 10.5)

    # exits below row 0, each plate at its own x
    exits = []
    for column, plate in EXITS:
        top, bottom = grid[(column, 0)]
        if plate == "top":
            x = xs[column] + 2.0
            box(cell, METAL[6], x - 1.0, y0 - 2.6, x + 1.0, y0 + 1.0)
            via_stack(cell, x, y0 - 1.9, 4, 6)
            exits.append((top, x, y0 - 1.9))
        else:
            x = xs[column] + 9.5
            box(cell, METAL[5], x - 0.5, y0 - 2.3, x + 0.5, y0)
            via_stack(cell, x, y0 - 1.9, 4, 5)
            exits.append((bottom, x, y0 - 1.9))
    corner = xs[-1] + UNIT - 2.0
    box(cell, METAL[5], corner - 0.5, ys[0] - 2.3, corner + 0.5, ys[0])
    via_stack(cell, corner, ys[0] - 1.9, 4, 5)
    exits.append(("VSS", corner, ys[0] - 1.9))
    return exits, ys[0], ys[-1] + UNIT + 0.6


# OTA PORTS

TOP_PINS = ["INP", "INN", "OUTN", "OUTP"]


def find_ports(ota_cell):
    """Every port label of the OTA: name to a list of (x, y, metal level)."""
    layout = ota_cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LEVEL_OF or info.datatype != LABEL:
            continue
        for shape in ota_cell.shapes(index).each():
            if shape.is_text() and shape.text_string in OTA_PORTS:
                point = shape.dtext.trans.disp
                found.setdefault(shape.text_string, []).append((point.x, point.y, LEVEL_OF[info.layer]))
    missing = [port for port in OTA_PORTS if port not in found]
    if missing:
        raise RuntimeError(f"ota cell has no label for {' '.join(missing)}")
    outline = ota_cell.dbbox()
    for port in TOP_PINS:
        x, y, _ = found[port][0]
        if abs(y - outline.top) > 0.01:
            raise RuntimeError(f"ota port {port} is not on the top edge")
    return found


# INTEGRATOR

# channel C, between the switch rows, bottom up; A and B nets cross the axis in pairs
# Row 1 reaches only the tracks above row 2's, so that no two pins meet; nets of both rows have a
# second track, marked ^, joined to the first where the OTA's straps or outputs come up.
CHANNEL_C = ["CAL", "CALB", "P1D", "P1DB", "P2DB", "IN", "SAMP", "SAMPB", "P2D", "VA", "VC", "DPHB", "DPLB",
             "DPL", "VREFN", "VREFP", "SHORT", "SHORTB", "BX", "BP", "OX", "RSTB", "VSS", "OUTP", "RST", "VDD",
             "OUTP^", "VSS^", "RST^", "VDD^", "P2B", "P2", "P1B", "P1", "VOCM", "VCMI", "LP"]
CHANNEL_U = ["FP", "SP", "KP", "XP"]  # quiet nets, next to the array
CROSSING = [("BP", "BX"), ("OUTP", "OX"), ("VA", "VC")]  # side N takes the other track of each pair
SHARED_ONLY = {"CAL", "CALB", "P1D", "P1DB", "P2DB"}
ROW1 = ["xmrxp", "xmkxp", "xmkcp", "xmshp", "xmflp", "xmrfp", "xmlon", "xmlop", "xmlcpn", "xmlcpp"]
ROW2 = ["xmron", "xmrop", "xmcln", "xmclp", "xmdph", "xmdpl"]
SPLIT = {"xmron", "xmrop", "xmcln", "xmclp"}  # shared switches, half a device on each side
ROW3 = [("xbsp", "bootswitch")]
GATES = [("xnd1", "integrator1_nand"), ("xnd2", "integrator1_nand"), ("xid2", "integrator1_inv")]
SHARED = [[("xicb", "integrator1_inv"), ("xns1", "integrator1_nand"), ("xis1", "integrator1_inv")],  # side P
          [("xirb", "integrator1_inv"), ("xns2", "integrator1_nand"), ("xis2", "integrator1_inv")]]
HALF_NETS = {"BN": "BX", "OUTN": "OX", "V": "VA", "VB": "VC", "INP": "IN"}  # side P's names in the half
OTA_JOINED = ["VOCM", "P1", "P1B", "P2", "P2B", "RST", "VDD", "VSS"]
INTEGRATOR1_PORTS = ["INP", "INN", "VREFP", "VREFN", "OUTP", "OUTN", "P1", "P1B", "P1D", "P1DB",
                     "P2", "P2B", "P2D", "P2DB", "V", "VB", "CAL", "RST", "VCMI", "VOCM", "IREF",
                     "VDD", "VSS"]


def place_leaves(cell, rising, leaves, entries, x, y, block=None, flip=False):
    """Gate and switch cells side by side from x, bottoms at y; returns the right end. A flipped
    cell hangs its ports from its bottom edge. With no cell, only the ports are listed. With a
    block, each port's Metal4 exit inside its cell is entered there, so that risers from below are
    checked against it."""
    for nets, name in entries:
        leaf, ports, exits = leaves[name]
        outline = leaf.dbbox()
        origin_x = x - outline.left
        origin_y = y + outline.top if flip else y - outline.bottom
        if cell:
            cell.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(
                db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(snap(origin_x), snap(origin_y)))))
        for port, net in zip(ports, nets):
            rising.append((net, origin_x + exits[port], y if flip else origin_y + outline.top))
            if block:
                block.vertical(net, 4, origin_x + exits[port], y, y + outline.height(), draw=False)
        x = origin_x + outline.right + GAP
    return x


def clear_start(block, leaves, entries, x, sign, low, high, channel=None):
    """Where a group of cells beside x, on the side of the given sign, sends its Metal4 risers from
    low to high clear of the block's Metal3 and Metal4, mirrored for side N. Drops to a channel
    start at their own track. Risers of the same net are kept apart too, because their vias would
    overlap in part."""
    width = place_leaves(None, [], leaves, entries, 0.0, 0.0)
    for step in range(2000):
        start = x + step * 0.1 if sign > 0 else -x - step * 0.1 - width
        spots = []
        place_leaves(None, spots, leaves, entries, start, 0.0)
        if all(level < 3 or abs(x_spot - sign * x_other) >= 0.699
               or not ((channel.tracks[net][0] - 0.75 if channel else low) < other_high + 0.5 and other_low < high + 0.5)
               for net, x_spot, _ in spots for other, level, x_other, other_low, other_high in block.verticals):
            return start
    raise RuntimeError("no clear place for the shared gates")


def halve(values):
    """Sizes of half a shared switch: half the fingers, or half the width of a single finger."""
    values = dict(values)
    ng = int(values.get("ng", 1))
    values["w"] = f"{microns(values['w']) / 2:.4f}u"
    if ng > 1:
        values["ng"] = str(ng // 2)
    return values


def draw_integrator1(layout, ota_cell):
    """Cell integrator1 of circuits/integrator1.spice: two mirrored halves over the OTA."""
    circuits = read_netlist(os.path.join(ROOT, "circuits", "integrator1.spice"))
    devices = {element[0]: element for element in circuits["integrator1"][1]}
    groups = {plates: group for group, plates in PLATES.items()}
    counts, units = {}, 0
    for _, nets, model, _ in devices.values():
        if model == "cap_cmim":
            units += 1
            if tuple(nets) in groups:
                counts[groups[tuple(nets)]] = counts.get(groups[tuple(nets)], 0) + 1
    if units != 2 * sum(counts.values()):
        raise RuntimeError("the two sides differ in capacitor units")
    leaves = {}
    for name, path in (("integrator1_inv", "integrator1.spice"), ("integrator1_nand", "integrator1.spice"),
                       ("bootswitch", "bootswitch.spice")):
        leaf, exits = draw_leaf(layout, name, path)
        leaves[name] = (leaf, read_netlist(os.path.join(ROOT, "circuits", path))[name][0], exits)

    ports = find_ports(ota_cell)
    outline = ota_cell.dbbox()
    ota_top = outline.top
    x_inn, x_outp = ports["INN"][0][0], ports["OUTP"][0][0]
    half = layout.create_cell("integrator1_half")
    block = Block(half)

    # ROW 3, the bootstrapped switch beside the OTA under its straps where there is room
    rising = []
    entries = [([HALF_NETS.get(net, net) for net in devices[instance][1]], name) for instance, name in ROW3]
    straps = [(y, (SUPPLY_WIDTH if port in SUPPLY else 0.4) / 2)
              for port, places in ports.items() if port not in TOP_PINS for _, y, _ in places]
    strap_bottom, strap_top = min(y - reach for y, reach in straps), max(y + reach for y, reach in straps)
    if strap_bottom - 6.0 > max(leaves[name][0].dbbox().height() for _, name in ROW3):
        row3_end = place_leaves(half, rising, leaves, entries, outline.right + 3.0, 3.0)
        # the exits hop over the OTA's straps on Metal5, because the straps may be on Metal4
        for index, (net, x, y) in enumerate(rising):
            via_stack(half, x, y, 4, 5)
            wire(half, 5, x, y, x, strap_top + 1.0)
            via_stack(half, x, strap_top + 1.0, 4, 5)
            rising[index] = (net, x, strap_top + 1.0)
    else:
        row3_end = place_leaves(half, rising, leaves, entries, x_outp + 3.0, ota_top + 4.0)
    row3_top = max(y for _, _, y in rising)
    row2_y = max(row3_top, ota_top) + 3.0

    # ROW 2, switches at B and at the outputs
    row2 = []
    for instance in ROW2:
        _, nets, model, values = devices[instance]
        row2.append((instance, [HALF_NETS.get(net, net) for net in nets], model,
                     halve(values) if instance in SPLIT else values))
    row2_slots = draw_devices(block, row2, 3.0, row2_y)
    row2_pins, block.pins = block.pins, []
    entries = [([HALF_NETS.get(net, net) for net in devices[instance][1]], name) for instance, name in GATES]
    for net, x, y in rising:
        block.vertical(net, 4, x, y, row2_y + 20.0, draw=False)
    start = clear_start(block, leaves, entries, row2_slots[-1].right + GAP, 1, row2_y - 2.0, row2_y + 20.0)
    row2_end = place_leaves(half, rising, leaves, entries, start, row2_y - 2.0, block)
    row2_top = max([slot.top for slot in row2_slots] + [y for _, _, y in rising])

    # CHANNEL C, ROW 1, CHANNEL U and the array
    channel_c = Channel(block, row2_top + 0.5, CHANNEL_C)
    row1_slots = draw_devices(block, [devices[item] for item in ROW1], 3.0, channel_c.top + 2.0)
    channel_u = Channel(block, max(slot.top for slot in row1_slots) + 0.5, CHANNEL_U)
    exits, array_bottom, array_top = draw_half_array(half, counts, channel_u.top + 2.6 + EXIT_PITCH)

    def channel_of(net):
        return channel_u if net in channel_u.tracks else channel_c

    def upper(net):
        return net + "^" if net + "^" in channel_c.tracks else net

    for net, x, y in row2_pins:
        channel_c.join(net, x, y)
    for net, x, y in block.pins:
        channel_of(net).join(upper(net), x, y)
    for net, x, y in rising:
        channel_c.join(net, x, y, 4)
    for net, x, y in exits:
        channel_of(net).join(upper(net), x, y, 4)

    # OTA inputs and outputs straight up on Metal4
    for net, x in (("XP", x_inn), ("OUTP", x_outp)):
        via_stack(half, x, ota_top - 0.3, 3, 4)
        channel_of(net).join(net, x, ota_top - 0.3, 4)
    channel_c.join("OUTP^", x_outp, channel_c.tracks["OUTP"][0], 4)

    # shared gates hung beside row 1, outside the quiet tracks, their drops clear of the half's
    shared = []
    row1_y = channel_c.top + 2.0
    beside = max([slot.right for slot in row1_slots] + sum(channel_u.reach.values(), [])) + 4.0
    for order in (SHARED, SHARED[::-1]):  # the narrower of the two assignments to the sides
        placed = []
        for sign, side in zip((1, -1), order):
            entries = [(devices[instance][1], name) for instance, name in side]
            height = max(leaves[name][0].dbbox().height() for _, name in side)
            start = clear_start(block, leaves, entries, beside, sign, channel_c.bottom, row1_y + height, channel_c)
            placed.append((entries, start, abs(place_leaves(None, [], leaves, entries, start, 0.0) - GAP if sign > 0 else start)))
        if not shared or max(end for _, _, end in placed) < max(end for _, _, end in shared):
            shared = placed

    # OTA straps, each joined to channel C once, beyond every row
    column = max([row2_end, row3_end, outline.right] + [end for _, _, end in shared]) + 2.0
    for port in OTA_JOINED:
        _, y, level = ports[port][0]
        x_join = column + OTA_JOINED.index(port)
        via_stack(half, x_join, y, level, 3)
        channel_c.join(port, x_join, y)
        if upper(port) != port:
            channel_c.join(upper(port), x_join, channel_c.tracks[port][0])

    # straps continued to the edge
    edge = max(column + len(OTA_JOINED) + 2.0, AXIS_GAP + UNIT_PITCH * len(COLUMNS) + UNIT + 1.0)
    for port, places in ports.items():
        if port not in TOP_PINS and port not in ("RBP", "RBN"):
            width = SUPPLY_WIDTH if port in SUPPLY else 0.4
            for _, y, level in places:
                box(half, METAL[level], outline.right - 0.1, y - width / 2, edge, y + width / 2)
    spans = {net: (0.0, edge) for net in CHANNEL_C if net not in SHARED_ONLY}
    for net in ("DPHB", "DPLB", "DPL", "LP", "BP", "BX", "OUTP", "OUTP^", "OX"):
        spans[net] = (2.0,) if net in sum(CROSSING, ()) else ()
    spans.update({"VA": (2.0, edge), "VC": (2.0, edge), "IN": (edge,)})
    channel_c.draw(spans)
    channel_u.draw()

    # TOP CELL
    cell = layout.create_cell("integrator1")
    place(cell, ota_cell, 0.0, 0.0)
    place(cell, half, 0.0, 0.0)
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))

    # axis column of dummies
    unit = pcell(layout, "cmim", {"w": size(UNIT), "l": size(UNIT)})
    ys = [array_bottom] + [array_bottom + EXIT_PITCH + UNIT_PITCH * row for row in range(ROWS + 1)]
    for y in ys:
        place(cell, unit, -UNIT / 2, y)
    for lower, upper in zip(ys, ys[1:]):
        box(cell, METAL[6], -4.75, lower + UNIT - 1.0, -2.75, upper + 1.0)
        box(cell, METAL[5], 2.75, lower + UNIT, 4.75, upper)

    # crossings at the axis: side P's own net goes over on Metal4, side N's under on Metal2
    for own, borrowed in CROSSING:
        y_own, y_borrowed = channel_c.tracks[own][0], channel_c.tracks[borrowed][0]
        for sign in (1, -1):
            wire(cell, 2, sign * 1.0, y_own, sign * 2.0, y_own)
            via_stack(cell, sign * 1.0, y_own, 2, 3)
            wire(cell, 3, sign * 1.0, y_own, sign * 1.0, y_borrowed)
        via_stack(cell, 1.0, y_borrowed, 3, 4)
        wire(cell, 4, 1.0, y_borrowed, -2.0, y_borrowed)
        via_stack(cell, -2.0, y_borrowed, 2, 4)
        via_stack(cell, -1.0, y_borrowed, 2, 3)
        wire(cell, 2, -1.0, y_borrowed, 2.0, y_borrowed)

    # shared gates
    top = Block(cell)
    shared_channel = Channel(top, channel_c.bottom, CHANNEL_C)
    rising = []
    for entries, start, _ in shared:
        place_leaves(cell, rising, leaves, entries, start, row1_y, flip=True)
    for net, x, y in rising:
        shared_channel.join(net, x, y, 4)

    # bias resistors left of side N, each pin dropped to its own strap
    for index, instance in enumerate(("xrbp", "xrbn")):
        _, nets, _, values = devices[instance]
        length = microns(values["l"])
        y_middle = ports[nets[0] if instance == "xrbn" else nets[1]][0][1]
        draw_rppd(top, microns(values["w"]), length, nets[:2], -edge - 4.0 - 5.0 * index, y_middle - length / 2)
    for net, x, y in top.pins:
        _, y_strap, level = ports[net][0]
        end = outline.left + 0.1 if net in ("RBP", "RBN") else -edge
        box(cell, METAL[level], x - 0.3, y_strap - 0.2, end, y_strap + 0.2)
        via_stack(cell, x, y_strap, level, 3)
        top.vertical(net, 3, x, y, y_strap)
    shared_channel.draw()

    # PORTS
    for port in INTEGRATOR1_PORTS:
        if port in ports and port not in TOP_PINS:
            _, y, level = ports[port][0]
            label(cell, level, port, -edge + 0.2, y)
    for port, net in (("VCMI", "VCMI"), ("VREFP", "VREFP"), ("VREFN", "VREFN"), ("P2D", "P2D"),
                      ("V", "VC"), ("VB", "VA"), ("INN", "IN")):
        label(cell, 2, port, -edge + 0.2, channel_c.tracks[net][0])
    label(cell, 2, "INP", edge - 0.2, channel_c.tracks["IN"][0])
    for port in ("CAL", "P1D"):
        label(cell, 2, port, min(shared_channel.reach[port]), channel_c.tracks[port][0])
    for port in ("P1DB", "P2DB"):
        y = channel_c.tracks[port][0]
        box(cell, METAL[2], -edge, y - 0.2, -edge + 2.0, y + 0.2)
        label(cell, 2, port, -edge + 0.2, y)
    label(cell, 4, "OUTP", x_outp, ota_top + 1.0)
    label(cell, 4, "OUTN", -x_outp, ota_top + 1.0)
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
