#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom up: (layer, datatype), name, colour, opacity
STACK = [
    ((64, 20), "nwell", "#c8b400", 0.15),
    ((65, 20), "diff", "#2e8b22", 0.55),
    ((65, 44), "tap", "#6b4f1d", 0.55),
    ((66, 20), "poly", "#d01c1c", 0.55),
    ((86, 20), "rpm", "#ff69b4", 0.25),
    ((67, 20), "li", "#7a3db8", 0.35),
    ((68, 20), "met1", "#1f5fd0", 0.35),
    ((69, 20), "met2", "#e07b00", 0.35),
    ((70, 20), "met3", "#00a3a3", 0.25),
    ((89, 44), "capm", "#5a5a5a", 0.35),
    ((71, 20), "met4", "#8fbc00", 0.25),
]


def main(gds, output, size_in=9.0):
    cell = gdstk.read_gds(gds).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = size_in * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(size_in, height + 0.6))
    handles = []
    for key, name, colour, alpha in STACK:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolor=colour, edgecolor="none", alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center", color="black")
    axes.set(xlim=(x0, x1), ylim=(y0, y1), aspect="equal", xlabel="um", ylabel="um")
    axes.set_title(f"{cell.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=9)
    axes.legend(handles=handles, fontsize=7, loc="upper left", ncol=len(handles), bbox_to_anchor=(0, -0.08))
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
