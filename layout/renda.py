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


# OTA DEVICES

def mos(cell, kind, x, y, finger, length, count, taps, flip=False):
    """A MOS with its active's lower left corner at (x, y); returns its right edge, gate bar height and strips.

    taps gives, strip by strip, the height of the Metal2 strap that strip meets (None for none).
    The gate bar lies below the active, or above it when flipped, and strips reach straps past the
    other end. The bar's Metal1 runs 0.6 um left of the active, where a riser can start."""
    device = pcell(cell.layout(), kind, {"w": size(finger * count), "l": size(length), "ng": count})
    strips = shapes_of(device, METAL[1])
    polys = shapes_of(device, GATPOLY)
    active = shapes_of(device, ACTIV)[0]
    if len(taps) != len(strips):
        raise RuntimeError(f"{kind} with {count} fingers has {len(strips)} strips, {len(taps)} taps given")
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(snap(x), snap(y + finger if flip else y)))
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    put = partial(box_in, cell, trans)

    for strip, tap in zip(strips, taps):
        if tap is None:
            continue
        local = y + finger - tap if flip else tap - y
        if local < 0.3:
            raise RuntimeError(f"strap at {tap} lies on the gate side of a device at {x}, {y}")
        centre = (strip.left + strip.right) / 2
        if local > finger - 0.3:
            put(METAL[1], strip.left, finger - 0.1, strip.right, local + 0.15)
        put(METAL[1], centre - 0.13, local - 0.15, centre + 0.13, local + 0.15)
        put(VIA[1], centre - 0.095, local - 0.095, centre + 0.095, local + 0.095)

    # GATE BAR
    put(GATPOLY, polys[0].left - 0.12, -0.60, polys[-1].right + 0.12, -0.12)
    for poly in polys:
        centre = snap((poly.left + poly.right) / 2)
        put(CONT, centre - 0.08, -0.44, centre + 0.08, -0.28)
    put(METAL[1], -0.6, -0.48, (polys[-1].left + polys[-1].right) / 2 + 0.13, -0.24)
    bar = y + finger + 0.36 if flip else y - 0.36
    return snap(x + active.right), snap(bar), [snap(x + (s.left + s.right) / 2) for s in strips]


def gate_drop(cell, x, bar, strap):
    """Metal1 from a gate bar to a Metal2 strap beside the device."""
    wire(cell, 1, x, bar, x, strap, 0.3)
    via(cell, 1, x, strap)


def riser(cell, x, y1, y2, top):
    """Metal3 from a gate bar at y1 to a strap at y2 on Metal2 or Metal4."""
    via_stack(cell, x, y1, 1, 3)
    wire(cell, 3, x, y1, x, y2, 0.3)
    via_stack(cell, x, y2, 3, top)


def link(cell, x, y1, y2, vias=()):
    """A Metal3 column between Metal2 straps, with a via at each end and at every height in vias."""
    wire(cell, 3, x, y1, x, y2, 0.3)
    for y in (y1, y2) + tuple(vias):
        via_stack(cell, x, y, 2, 3)


def well_tie(cell, x1, y1, x2, y2):
    """An n+ tie drawn by hand, because the kit's ntap1 adds nBuLay, which Magic reads as a deep n-well."""
    box(cell, ACTIV, x1, y1, x2, y2)
    along = x2 - x1 > y2 - y1
    length = (x2 - x1) if along else (y2 - y1)
    for k in range(int((length - 0.3) / 0.36)):
        offset = 0.15 + 0.36 * k
        if along:
            box(cell, CONT, x1 + offset, (y1 + y2) / 2 - 0.08, x1 + offset + 0.16, (y1 + y2) / 2 + 0.08)
        else:
            box(cell, CONT, (x1 + x2) / 2 - 0.08, y1 + offset, (x1 + x2) / 2 + 0.08, y1 + offset + 0.16)
    if along:
        box(cell, METAL[1], x1 + 0.1, (y1 + y2) / 2 - 0.15, x2 - 0.1, (y1 + y2) / 2 + 0.15)
    else:
        box(cell, METAL[1], (x1 + x2) / 2 - 0.15, y1 + 0.1, (x1 + x2) / 2 + 0.15, y2 - 0.1)


class Straps:
    """Metal2 straps, one per net and height, spanning every via put on them."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = {}

    def touch(self, net, y, x, width=0.3):
        left, right, _ = self.spans.get((net, y), (x, x, width))
        self.spans[(net, y)] = (min(left, x), max(right, x), max(width, self.spans.get((net, y), (0, 0, width))[2]))

    def draw(self):
        for (net, y), (left, right, width) in self.spans.items():
            box(self.cell, METAL[2], left - 0.3, y - width / 2, right + 0.3, y + width / 2)


# OTA FLOOR PLAN

OTA_SIGNALS = ["INP", "INN", "OUTP", "OUTN", "VOCM", "P1", "P1B", "P2", "P2B", "RST", "IREF", "RBP", "RBN"]
OTA_PORTS = OTA_SIGNALS + ["VDD", "VSS"]

# heights of the rows and of the channel between the NMOS and PMOS rows
DECAP_X, DECAP_Y, DECAP_GAP = 2.4, 0.6, 2.6  # decoupling MIMs from the axis and the bottom
SINKS = 78.5  # bottom of the sink row, above the capacitors
SMALL = SINKS + 12.6  # bottom of the small NMOS row
CHANNEL = SMALL + 11.3
LOWER = ["VSS", "CMC", "VBN", "VBNC", "a", "b", "c", "d", "e", "T", "VRP", "OUT"]  # reached by NMOS strips
UPPER = ["a'", "b'", "c'", "d'", "e'", "VBP", "VBPC", "VRN", "F", "VDD"]  # reached by PMOS strips
SLOT = {name: round(CHANNEL + 0.7 * k, 3) for k, name in enumerate(LOWER + UPPER)}
PMOS_TOP = round(SLOT["VDD"] + 10.5, 3)  # top of the small PMOS row, which is drawn upside down
MAIN = round(PMOS_TOP + 3.85, 3)  # bottom of the top source row
MAIN_TOP = MAIN + 10.0
TOP = MAIN_TOP + 2.3
BIAS_EDGE = 12.3  # the bias block takes |x| below this in the small rows

# port straps on Metal4: name, height, width
PORT_STRAPS = [
    ("RBN", SINKS + 2.0, 0.4), ("RBP", SINKS + 4.0, 0.4), ("VSS", SINKS + 8.5, 2.0),
    ("IREF", SMALL + 2.0, 0.4), ("RST", SMALL + 3.5, 0.4), ("P1", SMALL + 5.0, 0.4), ("P2", SMALL + 6.5, 0.4),
    ("P1B", PMOS_TOP - 8.0, 0.4), ("P2B", PMOS_TOP - 6.5, 0.4), ("VOCM", PMOS_TOP - 5.0, 0.4),
    ("VDD", PMOS_TOP + 1.15, 2.0),
]
SHIELDS = [SINKS + 1.0, SINKS + 3.0, SINKS + 5.0]  # VSS on Metal4 around RBN and RBP
PORT_Y = {name: y for name, y, _ in PORT_STRAPS}



def key(cluster, slot):
    """Straps of the small rows: the channel's lettered slots are local to a cluster."""
    return f"{cluster}:{slot}" if slot[0] in "abcde" else slot


def draw_cluster(cell, straps, devices, cluster, items, x, flip):
    """Small devices side by side from x, each with its gate riser 0.45 um left of it.

    items: (device, fingers, strip slots, gate slot); a gate on 'port:NAME' rises to that port's
    Metal4 strap. Returns the right edge and the strip positions of every slot."""
    kind = "pmos" if flip else "nmos"
    pins = {}
    for name, count, slots, gate in items:
        device = devices[name]
        finger, length = device["w"] / device["ng"], device["l"]
        y = PMOS_TOP - finger if flip else SMALL
        right, bar, strips = mos(cell, kind, x, y, finger, length, count, [SLOT[slot] for slot in slots], flip)
        for slot, strip in zip(slots, strips):
            straps.touch(key(cluster, slot), SLOT[slot], strip)
            pins.setdefault(slot, []).append(strip)
        gate_x = snap(x - 0.45)
        pins[name] = [gate_x]
        if gate.startswith("port:"):
            riser(cell, gate_x, bar, PORT_Y[gate[5:]], 4)
        else:
            riser(cell, gate_x, bar, SLOT[gate], 2)
            straps.touch(key(cluster, gate), SLOT[gate], gate_x)
        x = right + 1.05
    return x, pins


def bridge(cell, straps, cluster, x, low, high, vias=()):
    """A Metal3 column joining one net's straps in the lower and upper halves of the channel."""
    link(cell, x, SLOT[low], SLOT[high], [SLOT[slot] for slot in vias])
    for slot in (low, high) + tuple(vias):
        straps.touch(key(cluster, slot), SLOT[slot], x)


def place_cap(cell, side, x, y):
    """A cap_cmim of the given side with its MIM's lower left corner at (x, y)."""
    place(cell, pcell(cell.layout(), "cmim", {"w": size(side), "l": size(side)}), x, y)


def top_plate(cell, x, y1, y2):
    """TopMetal1 from a top plate at y1 to a TopVia1 on a Metal5 island at (x, y2)."""
    box(cell, METAL[6], x - 0.9, min(y1, y2) - 0.9, x + 0.9, max(y1, y2) + 0.9)
    via_stack(cell, x, y2, 5, 6)


# OTA HALF

def draw_ota_half(layout, devices):
    """The right half, x >= 0. Devices here are the P side's own; rows shared by both sides are
    split so that each half holds half of every device, and strap heights carry the nets."""
    cell = layout.create_cell("ota_half")
    straps = Straps(cell)
    n = "xcore.xmain."

    # SINKS
    # Each half holds half of every sink, so one finger of each is split into two 5.3 um ones,
    # drawn at the top of the row where the straps run.
    finger = devices[n + "xmsa1"]["w"] / devices[n + "xmsa1"]["ng"]
    length = devices[n + "xmsa1"]["l"]
    fn, vss, fp = SINKS + 7.1, SINKS + 8.5, SINKS + 9.9
    cmc, vbn = SINKS - 1.0, SINKS - 1.7
    alternate = lambda count: [vss if k % 2 == 0 else (fn if k % 4 == 1 else fp) for k in range(count + 1)]
    # height, fingers, gate, strip taps and the space before the piece, which is wider ahead of
    # the short pieces because their gate bars lie beside the last tall piece's strips
    pieces = [(finger, 12, cmc, alternate(12), 0.6), (finger, 4, vbn, alternate(4), 0.6),
              (finger, 12, cmc, alternate(12), 0.6), (finger / 2, 2, vbn, [fn, vss, fp], 1.0),
              (finger / 2, 2, cmc, [fn, vss, fp], 0.6)]
    x, gaps = 0.0, []
    for height, count, gate, taps, space in pieces:
        x += space
        right, bar, strips = mos(cell, "nmos", x, SINKS + finger - height, height, length, count, taps)
        gate_drop(cell, strips[0] + 0.44, bar, gate)
        for strip, tap in zip(strips, taps):
            straps.touch(("F" if tap != vss else "S") + str(tap), tap, strip, 0.9 if tap == vss else 0.8)
        gaps.append(right + 0.3)
        x = right
    sinks_end = x + 0.6
    for y in (fn, fp):
        straps.touch(f"F{y}", y, 0.3, 0.8)
    tie = SINKS + 11.0

    # SMALL ROWS
    s = "xcmfb."
    x = BIAS_EDGE + 0.35
    columns = [x - 0.35]
    end_n, cmfb_n = draw_cluster(cell, straps, devices, "cmfb", [
        (s + "xmrb2p", 1, ["a", "CMC"], "port:P2"), (s + "xmrb1p", 1, ["a", "VBN"], "port:P1"),
        (s + "xmra1p", 1, ["b", "c"], "port:P1"), (s + "xmra3p", 1, ["b", "OUT"], "port:P2")], x + 0.75, False)
    end_p, cmfb_p = draw_cluster(cell, straps, devices, "cmfb", [
        (s + "xmra2p", 1, ["a'", "b'"], "port:P1B"), (s + "xmra4p", 1, ["a'", "OUT"], "port:P2B")], x + 0.75, True)
    bridge(cell, straps, "cmfb", cmfb_n["b"][1], "b", "a'")
    wire(cell, 3, cmfb_n["c"][0], SLOT["c"], cmfb_n["c"][0], PORT_Y["VOCM"], 0.3)
    for y in (SLOT["c"], SLOT["b'"]):
        via_stack(cell, cmfb_n["c"][0], y, 2, 3)
    via_stack(cell, cmfb_n["c"][0], PORT_Y["VOCM"], 3, 4)
    straps.touch("cmfb:c", SLOT["c"], cmfb_n["c"][0])
    straps.touch("cmfb:b'", SLOT["b'"], cmfb_n["c"][0])
    link(cell, cmfb_n["CMC"][0], cmc, SLOT["CMC"])
    link(cell, cmfb_n["VBN"][0], vbn, SLOT["VBN"])
    rf_x, ra_x = cmfb_n["a"][0], cmfb_n["b"][0]

    b = "xcore.xbp2."
    x = max(end_n, end_p) + 0.35
    columns.append(x - 0.35)
    end_n, xbp_n = draw_cluster(cell, straps, devices, "xbp", [
        (b + "xmt", 2, ["VSS", "e", "VSS"], "VBN"), (b + "xm1", 1, ["e", "a"], "T"), (b + "xm2", 1, ["e", "b"], "VRP"),
        (b + "xml1", 1, ["VSS", "c"], "d"), (b + "xml2", 1, ["VSS", "d"], "d")], x + 0.75, False)
    end_p, xbp_p = draw_cluster(cell, straps, devices, "xbp", [
        (b + "xms1", 2, ["VDD", "a'", "VDD"], "VBP"), (b + "xms2", 2, ["VDD", "b'", "VDD"], "VBP"),
        (b + "xmc1", 1, ["a'", "c'"], "VBPC"), (b + "xmc2", 1, ["b'", "d'"], "VBPC")], x + 0.75, True)
    for low in "abcd":
        bridge(cell, straps, "xbp", xbp_n[low][-1], low, low + "'")

    # OUTPUT STACK
    x = max(end_n, end_p) + 0.35
    columns.append(x - 0.35)
    mc, mpc = devices[n + "xmc2"], devices[n + "xmpc2"]
    f_strap, out_low, out_high, t_strap = SMALL + 2.0, SMALL + 8.0, PMOS_TOP - 9.0, PMOS_TOP - 2.0
    start = x + 0.75
    right_n, bar, strips_n = mos(cell, "nmos", start, SMALL, mc["w"] / mc["ng"], mc["l"], mc["ng"],
                                 [f_strap if k % 2 == 0 else out_low for k in range(mc["ng"] + 1)])
    riser(cell, start - 0.45, bar, SLOT["c"], 2)
    straps.touch("xbn:c", SLOT["c"], start - 0.45)
    right_p, bar, strips_p = mos(cell, "pmos", start, PMOS_TOP - mpc["w"] / mpc["ng"], mpc["w"] / mpc["ng"],
                                 mpc["l"], mpc["ng"], [t_strap if k % 2 == 0 else out_high for k in range(mpc["ng"] + 1)],
                                 flip=True)
    riser(cell, start - 0.45, bar, SLOT["c'"], 2)
    straps.touch("xbp:c'", SLOT["c'"], start - 0.45)
    for k, strip in enumerate(strips_n):
        straps.touch("mc", f_strap if k % 2 == 0 else out_low, strip, 0.4)
    for k, strip in enumerate(strips_p):
        straps.touch("mpc", t_strap if k % 2 == 0 else out_high, strip, 0.4)
    f_x, out_x, t_x = strips_n[2], strips_n[5], strips_p[0]
    cmc_x = DECAP_X + devices["xcore.xbias.xcdn"]["w"] + 1.6 + devices["xcmfb.xccp"]["w"] - 1.0
    for y in (fn, fp):
        straps.touch(f"F{y}", y, f_x, 0.8)
    wire(cell, 3, f_x, fn, f_x, SLOT["F"], 0.3)
    for y in (f_strap, SLOT["F"]):
        via_stack(cell, f_x, y, 2, 3)
    straps.touch("F", SLOT["F"], f_x)
    wire(cell, 3, out_x, out_low, out_x, out_high, 0.3)
    for y in (out_low, SLOT["OUT"], out_high):
        via_stack(cell, out_x, y, 2, 3)
    straps.touch("OUT", SLOT["OUT"], out_x)
    box(cell, METAL[3], out_x - 0.5, out_high - 0.15, out_x + 0.5, TOP)
    wire(cell, 3, t_x, SLOT["T"], t_x, MAIN + 7.3, 0.3)
    box(cell, METAL[3], t_x - 0.15, MAIN + 7.3, t_x + 0.15, MAIN + 8.85)
    for y in (SLOT["T"], t_strap):
        via_stack(cell, t_x, y, 2, 3)
    straps.touch("T", SLOT["T"], t_x)

    # booster of the NMOS cascode, with its input pair in a well of its own at the outer end
    b = "xcore.xbn2."
    x = max(right_n, right_p) + 1.4
    columns.append(x - 0.35)
    end_n, xbn_n = draw_cluster(cell, straps, devices, "xbn", [
        (b + "xms1", 1, ["VSS", "a"], "VBN"), (b + "xms2", 1, ["VSS", "b"], "VBN"),
        (b + "xmc1", 1, ["a", "c"], "VBNC"), (b + "xmc2", 1, ["b", "d"], "VBNC")], x + 0.75, False)
    end_p, xbn_p = draw_cluster(cell, straps, devices, "xbn", [
        (b + "xmt", 1, ["VDD", "e'"], "VBP"), (b + "xml1", 1, ["VDD", "c'"], "d'"),
        (b + "xml2", 1, ["VDD", "d'"], "d'")], x + 0.75, True)
    well_left = end_p + 1.8
    end_p, xbn_pair = draw_cluster(cell, straps, devices, "xbn", [
        (b + "xm1", 1, ["e'", "a'"], "F"), (b + "xm2", 1, ["e'", "b'"], "VRN")], well_left + 1.2, True)
    tie_x = end_p - 0.3
    well_tie(cell, tie_x - 0.2, PMOS_TOP - 3.7, tie_x + 0.2, PMOS_TOP - 0.3)
    wire(cell, 1, tie_x, PMOS_TOP - 3.5, tie_x, SLOT["e'"], 0.3)
    via(cell, 1, tie_x, SLOT["e'"])
    straps.touch("xbn:e'", SLOT["e'"], tie_x)
    well_right = tie_x + 0.55
    box(cell, NWELL, well_left, PMOS_TOP - 4.31, well_right, PMOS_TOP + 0.31)
    for low in "abcd":
        bridge(cell, straps, "xbn", xbn_n[low][-1], low, low + "'")
    rows_end = max(end_n, well_right) + 0.5
    columns.append(rows_end)

    # SUBSTRATE TIES
    # A tie row between the NMOS rows, joined to the sinks' VSS strap and the shields of RBN and
    # RBP in every gap between sink pieces that no column crosses.
    place(cell, pcell(layout, "ptap1", {"w": size(snap(rows_end)), "l": "0.6u"}), 0.0, tie)
    taken = [cmfb_n["CMC"][0], cmfb_n["VBN"][0], f_x] + columns
    for gap in gaps[:-1]:
        if min(abs(gap - other) for other in taken) < 0.8:
            continue
        via_stack(cell, gap, tie + 0.3, 1, 3)
        via_stack(cell, gap, vss, 2, 4)
        wire(cell, 3, gap, SHIELDS[0], gap, tie + 0.3, 0.3)
        for y in SHIELDS:
            via_stack(cell, gap, y, 3, 4)
    for y in (cmc, vbn):
        box(cell, METAL[2], 0.0, y - 0.15, max(sinks_end, cmc_x + 0.5), y + 0.15)

    # MAIN ROW
    # The input pair reads M1 M2 | M2 M1 across the axis, in a well of its own on the tail.
    m1, mt, mp = devices[n + "xm1"], devices[n + "xmt"], devices[n + "xmp1"]
    tail, fn_top, fp_top, vdd, tn, tp = MAIN + 2.0, MAIN + 3.0, MAIN + 5.8, MAIN + 5.8, MAIN + 7.3, MAIN + 8.7
    inn, inp, vbp = MAIN_TOP + 1.0, MAIN_TOP + 1.7, MAIN_TOP + 1.0
    finger = m1["w"] / m1["ng"]
    right, bar, strips = mos(cell, "pmos", 0.6, MAIN, finger, m1["l"], 2, [tail, fp_top, tail], flip=True)
    gate_drop(cell, strips[0] + 0.44, bar, inn)
    straps.touch("FP", fp_top, 0.3)
    straps.touch("FP", fp_top, strips[1])
    straps.touch("TAIL", tail, strips[0], 0.6)
    straps.touch("TAIL", tail, 0.3, 0.6)
    right, bar, strips = mos(cell, "pmos", right + 0.7, MAIN, finger, m1["l"], 2, [tail, fn_top, tail], flip=True)
    gate_drop(cell, strips[-1] - 0.44, bar, inp)
    straps.touch("FN", fn_top, 0.3)
    straps.touch("FN", fn_top, strips[1])
    straps.touch("FP", fp_top, strips[1])  # as long as FN
    box(cell, METAL[2], 0.0, inn - 0.15, 3.3, inn + 0.15)
    box(cell, METAL[2], 0.0, inp - 0.15, 3.8, inp + 0.15)
    well_tie(cell, right + 0.5, MAIN + 0.5, right + 0.9, MAIN + 9.5)
    via(cell, 1, right + 0.7, tail)
    straps.touch("TAIL", tail, right + 0.7, 0.6)
    tail_well = right + 1.25
    box(cell, NWELL, 0.0, MAIN - 0.31, tail_well, MAIN_TOP + 0.31)

    x = tail_well + 1.8 + 0.31
    vdd_well = tail_well + 1.8
    count = mt["ng"] // 2
    right, bar, strips = mos(cell, "pmos", x, MAIN, mt["w"] / mt["ng"], mt["l"], count,
                             [vdd if k % 2 == 0 else tail for k in range(count + 1)], flip=True)
    gate_drop(cell, strips[0] + 0.34, bar, vbp)
    for k, strip in enumerate(strips):
        straps.touch("VDD" if k % 2 == 0 else "TAIL", vdd if k % 2 == 0 else tail, strip, 0.6)
    finger = mp["w"] / mp["ng"]
    sources = [(finger, 16, [vdd if k % 2 == 0 else (tn if k % 4 == 1 else tp) for k in range(17)]),
               (finger, 2, [tn, vdd, tp]), (finger / 2, 2, [tn, vdd, tp])]
    for height, count, taps in sources:
        right, bar, strips = mos(cell, "pmos", right + 0.7, MAIN_TOP - height, height, mp["l"], count, taps, flip=True)
        gate_drop(cell, strips[0] + 0.34, bar, vbp)
        for strip, tap in zip(strips, taps):
            straps.touch(("VDD", "TN", "TP")[(vdd, tn, tp).index(tap)], tap, strip, 0.6)
    main_end = right
    for net, y in (("TN", tn), ("TP", tp)):
        straps.touch(net, y, 0.3, 0.6)
    box(cell, METAL[2], vdd_well, vbp - 0.15, main_end, vbp + 0.15)

    # WELLS AND TIES OF THE PMOS ROWS
    ntap = PMOS_TOP + 1.15
    well_tie(cell, 0.3, ntap - 0.25, well_left - 2.1, ntap + 0.25)
    box(cell, NWELL, 0.0, SLOT["VDD"] + 0.15, well_left - 1.8, ntap + 0.55)
    box(cell, NWELL, vdd_well, ntap, main_end + 0.31, MAIN_TOP + 0.31)

    # SUPPLY COLUMNS
    # Each gap between clusters carries VSS down to the substrate ties and VDD up to the n-well ties.
    for column in columns[:-1]:
        link(cell, column, tie + 0.3, SLOT["VSS"])
        via_stack(cell, column, tie + 0.3, 1, 2)
        straps.touch("VSS", SLOT["VSS"], column)
        link(cell, column, SLOT["VDD"], ntap)
        via_stack(cell, column, ntap, 1, 4)
        straps.touch("VDD", SLOT["VDD"], column)
    for column in (vdd_well + 1.5, main_end - 1.0):
        link(cell, column, ntap, vdd)
        via_stack(cell, column, ntap, 3, 4)
    vbp_x = columns[1] - 0.6
    link(cell, vbp_x, SLOT["VBP"], vbp)
    straps.touch("VBP", SLOT["VBP"], vbp_x)

    # bias lines run on to the bias block at the axis and to the decoupling capacitors at the edge
    for slot in ("VSS", "CMC", "VBN", "VBNC", "VRP", "VBP", "VBPC", "VRN", "VDD"):
        straps.touch(slot, SLOT[slot], BIAS_EDGE - 0.5)
    for slot, x in (("VBN", rows_end + 2.5), ("VRN", rows_end + 1.0), ("VBP", rows_end + 2.5), ("VRP", rows_end + 1.0)):
        straps.touch(slot, SLOT[slot], x)

    # CMFB CAPACITORS
    # Beside the decoupling capacitors, between their TopMetal1 tabs. Cc takes the output on its
    # top plate and CMC below, Cr takes RA on top and RF below. Their Metal5 runs rise beside the
    # decoupling column and turn inward above it, the farthest one highest, so that none cross.
    cc, cr = devices["xcmfb.xccp"], devices["xcmfb.xcrp"]
    side = devices["xcore.xbias.xcdn"]["w"]
    beside = DECAP_X + side + 1.6
    cc_y = DECAP_Y + side / 2 + 3.15
    cr_y = cc_y + cc["w"] + 2.5
    turns = [DECAP_Y + 2 * side + DECAP_GAP + 1.6 + 1.2 * k for k in range(3)]
    place_cap(cell, cc["w"], beside, cc_y)
    place_cap(cell, cr["w"], beside, cr_y)
    out_rise = beside + cc["w"] + 1.6
    box(cell, METAL[6], beside + cc["w"] - 1.0, cc_y + cc["w"] / 2 - 0.9, out_rise + 0.9, cc_y + cc["w"] / 2 + 0.9)
    via_stack(cell, out_rise, cc_y + cc["w"] / 2, 5, 6)
    box(cell, METAL[5], out_rise - 0.35, cc_y + cc["w"] / 2, out_rise + 0.35, turns[2] + 0.35)
    box(cell, METAL[5], out_x - 0.35, turns[2] - 0.35, out_rise + 0.35, turns[2] + 0.35)
    box(cell, METAL[5], out_x - 0.35, turns[2] - 0.35, out_x + 0.35, out_low)
    via_stack(cell, out_x, out_low, 2, 5)
    box(cell, METAL[5], cmc_x - 0.35, cc_y + cc["w"], cmc_x + 0.35, turns[0] - 1.2)
    via_stack(cell, cmc_x, turns[0] - 1.2, 3, 5)
    wire(cell, 3, cmc_x, turns[0] - 1.2, cmc_x, cmc, 0.3)
    via_stack(cell, cmc_x, cmc, 2, 3)
    ra_rise, rf_rise = beside + cr["w"] / 2 + 0.5, beside + 1.0
    top_plate(cell, ra_rise, cr_y + cr["w"] - 1.0, cr_y + cr["w"] + 1.3)
    for rise, target, turn, slot, start in ((rf_rise, rf_x, turns[0], "a", cr_y + cr["w"] - 0.5),
                                            (ra_rise, ra_x, turns[1], "b", cr_y + cr["w"] + 1.3)):
        box(cell, METAL[5], rise - 0.35, start, rise + 0.35, turn + 0.35)
        box(cell, METAL[5], target - 0.35, turn - 0.35, rise + 0.35, turn + 0.35)
        box(cell, METAL[5], target - 0.35, turn - 0.35, target + 0.35, SLOT[slot])
        via_stack(cell, target, SLOT[slot], 2, 5)

    straps.draw()
    return cell, {"f": f_x, "t": t_x, "out": out_x, "rows_end": rows_end}


# OTA

def draw_bias(cell, straps, devices):
    """The bias block on the axis, in the small rows, with a clear lane at |x| < 2.5 um for the
    folding-node columns and the RBP and RBN drops, which a VSS column keeps apart."""
    s = "xcore.xbias."
    end_n, left_n = draw_cluster(cell, straps, devices, "left", [
        (s + "xmr", 1, ["a", "VSS"], "a"), (s + "xmb1", 1, ["VSS", "d"], "a"),
        ("xcmfb.xmpre", 1, ["CMC", "VBN"], "port:RST")], -BIAS_EDGE + 1.1, False)
    end_p, left_p = draw_cluster(cell, straps, devices, "left", [
        (s + "xmb5", 1, ["d'", "c'"], "VBPC"), (s + "xmb3", 1, ["VBP", "e'"], "VBPC"),
        (s + "xmb2", 1, ["VDD", "e'"], "VBP")], -BIAS_EDGE + 1.1, True)
    if max(end_n, end_p) > -2.5:
        raise RuntimeError("the left bias block runs into the lane at the axis")
    via_stack(cell, -BIAS_EDGE + 0.65, PORT_Y["IREF"], 3, 4)
    bridge(cell, straps, "left", left_p[s + "xmb2"][0], "d", "VBP")
    bridge(cell, straps, "left", left_p["c'"][0], "VBPC", "c'")
    bridge(cell, straps, "left", left_p["e'"][-1], "VRP", "e'")
    wire(cell, 3, -2.1, PORT_Y["RBP"], -2.1, SLOT["d'"], 0.3)
    via_stack(cell, -2.1, SLOT["d'"], 2, 3)
    via_stack(cell, -2.1, PORT_Y["RBP"], 3, 4)
    straps.touch("left:d'", SLOT["d'"], -2.1)

    end_n, right_n = draw_cluster(cell, straps, devices, "right", [
        (s + "xmb9", 1, ["VBNC", "b"], "VBNC"), (s + "xmb7c", 1, ["VBN", "e"], "VBNC"),
        (s + "xmb7", 1, ["e", "VSS"], "VBN"), (s + "xmb4", 1, ["c", "VSS"], "port:IREF")], 3.2, False)
    end_p, right_p = draw_cluster(cell, straps, devices, "right", [
        (s + "xmb8", 1, ["VDD", "a'"], "VBP"), (s + "xmb6", 1, ["VDD", "b'"], "VBP")], 3.2, True)
    if max(end_n, end_p) > BIAS_EDGE:
        raise RuntimeError("the right bias block runs past its edge")
    bridge(cell, straps, "right", right_n["e"][-1], "e", "VRN")
    bridge(cell, straps, "right", right_n["c"][0], "c", "VBPC")
    bridge(cell, straps, "right", right_p["a'"][0], "VBNC", "a'")
    bridge(cell, straps, "right", right_n["VBN"][0], "VBN", "b'")
    wire(cell, 3, 2.1, PORT_Y["RBN"], 2.1, SLOT["b"], 0.3)
    via_stack(cell, 2.1, SLOT["b"], 2, 3)
    via_stack(cell, 2.1, PORT_Y["RBN"], 3, 4)
    straps.touch("right:b", SLOT["b"], 2.1)

    # VSS columns between the RBP and RBN drops and the folding-node columns
    for x in (-1.55, 1.55):
        wire(cell, 3, x, SHIELDS[0], x, SLOT["d'"], 0.3)
        for y in SHIELDS + [PORT_Y["VSS"]]:
            via_stack(cell, x, y, 3, 4)
        via_stack(cell, x, SLOT["VSS"], 2, 3)
        straps.touch("VSS", SLOT["VSS"], x)
    for slot in ("VSS", "CMC", "VBN", "VBNC", "VRP", "VBP", "VBPC", "VRN", "VDD"):
        straps.touch(slot, SLOT[slot], -BIAS_EDGE)
        straps.touch(slot, SLOT[slot], BIAS_EDGE)


def draw_ota(layout):
    devices = flatten(read_netlist(os.path.join(ROOT, "circuits", "ota.spice")), "ota")
    half, spots = draw_ota_half(layout, devices)
    top = layout.create_cell("ota")
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))
    straps = Straps(top)
    draw_bias(top, straps, devices)
    edge = spots["rows_end"] + 5.0

    # SIDE VIAS
    # The folding nodes and top sources are split across both halves, so each side's cascode
    # meets the other strap on its own side of the axis.
    for sign, f_y, t_y in ((1, SINKS + 9.9, MAIN + 8.7), (-1, SINKS + 7.1, MAIN + 7.3)):
        via(top, 2, sign * spots["f"], f_y)
        via(top, 2, sign * spots["t"], t_y)

    # FOLDING-NODE COLUMNS
    # Two from the pair to the sinks on each side of the axis. FN takes the inner one at the right
    # and the outer one at the left, so that each node has one column beside the VSS shield.
    fn, fp = (MAIN + 3.0, SINKS + 7.1), (MAIN + 5.8, SINKS + 9.9)
    for x, (y, sink) in ((0.45, fn), (1.0, fp), (-0.45, fp), (-1.0, fn)):
        wire(top, 3, x, sink, x, y, 0.3)
        via_stack(top, x, y, 2, 3)
        via_stack(top, x, sink, 2, 3)

    # DECOUPLING
    # 2 pF on each bias line, VBN and VRN to VSS at the left and VBP and VRP from VDD at the right.
    side = devices["xcore.xbias.xcdn"]["w"]
    lower, upper = DECAP_Y, DECAP_Y + side + DECAP_GAP
    for y in (lower, upper):
        place_cap(top, side, DECAP_X, y)
        place_cap(top, side, -DECAP_X - side, y)
    outer = spots["rows_end"]
    plate_edge = DECAP_X + side - 0.6  # inside the bottom plate
    for y, x, slot, bottom in ((lower, outer + 2.5, "VBN", "VBP"), (upper, outer + 1.0, "VRN", "VRP")):
        middle = y + side / 2
        top_plate(top, -x, middle, middle)
        box(top, METAL[6], -x, middle - 0.9, -plate_edge, middle + 0.9)
        box(top, METAL[5], -x - 0.35, middle, -x + 0.35, SLOT[slot])
        via_stack(top, -x, SLOT[slot], 2, 5)
        via_stack(top, plate_edge, middle, 3, 5)
        wire(top, 3, plate_edge, middle, x, middle, 0.5)
        wire(top, 3, x, middle, x, SLOT[bottom], 0.3)
        via_stack(top, x, SLOT[bottom], 2, 3)
        box(top, METAL[6], plate_edge - 0.4, middle - 0.9, outer + 4.0, middle + 0.9)
        via_stack(top, outer + 4.0, middle, 5, 6)
        via_stack(top, -plate_edge, middle, 3, 5)
        wire(top, 3, -plate_edge, middle, -outer - 4.0, middle, 0.5)
    box(top, METAL[5], outer + 3.65, lower + side / 2, outer + 4.35, PORT_Y["VDD"])
    via_stack(top, outer + 4.0, PORT_Y["VDD"], 4, 5)
    wire(top, 3, -outer - 4.0, lower + side / 2, -outer - 4.0, PORT_Y["VSS"], 0.5)
    via_stack(top, -outer - 4.0, PORT_Y["VSS"], 3, 4)

    # PORTS
    for name, y, width in PORT_STRAPS:
        box(top, METAL[4], -edge, y - width / 2, edge, y + width / 2)
        label(top, 4, name, -edge, y)
    for y in SHIELDS:
        box(top, METAL[4], -edge, y - 0.2, edge, y + 0.2)
    for name, x, y in (("INP", -3.0, MAIN_TOP + 1.7), ("INN", 3.0, MAIN_TOP + 1.0)):
        box(top, METAL[3], x - 0.2, y - 0.25, x + 0.2, TOP)
        via(top, 2, x, y)
        label(top, 3, name, x, TOP)
    label(top, 3, "OUTN", -spots["out"], TOP)
    label(top, 3, "OUTP", spots["out"], TOP)
    straps.draw()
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
