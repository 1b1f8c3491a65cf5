import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawing order and colours, lowest layer first
STYLE = [
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#1f5f8f"),
    ((66, 20), "poly", "#c03030"),
    ((67, 20), "li1", "#8a5ab0"),
    ((68, 20), "met1", "#3060d0"),
    ((69, 20), "met2", "#d08020"),
    ((70, 20), "met3", "#20a0a0"),
    ((89, 44), "capm", "#909090"),
    ((71, 20), "met4", "#b0b020"),
]


def draw(axes, polygons, title):
    for layer, name, colour in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour,
                                           alpha=0.35, linewidth=0.3, label=name))
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("um", fontsize=8)
    axes.tick_params(labelsize=7)


def main(gds, png):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    figure, (pixel_axes, column_axes) = plt.subplots(
        1, 2, figsize=(8, 7), gridspec_kw={"width_ratios": [2.2, 1]})
    draw(pixel_axes, cells["pixel"].get_polygons(), "pixel, 15 um pitch")
    draw(column_axes, cells["pixel_array"].get_polygons(), "pixel_array, 16 rows and 2 dummies")
    pixel_axes.legend(loc="upper left", bbox_to_anchor=(0, -0.08), ncol=5, fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
