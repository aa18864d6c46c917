#!/usr/bin/env python3
import math
import os
import sys

import klayout.db

# LAYERS
# GDS numbers from the kit's KLayout DRC layer definitions (rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

# LU.B
# SG13G2 Layout Rules, section 7.2.2 (LU.b, 20 um) with the derived layers of section 4.2
TIE_REACH_UM = 20.0
PEN_POINTS = 256  # inscribed polygon, reach short by under 2 nm at 20 um
RESOLUTION_UM = 0.005

# WIDE-METAL SPACING
# Kit rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR (rule_decks/beol), same values
# (layer name, GDS layer, space, wider than, parallel run above), all in um
WIDE_METAL_RULES = [
    ("Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("Metal1", (8, 0), 0.6, 10.0, 10.0),
] + [
    (name, layer, space, width, run)
    for name, layer in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]
    for space, width, run in [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
] + [
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]
METAL_LAYERS = sorted({rule[1] for rule in WIDE_METAL_RULES})
SEARCH_FACTOR = 2.0  # neighbours are looked for out to twice the rule, for the margin


class LayoutError(Exception):
    pass


def read_top(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    layout = klayout.db.Layout()
    options = klayout.db.LoadLayoutOptions()
    options.warn_level = 0  # reader warnings go to stdout, among the figures
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise LayoutError(f"unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"needs exactly one top cell, found {names}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(top.begin_shapes_rec(index)).merged()


def grown(shapes, radius):
    pen = klayout.db.Polygon.ellipse(klayout.db.Box(-radius, -radius, radius, radius), PEN_POINTS)
    return shapes.minkowski_sum(pen).merged()


def check_lub(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError("no Activ (1/0), so LU.b cannot be measured")
    nwell, pwell_drawn, pwell_block, psd, nsd_drawn, nsd_block = (
        region(layout, top, layer) for layer in (NWELL, PWELL, PWELL_BLOCK, PSD, NSD, NSD_BLOCK))

    # Derived layers
    chip = klayout.db.Region(top.bbox())
    pwell = (chip - (nwell + pwell_block)) + pwell_drawn
    nsd = (chip - (psd + nsd_block)) + nsd_drawn
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    # The kit's deck grows the ties in 0.5 um octagon steps and flags only N+ areas that lie wholly
    # outside. A round pen and not_inside are used instead, so every part of an area is held to 20 um.
    reach = round(TIE_REACH_UM / dbu)
    violations = nplus.not_inside(grown(ties, reach)).count()

    # Worst distance by bisection
    low, high = 0, math.ceil((nplus + ties).bbox().perimeter() / 2)
    while (high - low) * dbu > RESOLUTION_UM:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * dbu


def check_wide_metal(layout, top):
    dbu = layout.dbu
    metals = {layer: region(layout, top, layer) for layer in METAL_LAYERS}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise LayoutError("no Metal1 to TopMetal2, so wide-metal spacing cannot be measured")

    violations, margin = 0, math.inf
    for name, layer, space, width, run in WIDE_METAL_RULES:
        metal = metals[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        limit = round(space / dbu)

        # A wide line's own copy in wide shields its metal edge, so a pair of wide lines would go
        # unseen. Shielding is turned off, which the base spacing rules make safe within the window.
        pairs = metal.separation_check(
            wide, round(SEARCH_FACTOR * limit), metrics=klayout.db.Metrics.Projection,
            min_projection=round(run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            margin = min(margin, (pair.distance() - limit) * dbu)
        failing = pairs.with_distance(0, limit, False).polygons().merged()
        violations += failing.count()
        for marker in failing.each():
            center = marker.bbox().center()
            print(f"{name} space under {space} um beside a line wider than {width} um"
                  f" at ({center.x * dbu:.3f}, {center.y * dbu:.3f})", file=sys.stderr)
    return violations, margin


def main(paths):
    if not paths:
        print("usage: layout_rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        stem = os.path.splitext(os.path.basename(path))[0]
        try:
            layout, top = read_top(path)
            lub = check_lub(layout, top)
            wide = check_wide_metal(layout, top)
        except LayoutError as error:
            print(f"{path}: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{stem}.lub_violations = {lub[0]}")
        print(f"{stem}.lub_worst_um = {lub[1]:.3f}")
        print(f"{stem}.wide_metal_violations = {wide[0]}")
        print(f"{stem}.wide_metal_margin_um = {wide[1]:.3f}")
        if lub[0] or wide[0]:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
