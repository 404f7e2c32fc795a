#!/usr/bin/env python3
"""Drawn layers of a GDS cell as a PNG, with the cells it places outlined."""

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

# layer, colour, opacity, from the bottom up
LAYERS = [
    ("nwell", (64, 20), "#c8c8a0", 0.5),
    ("diff", (65, 20), "#2e8b57", 0.7),
    ("tap", (65, 44), "#6b8e23", 0.7),
    ("poly", (66, 20), "#d62728", 0.8),
    ("li1", (67, 20), "#9467bd", 0.4),
    ("met1", (68, 20), "#1f77b4", 0.4),
    ("met2", (69, 20), "#ff7f0e", 0.4),
    ("met3", (70, 20), "#17becf", 0.35),
    ("capm", (89, 44), "#8c564b", 0.6),
    ("met4", (71, 20), "#e377c2", 0.3),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="brolift_mdac1")
    parser.add_argument("--title", default="brolift_mdac1 as drawn by layout/mdac1.py")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"plot_layout: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1

    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(8, 1.2 + 6.2 * box.height() / box.width()), dpi=110)
    handles = []
    for name, (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

    # placed cells
    for instance in cell.each_inst():
        outline = instance.dbbox()
        axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                 fill=False, edgecolor="black", linewidth=0.8))
        axes.text(outline.left + 1, outline.top + 1, instance.cell.name, fontsize=6, va="bottom")

    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
