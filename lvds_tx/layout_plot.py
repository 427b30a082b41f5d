"""The drawn blocks side by side, as a PNG for the documents.

python3 -m lvds_tx.layout_plot OUTPUT.png build/layout/BLOCK.gds ...
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# sky130 drawing layers, bottom to top
LAYERS = [
    ("nwell", (64, 20), "#c8c8ff"),
    ("diff", (65, 20), "#5fbf5f"),
    ("poly", (66, 20), "#d04040"),
    ("li1", (67, 20), "#a0a0a0"),
    ("met1", (68, 20), "#4060ff"),
    ("met2", (69, 20), "#c060c0"),
    ("met3", (70, 20), "#40c0c0"),
    ("capm", (89, 44), "#e0a030"),
    ("met4", (71, 20), "#808000"),
]


def shapes(path):
    """Polygons of each layer of the top cell, flattened, in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    found = {}
    for name, (number, datatype), _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        found[name] = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                       for polygon in region.each()]
    return top.name, top.dbbox(), found


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    target, sources = Path(argv[0]), [Path(name) for name in argv[1:]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        print(f"no layout: {', '.join(missing)} (run make layout)", file=sys.stderr)
        return 1

    # a single cell, such as the macro, gets a larger picture of its own
    size = (3.2 * len(sources), 3.6) if len(sources) > 1 else (7.0, 6.0)
    figure, axes = plt.subplots(1, len(sources), figsize=size, dpi=100)
    for axis, path in zip(axes if len(sources) > 1 else [axes], sources):
        name, box, found = shapes(path)
        for layer, _, colour in LAYERS:
            if found.get(layer):
                axis.add_collection(PolyCollection(found[layer], facecolors=colour, edgecolors="none", alpha=0.45))
        axis.set_xlim(box.left, box.right)
        axis.set_ylim(box.bottom, box.top)
        axis.set_aspect("equal")
        axis.set_title(f"{name}\n{box.width():.0f} x {box.height():.0f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
