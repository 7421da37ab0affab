"""Drawing on a klayout.db cell in micrometres."""

from dataclasses import dataclass
from math import floor
from pathlib import Path

import klayout.db as db

from slant.tech import LAYERS, snap, value

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write_gds(layout, path):
    """Write GDS without the library's time stamps, so that the same drawing gives the same file."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_cells(folder, makers):
    """Draw each (name, maker) on a layout of its own and write it to folder/NAME.gds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, maker in makers:
        layout = new_layout()
        maker(layout)
        write_gds(layout, folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def centred_run(start, stop, size, space):
    """Lower edges of as many cuts of `size` at pitch size + space as fit in [start, stop], centred."""
    count = floor(round((stop - start + space) / (size + space), 6))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


class Canvas:
    """One cell of a layout, drawn in micrometres on named kit layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    @property
    def name(self):
        return self.cell.name

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, box):
        to_dbu = lambda x: int(round(snap(x) / DBU))
        shape = db.Box(to_dbu(box.x0), to_dbu(box.y0), to_dbu(box.x1), to_dbu(box.y1))
        if shape.empty() or shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return box

    def polygon(self, layer, points):
        to_dbu = lambda x: int(round(snap(x) / DBU))
        self.cell.shapes(self.layer(layer)).insert(
            db.Polygon([db.Point(to_dbu(x), to_dbu(y)) for x, y in points]))

    def cuts(self, layer, box, size, space):
        """A centred array of square cuts inside box; returns the cut boxes."""
        placed = []
        for x in centred_run(box.x0, box.x1, size, space):
            for y in centred_run(box.y0, box.y1, size, space):
                placed.append(self.rect(layer, Box(x, y, x + size, y + size)))
        if not placed:
            raise ValueError(f"no {layer} cut fits in {box}")
        return placed

    def pin(self, metal, box, net):
        """A pin shape and its label on a metal, over drawn metal of the same net."""
        self.rect(f"{metal}.pin", box)
        number, datatype = LAYERS[f"{metal}.label"]
        to_dbu = lambda x: int(round(snap(x) / DBU))
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            db.Text(net, db.Trans(db.Point(to_dbu(box.cx), to_dbu(box.cy)))))

    def place(self, other, dx=0.0, dy=0.0, mirror_x=False):
        to_dbu = lambda x: int(round(snap(x) / DBU))
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, to_dbu(dx), to_dbu(dy))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def strip_labels(self):
        """Remove every label and pin shape of this cell, before the cell's own pins are drawn."""
        for name in LAYERS:
            if name.endswith((".label", ".pin")):
                self.cell.shapes(self.layer(name)).clear()

    def bbox(self, layer=None):
        box = self.cell.bbox() if layer is None else self.cell.bbox(self.layer(layer))
        return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def contact_column(canvas, x, y0, y1, metal_y0, metal_y1, metal_width):
    """licon, li, mcon and met1 up a diffusion or tap column centred on x, contacts within y0..y1."""
    licon, mcon = value("licon.1"), value("ct.1")
    cuts = canvas.cuts("licon", Box(x - licon / 2, y0 + 0.06, x + licon / 2, y1 - 0.06), licon, value("licon.2"))
    vias = canvas.cuts("mcon", Box(x - mcon / 2, y0 + 0.08, x + mcon / 2, y1 - 0.08), mcon, value("ct.2"))

    # the two arrays are centred on different pitches, so on some widths the mcon ends pass the licon's li
    low = min(cuts[0].y0 - value("li.5"), vias[0].y0)
    high = max(cuts[-1].y1 + value("li.5"), vias[-1].y1)
    canvas.rect("li", Box(x - licon / 2, low, x + licon / 2, high))
    canvas.rect("met1", Box(x - metal_width / 2, metal_y0, x + metal_width / 2, metal_y1))


def via1_column(canvas, box):
    """via1 cuts over box, kept via.5a inside it on every side, where met1 and met2 both cover box."""
    return canvas.cuts("via1", box.grow(-value("via.5a")), value("via.1a"), value("via.2"))


# cut, size, spacing and the enclosure that both metals keep on every side
VIA_LEVELS = [
    ("met1", "met2", "via", value("via.1a"), value("via.2"), max(value("via.5a"), value("m2.5"))),
    ("met2", "met3", "via2", value("via2.1a"), value("via2.2"), max(value("via2.5"), value("m3.4"))),
    ("met3", "met4", "via3", value("via3.1"), value("via3.2"), max(value("via3.5"), value("m4.3"))),
    ("met4", "met5", "via4", value("via4.1"), value("via4.2"), max(value("via4.4"), value("m5.3"))),
]
METALS = ["met1", "met2", "met3", "met4", "met5"]


def stack_fits(box, bottom, top):
    """Whether every cut level of a stack from `bottom` to `top` holds at least one cut in box."""
    low, high = METALS.index(bottom), METALS.index(top)
    return all(min(box.width, box.height) >= size + 2 * enclosure
               for _, _, _, size, _, enclosure in VIA_LEVELS[low:high])


def stack_cut_count(box, cut):
    """Cuts that via_stack draws over box at one level."""
    for _, _, name, size, space, enclosure in VIA_LEVELS:
        if name == cut or (name == "via" and cut == "via1"):
            inside = box.grow(-enclosure)
            return len(centred_run(inside.x0, inside.x1, size, space)) * len(centred_run(inside.y0, inside.y1, size, space))
    raise ValueError(f"no via level {cut}")


def via_stack(canvas, box, bottom, top):
    """Metal on every level from `bottom` to `top` over box, joined by a cut array at each step."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"no via stack from {bottom} up to {top}")
    for below, above, cut, size, space, enclosure in VIA_LEVELS[low:high]:
        canvas.rect(below, box)
        canvas.rect(above, box)
        canvas.cuts("via1" if cut == "via" else cut, box.grow(-enclosure), size, space)
    return box
