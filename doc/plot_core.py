# Core layout plot: the drawn core's metals, poly and diffusion, its blocks outlined and named, a scale bar

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom up, with their colours
LAYERS = [("Activ", (1, 0), "#3cb043"), ("GatPoly", (5, 0), "#d62728"), ("Metal1", (8, 0), "#1f77b4"),
          ("Metal2", (10, 0), "#9467bd"), ("Metal3", (30, 0), "#ff7f0e"), ("Metal4", (50, 0), "#8c564b")]
WIDTH_IN = 9.0
DPI = 100


def instance_boxes(top, name):
    return [inst.dbbox() for inst in top.each_inst() if inst.cell.name == name]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("gombit_core")
    if top is None:
        raise SystemExit(f"plot_core: {gds} has no cell gombit_core")
    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, WIDTH_IN * box.height() / box.width() + 0.6), dpi=DPI)
    for name, (number, datatype), colour in LAYERS:
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.35,
                                           label=name))

    # blocks: the array (the columns' array16) and the column periphery under it, the row periphery
    # and the line drivers
    columns = instance_boxes(top, "col16")
    array = layout.cell("array16")
    outlines = []
    if columns and array is not None:
        left, right = min(b.left for b in columns), max(b.right for b in columns)
        rows = array.dbbox()
        outlines += [(db.DBox(left, rows.bottom, right, rows.top), "array: 16 columns x 16 rows of 3.60 x 1.10 um cells"),
                     (db.DBox(left, min(b.bottom for b in columns), right, rows.bottom),
                      "column periphery: precharge, write driver,\nsense amplifier, latch, output buffer")]
    outlines += [(b, "row decoder and\nwordline drivers") for b in instance_boxes(top, "rowdec")]
    outlines += [(b, "line\ndrivers") for b in instance_boxes(top, "drivers")]
    for outline, text in outlines:
        axes.add_patch(plt.Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                     fill=False, edgecolor="black", linewidth=1.2))
        axes.text(outline.center().x, outline.center().y, text, ha="center", va="center", fontsize=9,
                  bbox={"facecolor": "white", "alpha": 0.85, "edgecolor": "none"})

    # scale bar, 10 um, under the core
    y = box.bottom - 1.5
    axes.plot([box.left, box.left + 10], [y, y], color="black", linewidth=3)
    axes.text(box.left + 5, y - 0.6, "10 um", ha="center", va="top", fontsize=9)
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(y - 3, box.top + 1)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, 1.06), ncol=len(LAYERS), fontsize=8, frameon=False)
    axes.set_title(f"gombit_core, {box.width():.1f} x {box.height():.1f} um", fontsize=10, pad=22)
    figure.savefig(png, dpi=DPI, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:])
