#!/usr/bin/env python3
"""Draw doc/lna_layout.png and doc/cbamp_layout.png from build/layout/lna.gds and
build/layout/cbamp.gds, which `make layout` writes."""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn bottom to top; cuts, implants and markers are left out to keep the plot readable
LAYERS = [
    ("diff", (65, 20), "#2e8b57", 0.55),
    ("tap", (65, 44), "#8fbc8f", 0.55),
    ("poly", (66, 20), "#d62728", 0.55),
    ("poly res", (66, 13), "#ff9896", 0.9),
    ("li", (67, 20), "#9467bd", 0.35),
    ("met1", (68, 20), "#1f77b4", 0.35),
    ("met2", (69, 20), "#e377c2", 0.35),
    ("met3", (70, 20), "#17becf", 0.35),
    ("capm", (89, 44), "#bcbd22", 0.5),
    ("met4", (71, 20), "#ff7f0e", 0.25),
]


def draw(gds, png):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 7.5
    height = min(10.0, max(4.0, width * (y1 - y0) / (x1 - x0)))
    figure, axes = plt.subplots(figsize=(width, height), dpi=110)
    handles = []
    for name, key, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                           alpha=alpha, rasterized=True))
        handles.append(Patch(facecolor=colour, alpha=max(alpha, 0.5), label=name))
    placed = []
    for label in sorted(cell.labels, key=lambda item: tuple(item.origin)):
        if label.layer != 68 or label.texttype != 5:
            continue
        x, y = label.origin
        crowd = sum(1 for px, py in placed if abs(px - x) < 8 and abs(py - y) < 4)
        placed.append((x, y))
        axes.annotate(label.text, (x, y), xytext=(0, 11 * crowd), textcoords="offset points",
                      fontsize=8, weight="bold", ha="center", va="center",
                      arrowprops={"arrowstyle": "-", "lw": 0.6} if crowd else None,
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.8, "lw": 0})

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110, bbox_inches="tight")
    plt.close(figure)


def main():
    root = Path(__file__).resolve().parent.parent
    for name in ("lna", "cbamp"):
        gds = root / "build" / "layout" / f"{name}.gds"
        if not gds.is_file():
            print(f"{gds} is missing: run make layout first", file=sys.stderr)
            return 1
        draw(gds, root / "doc" / f"{name}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
