"""Generates doc/column_layout.png, a plot of the drawn column's main layers, from its GDS.

    python -m layout.plot [build/gds/sawtail_column.gds] [doc/column_layout.png]
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from layout import layers  # noqa: E402

# drawn from the bottom up
SHOWN = [
    ("nwell", layers.NWELL, "#f2e6c9", 1.0),
    ("diff", layers.DIFF, "#3a9a3a", 0.8),
    ("tap", layers.TAP, "#1f5f1f", 0.8),
    ("poly", layers.POLY, "#d03030", 0.8),
    ("li", layers.LI, "#8a5ac8", 0.45),
    ("met1", layers.MET1, "#3070d0", 0.35),
    ("met2", layers.MET2, "#d08a20", 0.35),
    ("met3", layers.MET3, "#20a0a0", 0.35),
]


def main(source, target):
    library = gdstk.read_gds(source)
    top = next(cell for cell in library.top_level() if cell.name == "sawtail_column")
    flat = top.copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()

    figure, axes = plt.subplots(figsize=(3.2, 3.2 * (y1 - y0) / (x1 - x0) * 0.55 + 0.6), dpi=110)
    for name, layer, colour, alpha in SHOWN:
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.set_title("sawtail_column", fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sawtail_column.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png")
