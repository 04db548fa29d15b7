#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py : small picture of a drawn block
# ----------------------------------------------------------------------------
import argparse
import io
import pathlib

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from PIL import Image

# layer, colour, opacity, in drawing order
STYLE = [
    ((64, 20), "#d9c27a", 0.35),   # nwell
    ((65, 20), "#3fa34d", 0.70),   # diff
    ((65, 44), "#7b5ea7", 0.70),   # tap
    ((66, 20), "#d6453d", 0.70),   # poly
    ((67, 20), "#6f7fa8", 0.45),   # li
    ((68, 20), "#3b7dd8", 0.35),   # met1
    ((69, 20), "#d88b2c", 0.55),   # met2
    ((70, 20), "#8a6fbf", 0.25),   # met3
    ((89, 44), "#c94f8a", 0.25),   # capm
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=7.0, help="inches")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)

    figure, axes = plt.subplots(figsize=(args.width, height + 0.4))
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, linewidths=0))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=10)
    axes.tick_params(labelsize=8)
    figure.tight_layout()

    # a 64-colour palette keeps the committed picture to a few tens of kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=110)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    image.save(args.png, optimize=True)


if __name__ == "__main__":
    main()
