#!/usr/bin/env python3
import argparse

import klayout.db
from klayout.db import DBox

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
TIE = DBox(0, 0, 1, 1)


def draw(path, areas, decoys=False, metal=True):
    """Each area is (dx, dy, width, height): an N+ box whose upper right corner sits (dx, dy)
    from the tie's upper right corner, so that corner is hypot(dx, dy) from the tie."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lub_case")

    def put(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    # SUBSTRATE TIE
    put(ACTIV, TIE)
    put(PSD, TIE.enlarged(0.2, 0.2))
    if metal:
        put(METAL1, TIE.enlarged(-0.1, -0.1))

    # N+ AREAS
    for dx, dy, width, height in areas:
        right, upper = TIE.right + dx, TIE.top + dy
        put(ACTIV, DBox(right - width, upper - height, right, upper))
        if decoys:
            # p+ Activ in an N-well beside the area is a PMOS, not a tie
            well = DBox(right + 1, upper - 4, right + 5, upper)
            put(NWELL, well)
            put(ACTIV, well.enlarged(-1, -1))
            put(PSD, well.enlarged(-0.8, -0.8))

    if decoys:
        # N+ Activ in an N-well far from the tie is a well tap
        well = DBox(-60, -5, -50, 5)
        put(NWELL, well)
        put(ACTIV, well.enlarged(-1, -1))

    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--area", nargs=4, type=float, action="append", default=[],
                        metavar=("DX", "DY", "WIDTH", "HEIGHT"))
    parser.add_argument("--decoys", action="store_true")
    parser.add_argument("--no-metal", action="store_true")
    arguments = parser.parse_args()
    draw(arguments.gds, arguments.area, arguments.decoys, not arguments.no_metal)
