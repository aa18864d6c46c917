import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / globals().get("out", "build/gds/ramis_out.gds")

# CAPACITORS (MIM side in um)
HOLD_CAP = 1.5  # xhcap
LIFT_CAP = 2.5  # xhup
KICK_CAP = 5.16  # xhkick
MEMORY_CAP = 6.3  # xkc
WAKE_CAP = 5.2  # xwcap
READY_CAP = 4.08  # xrcap
TIMER_SLOT = 6.5  # room kept for either timer capacitor, so a new size moves nothing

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
TRUNK_PITCH = 1.0
GAP = 0.6
TIE_HEIGHT = 0.5
WELL_MARGIN = 1.0  # the well reaches 1 um past every ntap, so the derived nBuLay covers the tap's own (NBL.a)
WELL_FLOOR = 1.0  # tie row to the well above it, so wells of adjacent bands are 1.85 um apart (NW.b1)
WELL_SPACE = 4.0  # between wells on different nets, 1.8 um of PWell and the margins (NW.b1)
WELL_EDGE = 1.6  # from a well's last device to an NMOS or capacitor beside it
OXIDE_SPACE = 1.5  # around the thick-oxide device

NETS = [
    "cmp", "sleep", "ok", "rst_n", "pbias", "pd", "hold", "holdb", "holdx", "hsense", "kill", "mem",
    "wcap", "wdone", "rcap", "rdone", "sx", "okraw", "okn", "hd1", "hn1", "hn2", "hw1", "hw2", "hw3",
    "hs0", "hs1", "hs2", "hs3", "wresetb", "wreset", "wr1", "wr2", "wdn", "rl3", "rl4", "rmir", "rdn",
    "rd1", "sp", "sn", "pdb", "sl1", "na1", "na2", "na3", "hysn", "nh1", "nh2", "dr1", "vdd", "vss",
]  # trunks in this order from the left edge, vss nearest the devices so the tie rows reach it
PORTS = ["vdd", "vss", "pd", "pbias", "cmp", "ok", "rst_n", "sleep"]
# cmp, the comparator's slow output, is used only in the upper bands: run down to the lower edge it
# carried 30 fF of wiring and the wake-up at ss_cold took 20.5 us
UPPER_PORTS = ("cmp",)


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ramis_out")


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
    def __init__(self, nets, kind="nmos", w="0.3u", l="0.13u", bulk=None):  # nets: down, gate, up
        self.cell = pcell(kind, w=w, l=l, ng="1")
        self.source, self.gate, self.drain = nets.split()
        extent = self.cell.dbbox()
        self.offset = -extent.left
        self.width = extent.width()
        self.high = shapes_of(self.cell, GATPOLY)[0].top
        self.low = extent.bottom
        self.well = (bulk or "vdd") if kind == "pmos" else None
        self.below, self.above = {self.source}, {self.gate, self.drain}

    def draw(self, base, below, above):
        place(self.cell, self.left + self.offset, base)
        strips = [strip.moved(self.left + self.offset, base) for strip in shapes_of(self.cell, METAL1)]

        # gate bar over the finger ends
        bar_bottom = base + self.high
        box(GATPOLY, strips[0].left - 0.07, bar_bottom, strips[-1].right + 0.07, bar_bottom + BAR)
        contact = bar_bottom + BAR / 2

        # one side down, the other and the gate up
        source, drain = (strip.center().x for strip in strips)
        riser(source, below[self.source], strips[0].top, self.source, below[self.source])
        riser(drain, strips[1].bottom, above[self.drain], self.drain, above[self.drain])
        square(CONT, source, contact, CONTACT)
        riser(source, contact - CONTACT / 2 - 0.05, above[self.gate], self.gate, above[self.gate])


class Tap:
    def __init__(self, net, up=False):
        self.cell = pcell("ntap1", w="1u", l="1u")
        self.net = net
        self.up = up
        extent = self.cell.dbbox()
        self.offset = -extent.left
        self.width = extent.width()
        self.high = extent.top
        self.low = extent.bottom
        self.well = net
        self.below, self.above = (set(), {net}) if up else ({net}, set())

    def draw(self, base, below, above):
        place(self.cell, self.left + self.offset, base)
        middle = shapes_of(self.cell, METAL1)[0].moved(self.left + self.offset, base).center()
        if self.up:
            riser(middle.x, middle.y, above[self.net], self.net, above[self.net])
        else:
            riser(middle.x, below[self.net], middle.y, self.net, below[self.net])


class Space:
    def __init__(self, nets, width):
        self.width = width


class Capacitor:
    def __init__(self, nets, size, slot=0.0):  # nets: top plate, bottom plate
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.top_net, self.bottom_net = nets.split()
        self.offset = 0.0
        self.plate = size + 1.2
        self.top_plate = shapes_of(self.cell, TOPMETAL1)[0]
        self.width = max(size, slot, 2.3) + 1.2
        self.high = max(size, slot) + 3.0
        self.low = 0.0
        self.well = None
        self.below, self.above = set(), {self.top_net, self.bottom_net}

    def draw(self, base, below, above):
        place(self.cell, self.left + 0.6, base + 0.6)
        edge = base + self.plate

        # bottom plate tab at the left corner
        bottom = db.DPoint(self.left + 0.5, edge + 0.9)
        box(METAL5, self.left, edge - 0.1, self.left + 1.0, edge + 1.3)
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1), bottom.x, bottom.y)

        # The top plate tab covers a small plate whole, to reach the TopMetal1 width, and keeps its stack
        # 1.5 um from the bottom plate's. The PCell insets the plate from the MIM by up to 0.5 um.
        plate = self.top_plate.moved(self.left + 0.6, base + 0.6)
        upper = db.DPoint(max(plate.right - 0.9, self.left + 2.0), edge + 1.6)
        box(TOPMETAL1, max(plate.right - 1.8, self.left + 0.6), plate.bottom, upper.x + 0.9, edge + 2.5)
        place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1), upper.x, upper.y)

        # widen the stacks' inner pads to the minimum metal area
        for point, net in ((bottom, self.bottom_net), (upper, self.top_net)):
            for layer in (METAL2, METAL3, METAL4):
                square(layer, point.x, point.y, 0.4)
            riser(point.x, point.y, above[net], net, above[net])


# FLOORPLAN

def spacing(left, right):
    if left == right:
        return GAP
    if left and right:
        return WELL_SPACE
    return WELL_EDGE


def row(*parts):
    """Parts left to right, each (kind, nets, params), with room wherever a well opens or closes."""
    placed, x, well = [], 0.0, None
    for kind, nets, params in parts:
        part = kind(nets, **params)
        if kind is Space:
            x += part.width
            continue
        if placed:
            x += spacing(well, part.well)
        part.left = x
        placed.append(part)
        x += part.width
        well = part.well
    return placed


logic_n = dict(w="0.3u", l="0.13u")
logic_p = dict(kind="pmos", w="0.3u", l="0.5u")
pmos = dict(kind="pmos")
long_n = dict(w="0.15u", l="10u")
long_p = dict(kind="pmos", w="0.15u", l="10u")

bands = [
    # ready timer's leakage copy and the capacitors
    row(
        (Device, "vss vss rl3", dict(w="2.5u", l="2u")),
        (Device, "rl4 vss rl3", dict(w="10.75u", l="2u")),
        (Device, "rl4 rl3 rmir", dict(w="10.75u", l="2u")),
        (Space, "", dict(width=1.0)),
        (Capacitor, "rcap vss", dict(size=READY_CAP, slot=TIMER_SLOT)),
        (Capacitor, "wcap vss", dict(size=WAKE_CAP, slot=TIMER_SLOT)),
        (Capacitor, "mem vss", dict(size=MEMORY_CAP)),
        (Capacitor, "hsense vss", dict(size=HOLD_CAP)),
        (Capacitor, "vdd holdx", dict(size=LIFT_CAP)),
        (Capacitor, "vdd hsense", dict(size=KICK_CAP)),
    ),
    # ready timer
    row(
        (Tap, "vdd", {}),
        (Device, "vdd rmir rmir", dict(pmos, w="1u", l="4u")),
        (Device, "vdd rmir rcap", dict(pmos, w="8u", l="4u")),
        (Device, "vdd rcap rdn", dict(kind="pmos", w="0.15u", l="4u")),
        (Device, "vdd hold rd1", logic_p),
        (Device, "rdone rdn rd1", logic_p),
        (Tap, "vdd", {}),
        (Device, "vss hold rcap", logic_n),
        (Device, "vss kill rcap", logic_n),
        (Device, "vss rcap rdn", dict(w="0.15u", l="4u")),
        (Device, "vss rdn rdone", logic_n),
        (Device, "vss hold rdone", logic_n),
    ),
    # wake-up timer
    row(
        (Device, "vss pd wresetb", logic_n),
        (Device, "vss hold wresetb", logic_n),
        (Device, "vss sx wresetb", logic_n),
        (Device, "vss wresetb wreset", logic_n),
        (Device, "vss wreset wcap", logic_n),
        (Device, "vss kill wcap", logic_n),
        (Device, "vss wcap wdn", long_n),
        (Device, "vss wdn wdone", logic_n),
        (Tap, "vdd", {}),
        (Device, "vdd pd wr1", logic_p),
        (Device, "wr2 hold wr1", logic_p),
        (Device, "wr2 sx wresetb", logic_p),
        (Device, "vdd wresetb wreset", logic_p),
        (Device, "vdd pbias wcap", dict(pmos, w="2u", l="4u")),
        (Device, "vdd wcap wdn", long_p),
        (Device, "vdd wdn wdone", logic_p),
        (Tap, "vdd", {}),
    ),
    # weak hold pull-up and the deep-dip pull-down
    row(
        (Tap, "vdd", {}),
        (Device, "vdd hsense hw1", long_p),
        (Device, "hw2 hsense hw1", long_p),
        (Tap, "vdd", {}),
        (Device, "hw2 hsense hw3", long_p),
        (Device, "holdx hsense hw3", long_p),
        (Tap, "vdd", {}),
        (Space, "", dict(width=OXIDE_SPACE)),
        (Device, "vss vdd kill", dict(kind="nmosHV", w="0.3u", l="10u")),
        (Space, "", dict(width=OXIDE_SPACE)),
        (Device, "vss kill hsense", logic_n),
    ),
    # hold sense, strong pull-up and full-swing hold
    row(
        (Tap, "vdd", {}),
        (Device, "vdd hd1 hd1", dict(pmos, w="2u", l="2u")),
        (Device, "vdd pd hs0", dict(pmos, w="0.15u", l="0.5u")),
        (Device, "hs1 wdone hs0", dict(pmos, w="0.15u", l="0.5u")),
        (Device, "hs1 vss hs2", long_p),
        (Tap, "vdd", {}),
        (Device, "hs3 vss hs2", long_p),
        (Device, "hs3 hsense holdx", dict(pmos, w="0.15u", l="1u")),
        (Device, "vdd holdx holdb", dict(pmos, w="0.15u", l="2u")),
        (Device, "vdd holdb hold", logic_p),
        (Tap, "vdd", {}),
        (Device, "vss vss hsense", dict(w="2.3u", l="1u")),
        (Device, "vss vss hsense", dict(w="2.3u", l="1u")),
        (Device, "vss hsense hn2", logic_n),
        (Device, "hn1 hsense hn2", logic_n),
        (Device, "hn1 hsense holdx", logic_n),
        (Device, "vss holdx holdb", dict(w="0.15u", l="2u")),
        (Device, "vss holdb hold", logic_n),
    ),
    # upper diode in its own well, mem diode and switch, Schmitt input
    row(
        (Tap, "hd1", {}),
        (Device, "hd1 hsense hsense", dict(pmos, w="2u", l="2u", bulk="hd1")),
        (Tap, "mem", dict(up=True)),
        (Device, "vdd mem mem", dict(pmos, w="1u", l="1u", bulk="mem")),
        (Device, "kill vdd mem", dict(pmos, w="1u", l="0.13u", bulk="mem")),
        (Device, "vss cmp sn", dict(w="0.15u", l="6u")),
        (Device, "sx cmp sn", dict(w="0.15u", l="6u")),
        (Device, "vdd sx sn", dict(w="0.15u", l="1u")),
        (Device, "vss sx okraw", logic_n),
        (Tap, "vdd", {}),
        (Device, "vdd cmp sp", dict(pmos, w="0.15u", l="2u")),
        (Device, "sx cmp sp", dict(pmos, w="0.15u", l="2u")),
        (Device, "vss sx sp", dict(pmos, w="0.15u", l="1u")),
        (Device, "vdd sx okraw", logic_p),
        (Tap, "vdd", {}),
    ),
    # sleep, ok and hysteresis gating, reset driver
    row(
        (Device, "vss pd pdb", logic_n),
        (Device, "vss rdone sl1", logic_n),
        (Device, "sleep pdb sl1", logic_n),
        (Device, "vss holdb na3", logic_n),
        (Device, "na2 rdone na3", logic_n),
        (Device, "na2 wdone na1", logic_n),
        (Device, "okn okraw na1", logic_n),
        (Device, "vss holdb nh2", logic_n),
        (Device, "nh1 rdone nh2", logic_n),
        (Device, "nh1 okraw hysn", logic_n),
        (Device, "vss hysn ok", logic_n),
        (Device, "vss okn rst_n", dict(w="1u", l="0.13u")),
        (Device, "vss hold rst_n", dict(w="1u", l="0.13u")),
        (Tap, "vdd", {}),
        (Device, "vdd pd pdb", logic_p),
        (Device, "vdd pdb sleep", logic_p),
        (Device, "vdd rdone sleep", logic_p),
        (Device, "vdd okraw okn", logic_p),
        (Device, "vdd wdone okn", logic_p),
        (Device, "vdd rdone okn", logic_p),
        (Device, "vdd holdb okn", logic_p),
        (Device, "vdd okraw hysn", logic_p),
        (Device, "vdd rdone hysn", logic_p),
        (Device, "vdd holdb hysn", logic_p),
        (Device, "vdd hysn ok", logic_p),
        (Device, "vdd okn dr1", dict(pmos, w="1u", l="0.13u")),
        (Device, "rst_n hold dr1", dict(pmos, w="1u", l="0.13u")),
        (Tap, "vdd", {}),
    ),
]

# nets on more than one band's tracks, and every port, get a trunk
counted = {}
for band in bands:
    for side in ("below", "above"):
        for net in set().union(*(getattr(part, side) for part in band)):
            counted[net] = counted.get(net, 0) + 1
trunk_nets = [net for net in NETS if counted.get(net, 0) > 1 or net in PORTS]
trunk_x = {net: 0.5 + number * TRUNK_PITCH for number, net in enumerate(trunk_nets)}
start = trunk_x["vss"] + TRUNK_WIDTH / 2 + 1.5
for band in bands:
    for part in band:
        part.left += start

right_edge = max(part.left + part.width for band in bands for part in band) + 1.0


# TIES AND TRACKS

def tie_row(y):
    cell = pcell("ptap1", w=f"{right_edge - start + 0.5:.2f}u", l=f"{TIE_HEIGHT}u")
    left = trunk_x["vss"] + TRUNK_WIDTH / 2 + 0.5
    place(cell, left, y)
    box(METAL1, trunk_x["vss"], y + 0.12, left + 0.5, y + 0.38)


def wells_of(band):
    """Runs of neighbouring parts on one well net, as [net, left, right]."""
    runs, last = [], None
    for part in band:
        if part.well is not None and part.well == last:
            runs[-1][2] = part.left + part.width
        elif part.well is not None:
            runs.append([part.well, part.left, part.left + part.width])
        last = part.well
    return runs


y = 0.0
tie_row(y)
for band in bands:
    below_nets = sorted(set().union(*(part.below for part in band)), key=NETS.index)
    above_nets = sorted(set().union(*(part.above for part in band)), key=NETS.index)
    wells = wells_of(band)

    # base of the band, its lowest track clear of the tie row and its ntaps clear of the well floor
    nearest_below = y + TIE_HEIGHT + 0.5 + TRACK_WIDTH / 2 + TRACK_PITCH * (len(below_nets) - 1)
    base = nearest_below + 0.45 - min(part.low for part in band)
    floor = y + TIE_HEIGHT + WELL_FLOOR
    if wells:
        base = max(base, floor + WELL_MARGIN - min(part.low for part in band if isinstance(part, Tap)))
    below = {net: nearest_below - TRACK_PITCH * number for number, net in enumerate(below_nets)}
    lowest_above = base + max(part.high for part in band) + BAR + 0.35
    above = {net: lowest_above + TRACK_PITCH * number for number, net in enumerate(above_nets)}

    for part in band:
        part.draw(base, below, above)
    band_top = max(above.values()) + TRACK_WIDTH / 2

    for net, left, right in wells:
        box(NWELL, left - WELL_MARGIN, floor, right + WELL_MARGIN, band_top + 0.15)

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

# ports run down to the lower edge, those of UPPER_PORTS up to the upper edge
for net, x in trunk_x.items():
    tracks = [track for each, track in spans if each == net]
    low = 0.0 if net in PORTS and net not in UPPER_PORTS else min(tracks) - TRUNK_WIDTH / 2
    high = height if net in ("vss",) + UPPER_PORTS else max(tracks) + TRUNK_WIDTH / 2
    box(METAL1, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)


# PORTS

for net in PORTS:
    x = trunk_x[net]
    y = height - 2.0 if net in UPPER_PORTS else 2.0
    box(PIN1, x - TRUNK_WIDTH / 2, y - 1.0, x + TRUNK_WIDTH / 2, y + 1.0)
    top.shapes(layout.layer(*LABEL1)).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs(OUT.parent, exist_ok=True)
layout.write(str(OUT))
print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUT}")
