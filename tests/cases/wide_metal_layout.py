#!/usr/bin/env python3
import argparse

import klayout.db
from klayout.db import DBox

LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
ACTIV, PSD = (1, 0), (14, 0)


def draw(path, layer, width, spaces, run, neighbour, tie=True):
    """One wide line per space, each with a narrower neighbour that runs beside it for run um."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide_metal_case")
    metal = layout.layer(*LAYERS[layer])

    # LINE PAIRS
    pitch = width + max(spaces) + neighbour + 20
    for index, space in enumerate(spaces):
        left = index * pitch
        top.shapes(metal).insert(DBox(left, 0, left + width, run + 2))
        near = left + width + space
        top.shapes(metal).insert(DBox(near, 1, near + neighbour, 1 + run))

    # SUBSTRATE TIE
    if tie:
        box = DBox(-20, -20, -19, -19)
        top.shapes(layout.layer(*ACTIV)).insert(box)
        top.shapes(layout.layer(*PSD)).insert(box.enlarged(0.2, 0.2))

    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--layer", choices=sorted(LAYERS), default="Metal1")
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--space", type=float, action="append", required=True)
    parser.add_argument("--run", type=float, required=True)
    parser.add_argument("--neighbour", type=float, required=True)
    parser.add_argument("--no-tie", action="store_true")
    arguments = parser.parse_args()
    draw(arguments.gds, arguments.layer, arguments.width, arguments.space, arguments.run,
         arguments.neighbour, not arguments.no_tie)
