"""Picture of build/layout/rx_core.gds for doc/rx_core_layout.png (python3 layout/plot.py)."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

LAYERS = [
    ((64, 20), "nwell", "#e8e0a0"),
    ((65, 20), "diff", "#60b060"),
    ((65, 44), "tap", "#206020"),
    ((66, 20), "poly", "#d04040"),
    ((89, 44), "mim", "#303030"),
    ((68, 20), "met1", "#4080ff"),
    ((69, 20), "met2", "#ff9020"),
    ((70, 20), "met3", "#20a0a0"),
    ((71, 20), "met4", "#a040c0"),
    ((72, 20), "met5", "#808080"),
]


def main(source=ROOT / "build/layout/rx_core.gds", target=ROOT / "doc/rx_core_layout.png"):
    top = gdstk.read_gds(str(source))["rx_core"]
    figure, axes = plt.subplots(figsize=(7.5, 6.5))
    for (layer, datatype), name, colour in LAYERS:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        fill = 0.15 if name == "met5" else 0.5
        axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour, edgecolors="none",
                                           alpha=fill, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("rx_core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
