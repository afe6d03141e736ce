# =============================================================================
# dowchop/layout_plot.py
# Small plot of the drawn core
# =============================================================================

"""Plot of a GDS cell's main layers, as ``python3 -m dowchop.layout_plot GDS PNG``."""

from __future__ import annotations

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity, in drawing order
LAYERS = (
    (64, 20, "#f2e6a0", 0.5),   # nwell
    (65, 20, "#3cb043", 0.6),   # diffusion
    (66, 20, "#d02020", 0.6),   # poly
    (67, 20, "#8a6fdf", 0.4),   # li
    (68, 20, "#2060d0", 0.35),  # metal 1
    (69, 20, "#d040d0", 0.35),  # metal 2
    (70, 20, "#30c0c0", 0.3),   # metal 3
    (89, 44, "#ff9020", 0.4),   # MIM top plate
    (71, 20, "#606060", 0.3),   # metal 4
)


def plot(gds, png, cell_name="dowchop_core"):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise SystemExit(f"{gds} holds no cell {cell_name}")
    top = cells[cell_name]
    (left, bottom), (right, upper) = top.bounding_box()
    width, height = right - left, upper - bottom
    figure, axes = plt.subplots(figsize=(8, 8 * height / width + 0.6), dpi=100)
    for layer, datatype, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons],
                                           facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, upper)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {width:.1f} x {height:.1f} um")
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python3 -m dowchop.layout_plot GDS PNG [CELL]")
    sys.exit(plot(*sys.argv[1:]))
