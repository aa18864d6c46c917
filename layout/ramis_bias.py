import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / globals().get("out", "build/gds/ramis_bias.gds")

# LAYERS
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
GATPOLY, CONT, VIA1, NWELL = (5, 0), (6, 0), (19, 0), (31, 0)
LABEL1, PIN1 = (8, 25), (8, 2)

# RULES AND PITCHES
TRACK_WIDTH = 0.38  # under 0.39 um, so the narrow Metal2 spacing holds
TRACK_PITCH = 0.7
RISER_WIDTH = 0.16
PAD = 0.29
CUT = 0.19
CONTACT = 0.16
BAR = 0.45
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.4
GAP = 0.6
TIE_HEIGHT = 0.5
WELL_MARGIN = 1.0  # the well reaches 1 um past every ntap, so the derived nBuLay covers the tap's own (NBL.a)
NETS = ["pdb", "pd", "pbias", "vdd", "sa", "nk", "nbias", "r1", "r2", "r3", "ns", "x", "vss"]  # x between ns and vss, away from pbias
PORTS = ["vdd", "vss", "pd", "pbias"]


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ramis_bias")


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no {name} in SG13_dev: run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
        cells[key] = cell
    return cells[key]


def shapes_of(cell, layer):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda each: each.left)


def landing(x, y):
    square(METAL1, x, y, PAD)
    square(VIA1, x, y, CUT)


landings = []  # (net, track, x) of every Via1 on a track


def riser(x, low, high, net=None, track=None):
    box(METAL1, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
    if net is not None:
        landing(x, track)
        landings.append((net, track, x))


# DEVICES

class Device:
    def __init__(self, nets, x, kind="nmos", w="4u", l="4u"):  # nets: source, gate, drain
        self.cell = pcell(kind, w=w, l=l, ng="1")
        self.source, self.gate, self.drain = nets.split()
        extent = self.cell.dbbox()
        self.x = x - extent.left
        self.width = extent.width()
        self.high = shapes_of(self.cell, GATPOLY)[0].top
        self.low = extent.bottom
        self.well = kind == "pmos"
        self.below, self.above = {self.source}, {self.gate, self.drain}

    def draw(self, base, below, above):
        place(self.cell, self.x, base)
        strips = [strip.moved(self.x, base) for strip in shapes_of(self.cell, METAL1)]

        # gate bar over the finger ends
        bar_bottom = base + self.high
        box(GATPOLY, strips[0].left - 0.07, bar_bottom, strips[-1].right + 0.07, bar_bottom + BAR)
        contact = bar_bottom + BAR / 2

        # source down, drain and gate up
        source, drain = (strip.center().x for strip in strips)
        riser(source, below[self.source], strips[0].top, self.source, below[self.source])
        riser(drain, strips[1].bottom, above[self.drain], self.drain, above[self.drain])
        square(CONT, source, contact, CONTACT)
        riser(source, contact - CONTACT / 2 - 0.05, above[self.gate], self.gate, above[self.gate])


class Tap:
    def __init__(self, net, x):
        self.cell = pcell("ntap1", w="1u", l="1u")
        self.net = net
        extent = self.cell.dbbox()
        self.x = x - extent.left
        self.width = extent.width()
        self.high = extent.top
        self.low = extent.bottom
        self.well = True
        self.below, self.above = {net}, set()

    def draw(self, base, below, above):
        place(self.cell, self.x, base)
        middle = shapes_of(self.cell, METAL1)[0].moved(self.x, base).center()
        riser(middle.x, below[self.net], middle.y, self.net, below[self.net])


class Resistor:
    def __init__(self, nets, x, l="47u", b="11"):  # nets: left end, right end
        self.cell = pcell("rhigh", w="0.5u", l=l, b=b)
        self.ends = nets.split()
        extent = self.cell.dbbox()
        self.x = x - extent.left
        self.width = extent.width()
        self.high = extent.top
        self.low = extent.bottom
        self.well = False
        self.below, self.above = set(self.ends), set()

    def draw(self, base, below, above):
        place(self.cell, self.x, base)
        for net, end in zip(self.ends, shapes_of(self.cell, METAL1)):
            end = end.moved(self.x, base)
            riser(end.center().x, below[net], end.center().y, net, below[net])


class Capacitor:
    def __init__(self, nets, x, size):  # nets: top plate, bottom plate
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.top_net, self.bottom_net = nets.split()
        self.x = x
        self.plate = size + 1.2
        self.top_plate = shapes_of(self.cell, TOPMETAL1)[0]
        self.width = self.plate
        self.high = self.plate + 1.8
        self.low = 0.0
        self.well = False
        self.below, self.above = set(), {self.top_net, self.bottom_net}

    def draw(self, base, below, above):
        place(self.cell, self.x + 0.6, base + 0.6)
        edge = base + self.plate

        # bottom plate tab at the left corner
        bottom = db.DPoint(self.x + 0.5, edge + 0.9)
        box(METAL5, self.x, edge - 0.1, self.x + 1.0, edge + 1.3)
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1), bottom.x, bottom.y)

        # The top plate tab stays inside the plate's own width, so the small plate merges with no neck.
        plate_right = self.x + 0.6 + self.top_plate.right
        upper = db.DPoint(plate_right - 0.9, edge + 1.6)
        box(TOPMETAL1, plate_right - 1.8, edge - 1.0, plate_right, edge + 2.5)
        place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1), upper.x, upper.y)

        # widen the stacks' inner pads to the minimum metal area
        for point, net in ((bottom, self.bottom_net), (upper, self.top_net)):
            for layer in (METAL2, METAL3, METAL4):
                square(layer, point.x, point.y, 0.4)
            riser(point.x, point.y, above[net], net, above[net])


# FLOORPLAN

counted = {}
for band_nets in (["vss", "ns", "nbias", "nk"], ["nk", "pbias", "pdb", "x", "pd", "vss", "nbias", "vdd"],
                  ["vdd", "pbias", "nbias", "x", "pd", "sa", "pdb"], ["ns", "r1", "r2", "r3", "vss"]):
    for net in band_nets:
        counted[net] = counted.get(net, 0) + 1
trunk_nets = [net for net in NETS if counted.get(net, 0) > 1]  # vss last, nearest the devices, so the tie rows reach it
trunk_x = {net: 0.5 + number * TRUNK_PITCH for number, net in enumerate(trunk_nets)}
start = trunk_x["vss"] + TRUNK_WIDTH / 2 + 1.5


def row(*parts):
    """Parts left to right from the trunks, each (kind, nets, params)."""
    placed, x = [], start
    for kind, nets, params in parts:
        part = kind(nets, x, **params)
        placed.append(part)
        x += part.width + GAP
    return placed


# 1 : 8 pair in a 3 x 3 centroid inside a ring of dummies
dummy = (Device, "vss vss vss", {})
unit = (Device, "vss nbias nbias", {})
copy = (Device, "ns nbias nk", {})
pair = [
    row(*[dummy] * 5),
    row(dummy, copy, copy, copy, dummy),
    row(dummy, copy, unit, copy, dummy),
    row(dummy, copy, copy, copy, dummy),
    row(*[dummy] * 5),
]

pmos = dict(kind="pmos")
bands = [
    *pair,
    row(
        (Device, "nk pdb pbias", dict(w="2u", l="0.5u")),
        (Device, "vss pd x", dict(w="0.15u", l="4u")),
        (Device, "vss pd pdb", dict(w="0.15u", l="2u")),
        (Device, "vss pd nbias", dict(w="0.3u", l="0.5u")),
        (Capacitor, "pbias vdd", dict(size=10)),
        (Capacitor, "x vss", dict(size=3)),
    ),
    row(
        (Tap, "vdd", {}),
        (Device, "vdd pbias nbias", dict(pmos, w="1u", l="4u")),
        (Device, "vdd pbias pbias", dict(pmos, w="1u", l="4u")),
        (Device, "vdd pbias x", dict(pmos, w="2u", l="4u")),
        (Device, "vdd pd sa", dict(pmos, w="0.3u", l="0.5u")),
        (Device, "nbias x sa", dict(pmos, w="0.15u", l="1u")),
        (Device, "vdd pd pdb", dict(pmos, w="0.3u", l="0.5u")),
        (Device, "vdd pdb pbias", dict(pmos, w="0.5u", l="0.5u")),
        (Tap, "vdd", {}),
    ),
    row(
        (Resistor, "vss vss", {}),
        (Resistor, "ns r1", {}),
        (Resistor, "r1 r2", {}),
        (Resistor, "r2 r3", {}),
        (Resistor, "r3 vss", {}),
        (Resistor, "vss vss", {}),
    ),
]

right_edge = max(part.x + part.width for band in bands for part in band) + 1.0


# TIES AND TRACKS

def tie_row(y):
    cell = pcell("ptap1", w=f"{right_edge - start + 0.5:.2f}u", l=f"{TIE_HEIGHT}u")
    left = trunk_x["vss"] + TRUNK_WIDTH / 2 + 0.5
    place(cell, left, y)
    box(METAL1, trunk_x["vss"], y + 0.12, left + 0.5, y + 0.38)


y = 0.0
tie_row(y)
for band in bands:
    below_nets = sorted(set().union(*(part.below for part in band)), key=NETS.index)
    above_nets = sorted(set().union(*(part.above for part in band)), key=NETS.index)

    # base of the band, its lowest track clear of the tie row
    nearest_below = y + TIE_HEIGHT + 0.5 + TRACK_WIDTH / 2 + TRACK_PITCH * (len(below_nets) - 1)
    base = nearest_below + 0.45 - min(part.low for part in band)
    below = {net: nearest_below - TRACK_PITCH * number for number, net in enumerate(below_nets)}
    lowest_above = base + max(part.high for part in band) + BAR + 0.35
    above = {net: lowest_above + TRACK_PITCH * number for number, net in enumerate(above_nets)}

    for part in band:
        part.draw(base, below, above)
    band_top = max(above.values()) + TRACK_WIDTH / 2 if above else base + max(part.high for part in band)

    # one well over the band's pmos and ntaps
    wells = [part for part in band if part.well]
    if wells:
        box(NWELL, wells[0].x - WELL_MARGIN, y + TIE_HEIGHT + 0.35,
            max(part.x + part.width for part in wells) + WELL_MARGIN, band_top + 0.15)

    y = band_top + 0.5
    tie_row(y)

height = y + TIE_HEIGHT

spans = {}
for net, track, x in landings:
    low, high = spans.get((net, track), (x, x))
    spans[net, track] = (min(low, x), max(high, x))
for (net, track), (low, high) in spans.items():
    if net in trunk_x:
        square(VIA1, trunk_x[net], track, CUT)
        low = trunk_x[net] - TRUNK_WIDTH / 2 + PAD / 2 + 0.05
    box(METAL2, low - PAD / 2 - 0.05, track - TRACK_WIDTH / 2, high + PAD / 2 + 0.05, track + TRACK_WIDTH / 2)

# Trunks stop at their last track to keep coupling off x, and ports run down to the edge.
for net, x in trunk_x.items():
    tracks = [track for each, track in spans if each == net]
    low = 0.0 if net in PORTS else min(tracks) - TRUNK_WIDTH / 2
    high = height if net == "vss" else max(tracks) + TRUNK_WIDTH / 2
    box(METAL1, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)


# PORTS

for net in PORTS:
    x = trunk_x[net]
    box(PIN1, x - TRUNK_WIDTH / 2, 1.0, x + TRUNK_WIDTH / 2, 3.0)
    top.shapes(layout.layer(*LABEL1)).insert(db.DText(net, db.DTrans(x, 2.0)))

os.makedirs(OUT.parent, exist_ok=True)
layout.write(str(OUT))
print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUT}")
