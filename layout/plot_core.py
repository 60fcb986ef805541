import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS DRAWN, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#c8c8c8", 0.5),      # NWell
    ((1, 0), "#2e8b57", 0.8),       # Activ
    ((5, 0), "#d62728", 0.8),       # GatPoly
    ((8, 0), "#1f3f9f", 0.5),       # Metal1
    ((10, 0), "#9467bd", 0.5),      # Metal2
    ((30, 0), "#ff7f0e", 0.6),      # Metal3
    ((50, 0), "#8c564b", 0.7),      # Metal4
    ((67, 0), "#17becf", 0.4),      # Metal5
    ((126, 0), "#bcbd22", 0.5),     # TopMetal1
]


def main():
    source, out = sys.argv[1], sys.argv[2]
    top = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(8, 5))
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
