import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / globals().get("out", "build/gds/ramis_div.gds")
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

sys.path.insert(0, str(ROOT / "tools"))
from write_divider import strips  # noqa: E402

# LAYERS
METAL1, METAL2, METAL5, TOPMETAL1 = (8, 0), (10, 0), (67, 0), (126, 0)
GATPOLY, CONT, VIA1, NWELL = (5, 0), (6, 0), (19, 0), (31, 0)
PSD, NSD, EXTBLOCK, SALBLOCK = (14, 0), (7, 0), (111, 0), (28, 0)
LABEL1, PIN1 = (8, 25), (8, 2)

# RULES AND PITCHES
TRACK_WIDTH = 0.38  # under 0.39 um, so the narrow Metal2 spacing holds
TRACK_PITCH = 0.7
RISER_WIDTH = 0.16
PAD = 0.29
CUT = 0.19
CONTACT = 0.16
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.4
TIE_HEIGHT = 0.5
STRIP_PITCH = 1.0  # keeps a short strip's contacts 0.2 um clear of its neighbours' SalBlock
STRIP_WIDTH = 0.5
CONTACT_REACH = 0.28  # strip end to the centre of its contact pad
CLEARANCE = 0.6  # from a strip's contact pad or a tie row to the nearest track

LEFT_TRUNKS = ["ok", "pd", "vdd", "dn", "top", "m", "vdiv", "vss"]  # vss is nearest the array, so the tie rows reach it
FAR_NETS = ["vss", "m"]  # leg ends taken to the right of the array
PORTS = ["vdd", "vss", "pd", "ok", "vdiv"]


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ramis_div")


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        if pcells[key] is None:
            raise RuntimeError(f"no {name} in SG13_dev: run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
    return pcells[key]


def shapes_of(cell, layer, x=0.0, y=0.0):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    boxes = (polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in found.each())
    return sorted(boxes, key=lambda each: each.left)


def riser(x, low, high):
    box(METAL1, x - RISER_WIDTH / 2, min(low, high), x + RISER_WIDTH / 2, max(low, high))


def landing(x, y):
    square(METAL1, x, y, PAD)
    square(VIA1, x, y, CUT)


def kit_cell(name):
    library = db.Layout()
    library.read(str(KIT_CELLS))
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


# STRING ORDER
# A leg that starts on a far net is turned round, so every leg runs left to right.
legs = {}
for leg, length, start, end in strips():
    legs.setdefault(leg, []).append((length, start, end))
for leg, chain in legs.items():
    if chain[0][1] in FAR_NETS:
        legs[leg] = [(length, end, start) for length, start, end in reversed(chain)]

# Each leg's strips are spread evenly along the array, Bresenham fashion.
order = sorted(
    ((number + 0.5) / len(chain), rank, leg, number)
    for rank, (leg, chain) in enumerate(legs.items())
    for number in range(len(chain)))
slots = [(leg, number) for _, _, leg, number in order]
longest = max(length for chain in legs.values() for length, _, _ in chain)
far_nets = sorted({chain[-1][2] for chain in legs.values()}, key=FAR_NETS.index)
returns = [net for net in far_nets if net != "vss"]  # vss comes back through the tie rows


# FLOORPLAN
# Left trunks, device column, array with a dummy at each end, right trunks. Below the array
# sit one track for each leg, above it one for each leg and the return tracks.

trunk_x = {net: 0.5 + number * TRUNK_PITCH for number, net in enumerate(LEFT_TRUNKS)}
column_x = trunk_x["vss"] + TRUNK_WIDTH / 2 + 2.0
array_x = column_x + 17.0
slot_x = [array_x + STRIP_PITCH * number for number in range(len(slots) + 2)]
right_x = {net: slot_x[-1] + STRIP_WIDTH + 2.0 + number * TRUNK_PITCH for number, net in enumerate(far_nets)}

below = {leg: TIE_HEIGHT + CLEARANCE + TRACK_WIDTH / 2 + number * TRACK_PITCH for number, leg in enumerate(legs)}
array_low = max(below.values()) + TRACK_WIDTH / 2 + CLEARANCE + 0.13 + CONTACT_REACH
axis = array_low + longest / 2
array_high = array_low + longest
above = {leg: array_high + CONTACT_REACH + 0.13 + CLEARANCE + TRACK_WIDTH / 2 + number * TRACK_PITCH
         for number, leg in enumerate(list(legs) + returns)}
tie_top = max(above.values()) + TRACK_WIDTH / 2 + CLEARANCE
height = tie_top + TIE_HEIGHT


# TRUNKS AND TRACKS

def track(net, y, left, right):
    """Metal2 from x = left to x = right at y; a trunk end is given as the net's name."""
    ends = []
    for end, side in ((left, -1), (right, 1)):
        if isinstance(end, str):
            x = trunk_x[end] if side < 0 else right_x[end]
            square(VIA1, x, y, CUT)
            ends.append(x + side * TRUNK_WIDTH / 2)
        else:
            ends.append(end + side * (PAD / 2 + 0.05))
    box(METAL2, ends[0], y - TRACK_WIDTH / 2, ends[1], y + TRACK_WIDTH / 2)


def wire(net, x, y, land=True):
    """A device terminal at (x, y) out to its trunk on the left."""
    if land:
        landing(x, y)
    track(net, y, net, x)


for x in list(trunk_x.values()) + list(right_x.values()):
    box(METAL1, x - TRUNK_WIDTH / 2, 0.0, x + TRUNK_WIDTH / 2, height)

for net in returns:
    track(net, above[net], net, net)


# TIE ROWS

tie_left = trunk_x["vss"] + TRUNK_WIDTH / 2 + 0.5
tie_right = right_x["vss"] - TRUNK_WIDTH / 2 - 0.5
for y in (0.0, tie_top):
    place(pcell("ptap1", w=f"{tie_right - tie_left:.2f}u", l=f"{TIE_HEIGHT}u"), tie_left, y)
    box(METAL1, trunk_x["vss"], y + 0.12, tie_left + 0.5, y + 0.38)
    box(METAL1, tie_right - 0.5, y + 0.12, right_x["vss"], y + 0.38)


# RESISTOR ARRAY

blocks = {layer: db.Region() for layer in (PSD, NSD, EXTBLOCK, SALBLOCK)}


def strip(x, length):
    base = axis - length / 2
    cell = pcell("rhigh", w=f"{STRIP_WIDTH}u", l=f"{length}u", b="0")
    place(cell, x, base)
    for layer, region in blocks.items():
        region.insert(db.Region(cell.begin_shapes_rec(layout.layer(*layer))).transformed(
            db.DTrans(x, base).to_itype(layout.dbu)))
    middle = x + STRIP_WIDTH / 2
    return middle, base - CONTACT_REACH, base + length + CONTACT_REACH


# dummies tied to the tie rows at both ends
for x in (slot_x[0], slot_x[-1]):
    middle, low, high = strip(x, longest)
    riser(middle, low, TIE_HEIGHT / 2)
    riser(middle, high, tie_top + TIE_HEIGHT / 2)

ends = {}  # (leg, number, "start" or "end") -> (x, track)
for slot, (leg, number) in enumerate(slots, start=1):
    length = legs[leg][number][0]
    middle, low, high = strip(slot_x[slot], length)
    low_end, high_end = ("start", "end") if number % 2 == 0 else ("end", "start")
    for end, y, track_y in ((low_end, low, below[leg]), (high_end, high, above[leg])):
        riser(middle, y, track_y)
        landing(middle, track_y)
        ends[leg, number, end] = (middle, track_y)

# The strips' implants and blocks sit 0.1 um apart, inside the 0.31 and 0.42 um spacings, and are
# merged into one shape each. SalBlock is closed along x only, which keeps a short strip's contacts clear of it.
for layer in (PSD, NSD, EXTBLOCK):
    top.shapes(layout.layer(*layer)).insert(blocks[layer].bbox())
top.shapes(layout.layer(*SALBLOCK)).insert(blocks[SALBLOCK].sized(100, 0, 2).sized(-100, 0, 2))

# strips of a leg joined in series along its own tracks, the leg's ends out to the trunks
for leg, chain in legs.items():
    x, y = ends[leg, 0, "start"]
    track(chain[0][1], y, chain[0][1], x)
    for number in range(len(chain) - 1):
        (left, y), (right, _) = ends[leg, number, "end"], ends[leg, number + 1, "start"]
        track(chain[number][2], y, left, right)
    x, y = ends[leg, len(chain) - 1, "end"]
    track(chain[-1][2], y, x, chain[-1][2])


# DEVICES
# One column between the trunks and the array, each terminal on its own Metal2 line.

def mos(kind, nets, x, y, width, tie=None):  # nets: left strip, gate, right strip
    left_net, gate_net, right_net = nets.split()
    cell = pcell(kind, w=f"{width}u", l="0.13u", ng="1")
    place(cell, x, y)
    left, right = shapes_of(cell, METAL1, x, y)
    gate = shapes_of(cell, GATPOLY, x, y)[0]

    # gate contact above the channel, clear of the drain and source strips
    middle = gate.center().x
    contact = y + width + 0.4
    box(GATPOLY, middle - 0.15, gate.top - 0.08, middle + 0.15, contact + CONTACT / 2 + 0.07)
    square(CONT, middle, contact, CONTACT)
    riser(middle, contact - CONTACT / 2 - 0.05, y + width + 1.2)
    wire(gate_net, middle, y + width + 1.2)

    riser(left.center().x, y + 0.1, y - 0.6)
    wire(left_net, left.center().x, y - 0.6)
    riser(right.center().x, y + 0.1, y - 1.3)
    wire(right_net, right.center().x, y - 1.3)

    if tie:
        well_tie = pcell("ntap1", w="1u", l="1u")
        tie_x, tie_y = x - 2.2, y + width / 2 - 0.5
        place(well_tie, tie_x, tie_y)
        box(METAL1, tie_x + 0.5, y + width / 2 - 0.13, left.center().x, y + width / 2 + 0.13)
        well = db.DBox()
        for part, at in ((cell, (x, y)), (well_tie, (tie_x, tie_y))):
            for found in shapes_of(part, NWELL, *at):
                well += found
        top.shapes(layout.layer(*NWELL)).insert(well.enlarged(1.0, 1.0))
    return y + width + 1.2


def capacitor(nets, x, y, size):  # nets: top plate, bottom plate
    top_net, bottom_net = nets.split()
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x + 0.6, y + 0.6)
    edge = y + size + 1.2

    # bottom plate tab
    bottom = db.DPoint(x + 1.5, edge + 0.9)
    box(METAL5, x + 1.0, edge - 0.1, x + 2.0, edge + 1.3)
    place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1), bottom.x, bottom.y)

    # top plate tab
    upper = db.DPoint(x + size + 1.2 - 3.0, edge + 1.6)
    box(TOPMETAL1, upper.x - 0.9, edge - 1.0, upper.x + 0.9, edge + 2.5)
    place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1), upper.x, upper.y)

    # widen the stacks' inner pads to the minimum metal area
    for point, net in ((bottom, bottom_net), (upper, top_net)):
        for layer in (METAL1, METAL2, (30, 0), (50, 0)):
            square(layer, point.x, point.y, 0.4)
        wire(net, point.x, point.y, land=False)
    return edge + 2.5


def junction(nets, x, y):  # nets: collector, base, emitter
    collector, base, emitter = nets.split()
    cell = kit_cell("npn13G2")
    extent = cell.dbbox()
    middle, centre = x - extent.left, y - extent.bottom
    place(cell, middle, centre)
    wire(emitter, middle, centre, land=False)
    riser(middle, centre - 1.14, extent.bottom + centre - 0.8)
    wire(base, middle, extent.bottom + centre - 0.8)
    riser(middle, centre + 1.13, extent.top + centre + 0.8)
    wire(collector, middle, extent.top + centre + 0.8)
    return extent.top + centre + 0.8


y = array_low + 2.0
y = mos("nmos", "vdiv ok m", column_x + 1.0, y, 1.0) + 4.0
y = mos("pmos", "vdd pd top", column_x + 4.0, y + 1.5, 2.0, tie=True) + 4.0
y = junction("vdd top dn", column_x, y + 1.0) + 3.0
capacitor("vdiv top", column_x, y, 10)


# PORTS

for net in PORTS:
    x = trunk_x[net]
    box(PIN1, x - TRUNK_WIDTH / 2, 1.0, x + TRUNK_WIDTH / 2, 3.0)
    top.shapes(layout.layer(*LABEL1)).insert(db.DText(net, db.DTrans(x, 2.0)))

os.makedirs(OUT.parent, exist_ok=True)
layout.write(str(OUT))
print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
      f"{len(slots)} strips and 2 dummies, {OUT}")
