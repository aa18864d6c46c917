#!/usr/bin/env python3
import argparse

import klayout.db
from klayout.db import DBox


def draw(path, count):
    """count unrelated top cells, each with a tie and a Metal1 strip; zero gives an empty library."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    for index in range(count):
        cell = layout.create_cell(f"top_{index}")
        cell.shapes(layout.layer(1, 0)).insert(DBox(0, 0, 1, 1))
        cell.shapes(layout.layer(14, 0)).insert(DBox(-0.2, -0.2, 1.2, 1.2))
        cell.shapes(layout.layer(8, 0)).insert(DBox(0.1, 0.1, 0.9, 0.9))
    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("count", type=int)
    arguments = parser.parse_args()
    draw(arguments.gds, arguments.count)
