#!/usr/bin/env python3
"""fw_core layout plot"""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers drawn, bottom first, with their colours
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 44), "tap", "#a0c8a0"),
    ((65, 20), "diff", "#40a040"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li", "#a080d0"),
    ((68, 20), "met1", "#4060e0"),
    ((69, 20), "met2", "#e080c0"),
    ((70, 20), "met3", "#30b0b0"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--zoom", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"))
    arguments = parser.parse_args()

    print(f"plot_layout: reading {arguments.gds}")
    library = gdstk.read_gds(arguments.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 6))

    # Draw each layer as one translucent collection
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))

    (x0, y0), (x1, y1) = top.bounding_box()
    if arguments.zoom:
        x0, y0, x1, y1 = arguments.zoom
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)
    print(f"plot_layout: wrote {arguments.png}")


if __name__ == "__main__":
    main()
