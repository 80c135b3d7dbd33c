# Layout picture

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers drawn, bottom first, as (layer, datatype): colour, opacity
STYLE = {
    (31, 0): ("#c8e6c9", 0.6),
    (1, 0): ("#4caf50", 0.8),
    (5, 0): ("#e53935", 0.8),
    (128, 0): ("#ff9800", 0.8),
    (8, 0): ("#1e88e5", 0.5),
    (10, 0): ("#8e24aa", 0.5),
    (30, 0): ("#00897b", 0.6),
    (50, 0): ("#fdd835", 0.6),
    (36, 0): ("#616161", 0.15),
}


def main(gds, cell_name, png):
    print(f"plot: reading {gds}")
    cell = next(c for c in gdstk.read_gds(gds).cells if c.name == cell_name)
    flat = cell.copy(cell_name + "_flat").flatten()

    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for key, (colour, alpha) in STYLE.items():
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in flat.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=7, weight="bold")

    (x1, y1), (x2, y2) = flat.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x2 - x1:.1f} x {y2 - y1:.1f} um")
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
