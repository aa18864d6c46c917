import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, globals().get("out") or "build/gds/ramis_cmp.gds")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
TOPMETAL1 = (126, 0)

# RULES AND PITCHES (nm)
STUB = 210  # wire width on Metal1 and Metal3, a 190 nm via with 10 nm either side
VIA = 190
ENDCAP = 50
PAD_WIDTH, PAD_HEIGHT = 290, 520  # Metal2 pad of a Metal1 to Metal3 stack, for the 0.144 um2 minimum
TRACK = 300
TRACK_PITCH = 800
DEVICE_GAP = 800
GROUP_GAP = 5000
WELL_MARGIN = 1000
GATE_STACK = -1100  # stack heights in the lower row, below the device in its own frame
DIFFUSION_STACK = -2000
UPPER_BASE = 1000  # upper row above the top track
LOWER_BASE = 2700  # lower row below the bottom track

NETS = ["vdd", "pbias", "ts", "keep", "pd", "cs", "d1", "inp", "inn", "d2", "n2", "o1", "ls", "hs", "out", "vss"]
PORTS = ["vdd", "vss", "pd", "pbias", "inp", "inn", "out"]

# DEVICES
# name: (kind, w, l, drain, gate, source); bulks follow the well
DEVICES = {
    "xmts": ("pmos", "1u", "0.5u", "ts", "pd", "vdd"),
    "xmtn": ("nmos", "0.15u", "0.5u", "ts", "pd", "vss"),
    "xmhd": ("pmos", "1u", "4u", "keep", "keep", "vdd"),
    "xmht": ("pmos", "5u", "5u", "keep", "vss", "keep"),
    "xmho": ("pmos", "8u", "4u", "cs", "keep", "vdd"),
    "xmhr": ("pmos", "0.5u", "6u", "vss", "inn", "cs"),
    "xmc1": ("pmos", "1.5u", "0.3u", "o1", "pd", "d1"),
    "xmc2": ("pmos", "1.5u", "0.3u", "n2", "pd", "d2"),
    "xm3a": ("nmos", "1u", "10u", "n2", "n2", "vss"),
    "xm3b": ("nmos", "1u", "10u", "n2", "n2", "vss"),
    "xm4a": ("nmos", "1u", "10u", "o1", "n2", "vss"),
    "xm4b": ("nmos", "1u", "10u", "o1", "n2", "vss"),
    "xm7": ("nmos", "0.3u", "2u", "out", "o1", "vss"),
    "xmls": ("pmos", "1u", "0.5u", "ls", "pd", "vdd"),
    "xmhw": ("pmos", "0.15u", "10u", "hs", "out", "ls"),
    "xmhs": ("pmos", "0.6u", "10u", "o1", "pbias", "hs"),
    "xmpn": ("nmos", "0.3u", "0.5u", "n2", "pd", "vss"),
    "xmpo": ("nmos", "0.3u", "0.5u", "vdd", "pd", "o1"),
    "dummy": ("pmos", "2u", "5u", "cs", "cs", "cs"),
}
for index in range(1, 7):
    DEVICES[f"xmt{index}"] = ("pmos", "1u", "4u", "cs", "pbias", "ts")
for index in range(1, 4):
    DEVICES[f"xml{index}"] = ("pmos", "1u", "4u", "out", "pbias", "ls")
for letter in "abcd":
    DEVICES[f"xm1{letter}"] = ("pmos", "2u", "5u", "d1", "inp", "cs")
    DEVICES[f"xm2{letter}"] = ("pmos", "2u", "5u", "d2", "inn", "cs")

# FLOORPLAN
# Columns line up in both rows, so the pair (ABBA over BAAB) and the mirror (3a 4a over
# 4b 3b) share their centroids. "ntap:NET" and "ptap" are ties; each group is one well.
COLUMNS = [
    {"upper": [("cs", ["ntap:cs", "dummy", "xm1a", "xm2a", "ntap:cs", "xm2b", "xm1b", "dummy", "xmhr", "ntap:cs"])],
     "lower": [("cs", ["ntap:cs", "dummy", "xm2c", "xm1c", "ntap:cs", "xm1d", "xm2d", "dummy", "ntap:cs"])]},
    {"upper": [("vdd", ["ntap:vdd", "xmts", "xmt1", "xmt2", "xmt3", "ntap:vdd", "xmt4", "xmt5", "xmt6",
                        "xmhd", "xmho", "ntap:vdd"])],
     "lower": [("vdd", ["ntap:vdd", "xmc1", "xmc2", "xmls", "xml1", "xml2", "xml3", "ntap:vdd", "xmhw", "xmhs", "ntap:vdd"]),
               ("keep", ["ntap:keep", "xmht", "ntap:keep"])]},
    {"upper": [(None, ["ptap", "xm3a", "xm4a", "ptap", "xmtn", "xmpn", "ptap"])],
     "lower": [(None, ["ptap", "xm4b", "xm3b", "ptap", "xm7", "xmpo", "ptap"])]},
]


def box(left, bottom, right, top):
    return db.Box(int(round(left)), int(round(bottom)), int(round(right)), int(round(top)))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ramis_cmp")
        self.cells = {}
        self.track_y = {net: -index * TRACK_PITCH for index, net in enumerate(NETS)}
        self.track_span = {}
        self.upper_y = TRACK / 2 + UPPER_BASE
        self.lower_y = self.track_y[NETS[-1]] - LOWER_BASE

    def layer(self, spec):
        return self.layout.layer(*spec)

    def add(self, spec, shape, trans=None):
        self.top.shapes(self.layer(spec)).insert(shape if trans is None else shape.transformed(trans))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no {name} in SG13_dev: run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def region(self, cell, spec):
        return db.Region(cell.begin_shapes_rec(self.layer(spec)))

    def reach(self, net, x):
        low, high = self.track_span.get(net, (x, x))
        self.track_span[net] = (min(low, x), max(high, x))

    # TERMINALS
    def terminal(self, trans, lower, net, x, start, stack=DIFFUSION_STACK):
        """Wire from a terminal at local (x, start) down to the net's track."""
        track = trans.inverted() * db.Point(0, self.track_y[net])
        target = track.y
        if not lower:
            self.add(METAL1, box(x - STUB / 2, target - VIA / 2 - ENDCAP, x + STUB / 2, start), trans)
            self.add(VIA1, square(x, target, VIA), trans)
        else:
            self.add(METAL1, box(x - STUB / 2, stack - VIA / 2 - ENDCAP, x + STUB / 2, start), trans)
            self.add(VIA1, square(x, stack, VIA), trans)
            self.add(METAL2, box(x - PAD_WIDTH / 2, stack - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, stack + PAD_HEIGHT / 2), trans)
            self.add(VIA2, square(x, stack, VIA), trans)
            self.add(METAL3, box(x - STUB / 2, target - VIA / 2 - ENDCAP, x + STUB / 2, stack + VIA / 2 + ENDCAP), trans)
            self.add(VIA2, square(x, target, VIA), trans)
        self.reach(net, (trans * db.Point(int(x), 0)).x)

    # DEVICES
    def device(self, name, x, lower):
        kind, width, length, drain, gate, source = DEVICES[name]
        cell = self.pcell(kind, {"w": width, "l": length, "ng": "1"})
        active = self.region(cell, ACTIV).bbox()
        poly = self.region(cell, GATPOLY).bbox()
        stripes = sorted(self.region(cell, METAL1).merged().each(), key=lambda polygon: polygon.bbox().left)
        left, right = stripes[0].bbox(), stripes[-1].bbox()
        origin_x = x - active.left
        trans = db.Trans(db.Trans.M0 if lower else db.Trans.R0, origin_x,
                         self.lower_y if lower else self.upper_y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

        # source and drain
        stripe_top = min(left.top, active.bottom + 300)
        self.terminal(trans, lower, drain, left.center().x, stripe_top)
        self.terminal(trans, lower, source, right.center().x, stripe_top)

        # gate contact below the channel, or beside the drain where the gate is short
        contact_top = active.bottom - 160  # Cnt.e, 0.14 um from the active
        contact_bottom = contact_top - 160
        centre = poly.center().x
        room = (centre - STUB / 2) - (left.center().x + STUB / 2)
        if room >= 210:
            gate_x = centre
            self.add(GATPOLY, box(poly.left, contact_bottom - 70, poly.right, poly.bottom), trans)
        else:
            gate_x = right.center().x + STUB + 230
            jog_top = contact_top + 70
            self.add(GATPOLY, box(poly.left, jog_top - 300, poly.right, poly.bottom), trans)
            self.add(GATPOLY, box(poly.left, jog_top - 300, gate_x + 150, jog_top), trans)
            self.add(GATPOLY, box(gate_x - 150, contact_bottom - 70, gate_x + 150, jog_top), trans)
        self.add(CONT, box(gate_x - 80, contact_bottom, gate_x + 80, contact_top), trans)
        self.terminal(trans, lower, gate, gate_x, contact_top + ENDCAP, stack=GATE_STACK)
        extent = max(active.right, gate_x + STUB / 2 + 150) - active.left
        return x + extent, cell, trans

    def tie(self, kind, net, x, lower):
        cell = self.pcell(kind, {"w": "1u", "l": "1u"})
        active = self.region(cell, ACTIV).bbox()
        trans = db.Trans(db.Trans.M0 if lower else db.Trans.R0, x - active.left,
                         self.lower_y if lower else self.upper_y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.terminal(trans, lower, net, active.center().x, active.bottom + 500)
        return x + active.width(), cell, trans

    # ROWS
    def group(self, items, x, lower):
        wells = db.Region()
        for item in items:
            if item.startswith("ntap:"):
                x, cell, trans = self.tie("ntap1", item.split(":")[1], x, lower)
            elif item == "ptap":
                x, cell, trans = self.tie("ptap1", "vss", x, lower)
            else:
                x, cell, trans = self.device(item, x, lower)
            wells += self.region(cell, NWELL).transformed(trans)
            x += DEVICE_GAP
        return x - DEVICE_GAP, wells.bbox()

    def rows(self):
        x = 0
        for column in COLUMNS:
            ends = [x]
            wells = {}
            for side in ("upper", "lower"):
                cursor = x
                for net, items in column[side]:
                    cursor, well = self.group(items, cursor, side == "lower")
                    if net is not None:
                        wells.setdefault(net, []).append(well)
                    cursor += GROUP_GAP
                ends.append(cursor - GROUP_GAP)
            for net, boxes in wells.items():
                if net == "cs":
                    boxes = [boxes[0] + boxes[1]]
                # The well reaches 1 um past every tie, so the nBuLay that the deck derives
                # from a wide well covers the tie's own (NBL.a).
                for well in boxes:
                    self.add(NWELL, well.enlarged(WELL_MARGIN))
            x = max(ends) + GROUP_GAP
        return x - GROUP_GAP

    # CAPACITOR
    def capacitor(self, x):
        cell = self.pcell("cmim", {"w": "36u", "l": "36u"})
        plate = self.region(cell, METAL5).bbox()
        middle = (self.track_y[NETS[0]] + self.track_y[NETS[-1]]) / 2
        left = x + 6000
        trans = db.Trans(db.Trans.R0, int(left - plate.left), int(middle - plate.center().y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        plate = plate.transformed(trans)
        top_plate = self.region(cell, TOPMETAL1).bbox().transformed(trans)

        # vss on the bottom plate through Metal5
        bottom_stack = self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"})
        ground_x, ground_y = plate.left - 2500, self.track_y["vss"]
        self.top.insert(db.CellInstArray(bottom_stack.cell_index(), db.Trans(int(ground_x), int(ground_y))))
        self.add(METAL5, box(ground_x - 350, ground_y - 500, plate.left + 600, ground_y + 500))
        self.reach("vss", ground_x)

        # cs on the top plate through TopMetal1
        top_stack = self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"})
        plate_x, plate_y = plate.left - 5000, self.track_y["cs"]
        self.top.insert(db.CellInstArray(top_stack.cell_index(), db.Trans(int(plate_x), int(plate_y))))
        self.add(TOPMETAL1, box(plate_x - 820, plate_y - 820, top_plate.left + 2000, plate_y + 820))
        self.reach("cs", plate_x)

    # TRACKS AND PORTS
    def tracks(self):
        for net, (low, high) in self.track_span.items():
            y = self.track_y[net]
            self.add(METAL2, box(low - 400, y - TRACK / 2, high + 400, y + TRACK / 2))
            if net in PORTS:
                self.add(METAL2_PIN, box(low - 400, y - TRACK / 2, low + 400, y + TRACK / 2))
                label = db.Text(net, db.Trans(int(low), int(y)))
                self.top.shapes(self.layer(METAL2_TEXT)).insert(label)
                self.top.shapes(self.layer(METAL2_PIN)).insert(label)

    def build(self):
        right = self.rows()
        self.capacitor(right)
        self.tracks()
        self.layout.cleanup()
        folder = os.path.dirname(OUT)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(OUT)
        size = self.top.dbbox()
        print(f"ramis_cmp: {size.width():.2f} x {size.height():.2f} um, {os.path.relpath(OUT, ROOT)}")


Builder().build()
