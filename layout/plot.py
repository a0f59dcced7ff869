import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from layout.common import LAYER  # noqa: E402

# drawing order and colours, lowest first
STYLE = [
    ("NWell", "#c8e6c9"), ("Activ", "#66bb6a"), ("GatPoly", "#e53935"), ("PolyRes", "#ad1457"),
    ("Metal1", "#1e88e5"),
    ("Metal2", "#8e24aa"), ("Metal3", "#fb8c00"), ("Metal4", "#00897b"), ("Metal5", "#6d4c41"),
    ("MIM", "#fdd835"), ("TopMetal1", "#757575"),
]


def plot(gds, png, title):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(7, 7), dpi=110)
    for name, colour in STYLE:
        number, datatype = LAYER[name]
        shapes = [p.points for p in polygons if p.layer == number and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
