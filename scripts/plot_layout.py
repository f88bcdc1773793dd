#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    Picture of the drawn core's layout
# ==============================================================================
"""Render build/layout/core.gds to doc/figures/core_layout.png."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Layers from the bottom up, with colour and opacity. Cuts are left out.
LAYERS = [
    ("NWell", (31, 0), "#c8c864", 0.35),
    ("nBuLay", (32, 0), "#7f5fa0", 0.30),
    ("Activ", (1, 0), "#00a000", 0.60),
    ("GatPoly", (5, 0), "#d00000", 0.70),
    ("Metal1", (8, 0), "#3050ff", 0.45),
    ("Metal2", (10, 0), "#d040d0", 0.40),
    ("Metal3", (30, 0), "#00a0a0", 0.45),
    ("Metal4", (50, 0), "#a06000", 0.55),
    ("Metal5", (67, 0), "#8080ff", 0.40),
    ("MIM", (36, 0), "#404040", 0.30),
    ("TopMetal1", (126, 0), "#ff8080", 0.35),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/figures/core_layout.png"))
    parser.add_argument("--cell", default="core")
    args = parser.parse_args()

    # flat polygons by layer
    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.top_level() if cell.name == args.cell)
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()

    # layers
    figure, axes = plt.subplots(figsize=(8, 5.9), dpi=100)
    handles = []
    for name, key, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # scale bar of 100 um
    bar_x, bar_y = x0 + 10, y0 - 18
    axes.plot([bar_x, bar_x + 100], [bar_y, bar_y], color="black", linewidth=3)
    axes.text(bar_x + 50, bar_y - 4, "100 um", ha="center", va="top", fontsize=9)

    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 35, y1 + 5)
    axes.set_aspect("equal")
    axes.set_axis_off()
    axes.set_title(f"core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
