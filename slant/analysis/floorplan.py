"""The floorplan picture of slant_vco in doc/vco.rst, drawn from its GDS.

    python -m slant.analysis.floorplan build/gds/slant_vco.gds doc/vco_floorplan.png
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon, Rectangle  # noqa: E402

from slant.checks.gds import read_top  # noqa: E402
from slant.checks.inputs import CheckError  # noqa: E402
from slant.tech import LAYERS  # noqa: E402

# drawn from the bottom up
STYLE = [("poly", "#b8b8b8", 1.0), ("met3", "#3a7bd5", 0.8), ("met4", "#2e9e5b", 0.7), ("met5", "#d9822b", 0.55)]
PINS = ("VDD", "VSS", "VTUNE", "IREF", "OUTP", "OUTN")


def _region(layout, cell, name, recursive=True):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def _labels(layout, top):
    found = {}
    for name in LAYERS:
        if not name.endswith(".label"):
            continue
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def draw(path, target):
    layout, top = read_top(path)
    dbu = layout.dbu
    figure, axes = plt.subplots(figsize=(5.2, 7.0), dpi=110)
    for name, colour, alpha in STYLE:
        for polygon in _region(layout, top, name).each():
            points = [(point.x * dbu, point.y * dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))

    cores = [instance for instance in top.each_inst()]
    if len(cores) != 1:
        raise CheckError(f"{path}: expected the core as the one instance in {top.name}, found {len(cores)}")
    box = cores[0].bbox()
    axes.add_patch(Rectangle((box.left * dbu, box.bottom * dbu), box.width() * dbu, box.height() * dbu,
                             fill=False, edgecolor="black", linewidth=1.0))
    axes.text(box.center().x * dbu, box.bottom * dbu + 25, "slant_vco_core", ha="center", fontsize=8)

    labels = _labels(layout, top)
    missing = [pin for pin in PINS if pin not in labels]
    if missing:
        raise CheckError(f"{path}: no top-level label for {', '.join(missing)}")
    for pin in PINS:
        x, y = labels[pin]
        axes.plot([x], [y], marker="o", markersize=3, color="black")
        axes.annotate(pin, (x, y), xytext=(4, 4), textcoords="offset points", fontsize=7)

    whole = top.dbbox()
    axes.set_xlim(whole.left - 10, whole.right + 10)
    axes.set_ylim(whole.bottom - 10, whole.top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    handles = [Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha) for _, colour, alpha in STYLE]
    axes.legend(handles, [name for name, _, _ in STYLE], loc="upper right", fontsize=7)
    axes.set_title(f"{top.name}, drawn from its GDS by slant/analysis/floorplan.py", fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m slant.analysis.floorplan LAYOUT.gds PICTURE.png")
        return 2
    try:
        draw(*arguments)
    except CheckError as error:
        print(f"floorplan: {error}")
        return 1
    print(f"wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
