import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / globals().get("out", "build/gds/ramis_ref.gds")

# LAYERS
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
GATPOLY, CONT, VIA1 = (5, 0), (6, 0), (19, 0)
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
TRUNKS = ["z", "kick", "vdd", "y", "x", "w", "vref", "vss"]  # vss is nearest the devices, so the tie rows reach it
GAP = 0.6
TIE_HEIGHT = 0.5


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ramis_ref")


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no {name} in SG13_dev: run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def shapes_of(cell, layer):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda each: each.left)


def landing(x, y):
    square(METAL1, x, y, PAD)
    square(VIA1, x, y, CUT)


# DEVICES

landings = []  # (net, track, x) of every Via1 on a track


def riser(x, low, high, net=None, track=None):
    box(METAL1, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
    if net is not None:
        landing(x, track)
        landings.append((net, track, x))


class Device:
    def __init__(self, nets, x, **params):  # nets: source, gate, drain
        self.cell = pcell("nmos", **{key: str(value) for key, value in params.items()})
        self.source, self.gate, self.drain = nets.split()
        self.x = x
        extent = self.cell.dbbox()
        self.width = extent.width()
        self.high = extent.top
        self.low = extent.bottom
        self.below, self.above = {self.source}, {self.gate, self.drain}

    def draw(self, base, below, above):
        place(self.cell, self.x, base)
        strips = [strip.moved(self.x, base) for strip in shapes_of(self.cell, METAL1)]

        # gate bar over the finger ends
        bar_bottom = base + self.high
        box(GATPOLY, strips[0].left - 0.07, bar_bottom, strips[-1].right + 0.07, bar_bottom + BAR)
        contact = bar_bottom + BAR / 2

        # sources down, drains and gates up
        for number, strip in enumerate(strips):
            middle = strip.center().x
            if number % 2:
                riser(middle, strip.bottom, above[self.drain], self.drain, above[self.drain])
            else:
                riser(middle, below[self.source], strip.top, self.source, below[self.source])
                square(CONT, middle, contact, CONTACT)
                riser(middle, contact - CONTACT / 2 - 0.05, above[self.gate], self.gate, above[self.gate])


class Capacitor:
    def __init__(self, nets, x, size):  # nets: top plate, bottom plate
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.top_net, self.bottom_net = nets.split()
        self.x = x
        self.plate = size + 1.2
        self.width = self.plate
        self.high = self.plate + 1.8
        self.low = 0.0
        self.below, self.above = set(), {self.top_net, self.bottom_net}

    def draw(self, base, below, above):
        place(self.cell, self.x + 0.6, base + 0.6)
        edge = base + self.plate

        # bottom plate tab
        bottom = db.DPoint(self.x + 1.5, edge + 0.9)
        box(METAL5, self.x + 1.0, edge - 0.1, self.x + 2.0, edge + 1.3)
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1), bottom.x, bottom.y)

        # top plate tab
        upper = db.DPoint(self.x + self.plate - 3.0, edge + 1.6)
        box(TOPMETAL1, upper.x - 0.9, edge - 1.0, upper.x + 0.9, edge + 2.5)
        place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1), upper.x, upper.y)

        # widen the stacks' inner pads to the minimum metal area
        for point, net in ((bottom, self.bottom_net), (upper, self.top_net)):
            for layer in (METAL2, METAL3, METAL4):
                square(layer, point.x, point.y, 0.4)
            riser(point.x, point.y, above[net], net, above[net])


# FLOORPLAN

trunk_x = {net: 0.5 + number * TRUNK_PITCH for number, net in enumerate(TRUNKS)}
start = trunk_x["vss"] + TRUNK_WIDTH / 2 + 1.5


def row(*parts):
    """Devices left to right from the trunks, each part (kind, nets, params)."""
    placed, x = [], start
    for kind, nets, params in parts:
        part = kind(nets, x, **params)
        placed.append(part)
        x += part.width + GAP
    return placed


def finger_row(*center):
    half = dict(w="9u", l="0.5u", ng=60)
    dummy = dict(w="0.3u", l="0.5u", ng=2)
    return row(
        (Device, "vss vss vss", dummy),
        (Device, "vref x x", half),
        *center,
        (Device, "vref x x", half),
        (Device, "vss vss vss", dummy),
    )


# M1 is two series halves, each eight 1.2u strips
strip = dict(w="9.6u", l="0.13u", ng=8)
strip_dummies = [(Device, "vss vss vss", strip)] * 2
strip_pair = [(Device, "w x vref", strip), (Device, "vss x w", strip)]
cascode = dict(w="300u", l="2u", ng=30)

bands = [
    row((Device, "z y vdd", cascode)),
    row((Device, "z y vdd", cascode)),
    row((Device, "y x z", cascode)),
    row((Device, "y x z", cascode)),
    row(
        (Device, "vss x kick", dict(w="0.3u", l="0.18u", ng=1)),
        (Device, "x kick vdd", dict(w="0.15u", l="10u", ng=1)),
        (Device, "kick kick vdd", dict(w="2.5u", l="2u", ng=1)),
        (Device, "x x y", dict(w="140u", l="2u", ng=14)),
        (Capacitor, "vdd kick", dict(size=10)),
    ),
    *[finger_row(*strip_dummies) for _ in range(5)],
    finger_row(*strip_pair),
    *[finger_row(*strip_dummies) for _ in range(5)],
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
    below_nets = sorted(set().union(*(part.below for part in band)), key=TRUNKS.index)
    above_nets = sorted(set().union(*(part.above for part in band)), key=TRUNKS.index)

    # base of the band, its lowest track clear of the tie row
    nearest_below = y + TIE_HEIGHT + 0.5 + TRACK_WIDTH / 2 + TRACK_PITCH * (len(below_nets) - 1)
    base = nearest_below + 0.45 - min(part.low for part in band)
    below = {net: nearest_below - TRACK_PITCH * number for number, net in enumerate(below_nets)}
    lowest_above = base + max(part.high for part in band) + BAR + 0.35
    above = {net: lowest_above + TRACK_PITCH * number for number, net in enumerate(above_nets)}

    for part in band:
        part.draw(base, below, above)
    y = max(above.values()) + TRACK_WIDTH / 2 + 0.5
    tie_row(y)

height = y + TIE_HEIGHT

ends = {}
for net, track, x in landings:
    ends[net, track] = max(x, ends.get((net, track), x))
for (net, track), x in ends.items():
    box(METAL2, trunk_x[net] - TRUNK_WIDTH / 2, track - TRACK_WIDTH / 2, x + PAD / 2 + 0.05, track + TRACK_WIDTH / 2)
    square(VIA1, trunk_x[net], track, CUT)

for net, x in trunk_x.items():
    box(METAL1, x - TRUNK_WIDTH / 2, 0.0, x + TRUNK_WIDTH / 2, height)


# PORTS

for net in ("vdd", "vss", "vref"):
    x = trunk_x[net]
    box(PIN1, x - TRUNK_WIDTH / 2, 1.0, x + TRUNK_WIDTH / 2, 3.0)
    top.shapes(layout.layer(*LABEL1)).insert(db.DText(net, db.DTrans(x, 2.0)))

os.makedirs(OUT.parent, exist_ok=True)
layout.write(str(OUT))
print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUT}")
