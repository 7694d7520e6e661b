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
SUPPLY_WIDTH = 2.0
GAP = 1.6  # between devices in a row
SUPPLY = {"VDD", "VSS"}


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
CMFB_GAP = 1.8  # MIM to MIM from the decoupling column to Cc and Cr: their Metal5 plates 0.6 um apart (M5.f)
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
    cmc_x = DECAP_X + devices["xcore.xbias.xcdn"]["w"] + CMFB_GAP + devices["xcmfb.xccp"]["w"] - 1.0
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
    beside = DECAP_X + side + CMFB_GAP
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
            # two 0.4 um lines side by side over more than 1 um need 0.24 um between them (Mn.e)
            if (other == net and other_level == level and 0.4 <= abs(x - x_other) < 0.639
                    and min(high, other_high) - max(low, other_low) > 0.6):
                raise RuntimeError(f"two {net} lines on Metal{level} at x {x:.2f} and {x_other:.2f} are too close")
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
LEAF_EXITS = {  # each port's Metal4 exit from the left of the first row device, between the risers
    "integrator1_inv": {"A": 0.8, "Y": 0.0, "VDD": 1.5, "VSS": 4.0},
    "integrator1_nand": {"A": 0.9, "B": 1.6, "Y": 0.0, "VDD": 2.3, "VSS": 4.0},
    "bootswitch": {"IN": 0.8, "OUT": 5.7, "CK": 1.5, "CKB": 6.4, "VDD": 8.4, "VSS": 4.26},
}
UPPER_SHIFT = {"bootswitch": 1.0}  # the upper row's via pads clear of the risers from below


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
        check_upper(block, channel, upper, UPPER_SHIFT[name])
        slots += draw_devices(block, upper, UPPER_SHIFT[name], channel.top + 1.5)
    for net, px, py in block.pins:  # down on Metal4, over the lower row's risers
        via_stack(cell, px, py, 3, 4)
        channel.join(net, px, py, 4)
    exits, top = {}, max([channel.top] + [slot.top for slot in slots])
    for port in ports:
        x, track = snap(slots[0].left + 0.3 + LEAF_EXITS[name][port]), channel.tracks[port][0]
        if not (block.clear(port, 4, x, track, top) and block.clear(port, 3, x, track - 0.25, track + 0.25)):
            raise RuntimeError(f"{name}: the exit of {port} at x {x:.2f} meets another net")
        exits[port] = x
        channel.join(port, exits[port], top, 4)
    channel.draw()
    return cell, exits


def check_upper(block, channel, devices, shift):
    """Refuse a row above the channel whose via pads would meet the risers from below, or whose own
    net's risers come so close that two vias overlap in part. The row is drawn once in a scratch
    layout to find its pins."""
    layout = db.Layout()
    scratch = Block(layout.create_cell("scratch"))
    draw_devices(scratch, devices, 0.0, 0.0)
    for net, x, _ in scratch.pins:
        for other, _, x_other, low, high in block.verticals:
            if (abs(x + shift - x_other) < (0.599 if other == net else 0.699)
                    and low < channel.tracks[net][0] + 0.75 and channel.tracks[net][0] - 0.75 < high):
                raise RuntimeError(f"the upper row's {net} at x {x + shift:.2f} meets {other}")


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
SHARED = [[("xirb", "integrator1_inv"), ("xns2", "integrator1_nand"), ("xis2", "integrator1_inv")],  # side P
          [("xicb", "integrator1_inv"), ("xns1", "integrator1_nand"), ("xis1", "integrator1_inv")]]
SHARED_OFFSET = [0.7, 0.0]  # from the widest row 1 net outward, clear of the half's risers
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


def check_clear(block, leaves, entries, start, sign, low, high, channel=None):
    """Refuse a group of cells at start whose Metal4 risers from low to high would meet the block's
    Metal3 or Metal4, mirrored for side N. Drops to a channel start at their own track. Risers of
    the same net are kept apart too, because their vias would overlap in part."""
    spots = []
    place_leaves(None, spots, leaves, entries, start, 0.0)
    for net, x_spot, _ in spots:
        for other, level, x_other, other_low, other_high in block.verticals:
            bottom = channel.tracks[net][0] - 0.75 if channel else low
            if level >= 3 and abs(x_spot - sign * x_other) < 0.699 and bottom < other_high + 0.5 and other_low < high + 0.5:
                raise RuntimeError(f"a riser of {net} at x {x_spot:.2f} meets {other}")
    return start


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
    # the gates stand 8.5 um clear of the last switch, where the bootstrapped switch's risers pass
    start = check_clear(block, leaves, entries, row2_slots[-1].right + GAP + 8.5, 1, row2_y - 2.0, row2_y + 20.0)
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
    for sign, side, offset in zip((1, -1), SHARED, SHARED_OFFSET):
        entries = [(devices[instance][1], name) for instance, name in side]
        height = max(leaves[name][0].dbbox().height() for _, name in side)
        width = place_leaves(None, [], leaves, entries, 0.0, 0.0)
        start = beside + offset if sign > 0 else -beside - offset - width
        check_clear(block, leaves, entries, start, sign, channel_c.bottom, row1_y + height, channel_c)
        shared.append((entries, start, abs(start + width - GAP if sign > 0 else start)))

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

    # Magic leaves each resistor body a node of its own, so the wiring report needs their places
    bodies = cell.begin_instances_rec()
    with open(os.path.join(ROOT, "build", "layout", f"{cell.name}.bodies"), "w") as handle:
        while not bodies.at_end():
            child = bodies.inst_cell()
            if child.name.startswith("rppd"):
                area = (bodies.trans() * bodies.inst_trans()) * child.bbox()
                box_ = area.to_dtype(cell.layout().dbu)
                handle.write(f"{child.name} {box_.left:.3f} {box_.bottom:.3f} {box_.right:.3f} {box_.top:.3f}\n")
            bodies.next()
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
