import argparse
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# LAYER COLOURS, BOTTOM UP
LAYERS = [
    ((31, 0), "NWell", "#a0c8f0", 0.3),
    ((1, 0), "Activ", "#3cb043", 0.6),
    ((14, 0), "pSD", "#e0c020", 0.25),
    ((5, 0), "GatPoly", "#d03030", 0.7),
    ((8, 0), "Metal1", "#3060d0", 0.45),
    ((10, 0), "Metal2", "#b050c0", 0.45),
    ((30, 0), "Metal3", "#20a0a0", 0.4),
    ((67, 0), "Metal5", "#808080", 0.35),
    ((126, 0), "TopMetal1", "#e08030", 0.35),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="ramis_ref")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--out", type=Path, help="default doc/CELL_layout.png")
    arguments = parser.parse_args()
    arguments.gds = arguments.gds or ROOT / f"build/gds/{arguments.cell}.gds"
    arguments.out = arguments.out or ROOT / f"doc/{arguments.cell}_layout.png"

    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"{arguments.gds} holds no cell {arguments.cell}")

    extent = cell.dbbox()
    height = min(6.5, max(2.6, 5.6 * extent.height() / extent.width() + 1.2))
    figure, axes = plt.subplots(figsize=(7, height), dpi=110)
    for (number, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        outlines = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    axes.set_xlim(extent.left - 1, extent.right + 1)
    axes.set_ylim(extent.bottom - 1, extent.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{arguments.cell}, {extent.width():.1f} x {extent.height():.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
