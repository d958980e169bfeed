#!/usr/bin/env python3
"""Draw the built rx_term GDS as a small layer plot (doc/figures/layout_rx_term.png)."""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "rx_term.gds"
OUTPUT = ROOT / "doc" / "figures" / "layout_rx_term.png"

# drawn bottom to top; contacts and vias are left out to keep the plot readable
LAYERS = [
    ("deep n-well", (64, 18), "#d9c8e8", 1.0),
    ("n-well", (64, 20), "#b59ad1", 1.0),
    ("diffusion / tap", (65, 20), "#7fc97f", 1.0),
    (None, (65, 44), "#7fc97f", 1.0),
    ("poly", (66, 20), "#e8443a", 0.9),
    ("poly resistor", (66, 13), "#f4a6a0", 1.0),
    ("li", (67, 20), "#5b8fd9", 0.35),
    ("metal 1", (68, 20), "#4a4a9c", 0.45),
    ("metal 2", (69, 20), "#e3a21a", 0.7),
    ("metal 3", (70, 20), "#2aa198", 0.6),
    ("metal 4", (71, 20), "#6c6c6c", 0.35),
]


def polygons(layout, cell, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.top_cell()
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(9.0, 3.6), dpi=110)
    handles = []
    for name, gds_layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, gds_layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        if name:
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    for text_layer in ((68, 5), (70, 5), (71, 5)):
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                # the five code buses are 0.7 um apart, so their names are spread sideways
                x = text.x
                if text.string.startswith("code"):
                    x += (int(text.string[4:]) - 2) * 14.0
                axes.annotate(text.string, (x, text.y), fontsize=6, color="black",
                              ha="center", va="center",
                              bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"rx_term, {box.width():.1f} x {box.height():.1f} um, "
                   f"from {GDS.relative_to(ROOT) if GDS.is_relative_to(ROOT) else GDS} by doc/plot_layout.py",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
