# Zebline core layout plot

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Layers drawn, bottom first, with their colours
LAYERS = [
    ((64, 20), "nwell", "#e8e0a0"),
    ((86, 20), "rpm", "#f0c8f0"),
    ((65, 20), "diff", "#60b060"),
    ((65, 44), "tap", "#a0d0a0"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li", "#8080ff"),
    ((68, 20), "met1", "#4060c0"),
    ((69, 20), "met2", "#c08040"),
]


def main():
    source = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/zebline_core.gds")
    target = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
    print(f"reading {source}")
    cell = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0

    # Group polygons by layer
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(9, 9 * height / width + 1.0), dpi=100)
    for key, name, colour in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=0.6, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {width:.1f} um x {height:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}, {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
