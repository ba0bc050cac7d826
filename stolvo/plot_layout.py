"""Routing of the logic from the flow's GDS as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# GDS layer, datatype and colour of each routing layer; M1 lies mostly inside the cells
LAYERS = {"M2": (20, 0, "#1f77b4"), "M3": (30, 0, "#d62728"), "M4": (40, 0, "#2ca02c"),
          "M5": (50, 0, "#9467bd"), "M6": (60, 0, "#ff7f0e"), "M7": (70, 0, "#8c564b")}
BOUNDARY = (100, 0)
TOP = "stolvo_logic"


def boxes_um(layout, cell, layer, datatype):
    """Every shape of one layer in the flattened top cell, as boxes in micrometres."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        boxes.append([(box.left * layout.dbu, box.bottom * layout.dbu),
                      (box.right * layout.dbu, box.bottom * layout.dbu),
                      (box.right * layout.dbu, box.top * layout.dbu),
                      (box.left * layout.dbu, box.top * layout.dbu)])
        shapes.next()
    return boxes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.plot_layout")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/layout.png"))
    args = parser.parse_args(argv)
    if not args.gds.exists():
        print(f"plot_layout: {args.gds} does not exist", file=sys.stderr)
        return 1
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(args.gds))
    cell = layout.cell(TOP)
    if cell is None:
        print(f"plot_layout: {args.gds} holds no cell {TOP}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.0, 6.3), dpi=110)
    drawn = 0
    for name, (layer, datatype, colour) in LAYERS.items():
        boxes = boxes_um(layout, cell, layer, datatype)
        drawn += len(boxes)
        axis.add_collection(PolyCollection(boxes, facecolors=colour, edgecolors="none",
                                           alpha=0.7, label=f"{name} ({len(boxes)})"))
    if drawn == 0:
        print("plot_layout: the GDS holds no routing", file=sys.stderr)
        return 1
    outline = cell.dbbox()
    axis.set_xlim(outline.left, outline.right)
    axis.set_ylim(outline.bottom, outline.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (µm)")
    axis.set_ylabel("y (µm)")
    axis.set_title(f"{TOP}, routed, {outline.width():.1f} × {outline.height():.1f} µm", fontsize=9)
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), ncol=6, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
