#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    picture of the drawn comparator core
# ==============================================================================
"""Generates doc/img/comp_core_layout.png from build/gds/comp_core.gds.

    python3 tools/plot_layout.py [GDS] [PNG]
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# ------------------------------------------------------------------------------
# Layers drawn, bottom first
# ------------------------------------------------------------------------------

LAYERS = [
    ((31, 0), "NWell", "#c8b4e0", 0.35),
    ((14, 0), "pSD", "#f0d080", 0.25),
    ((128, 0), "PolyRes", "#e09090", 0.6),
    ((1, 0), "Activ", "#40a040", 0.6),
    ((5, 0), "GatPoly", "#d03030", 0.7),
    ((8, 0), "Metal1", "#3060d0", 0.35),
    ((10, 0), "Metal2", "#d0a020", 0.35),
    ((30, 0), "Metal3", "#20a0a0", 0.45),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comp_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/comp_core_layout.png"
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(5.0, 8.0), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p for p in polygons if p.layer == layer and p.datatype == datatype]
        for shape in shapes:
            axes.add_patch(Polygon(shape.points, closed=True, facecolor=colour,
                                   edgecolor="none", alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=min(1.0, alpha + 0.3), label=name)

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x, um")
    axes.set_ylabel("y, um")
    axes.set_title("comp_core, %.1f um x %.1f um = %.1f um2" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    axes.legend(loc="lower left", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
