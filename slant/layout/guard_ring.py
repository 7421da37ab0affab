"""Closed tap rings: p+ tap at VSS, or n+ tap in n-well at VDD."""

from dataclasses import dataclass, replace

from slant.layout.draw import Box, Canvas
from slant.sizes import RingSizes
from slant.tech import snap, value

# layers of a ring's block that must stay inside its hole; an n ring carries its own n-well
BLOCK_LAYERS = ("diff", "poly", "nwell", "dnwell", "capm")
SIDES = ("top", "bottom", "left", "right")


@dataclass(frozen=True)
class Ring:
    """A guard ring as the generator placed it: the clear box inside it, its width and net, and its block."""
    name: str
    kind: str                 # p: p+ tap at VSS; n: n+ tap in n-well at VDD
    inner: Box
    width: float
    net: str
    block: Box                # what the ring surrounds
    block_layers: tuple = BLOCK_LAYERS

    @property
    def outer(self):
        return self.inner.grow(self.width)

    def sides(self):
        return dict(zip(SIDES, ring_sides(self.inner, self.width)))

    def moved(self, dx, dy, flip=False):
        """The ring of a cell placed at (dx, dy), mirrored left to right first if flip."""
        def move(box):
            if flip:
                box = Box(-box.x1, box.y0, -box.x0, box.y1)
            return Box(snap(box.x0 + dx), snap(box.y0 + dy), snap(box.x1 + dx), snap(box.y1 + dy))
        return replace(self, inner=move(self.inner), block=move(self.block))

    def renamed(self, name):
        return replace(self, name=name)


def ring_record(name, kind, inner, width, block, net=None, block_layers=None):
    """The Ring that guard_ring draws with these arguments."""
    if block_layers is None:
        block_layers = tuple(layer for layer in BLOCK_LAYERS if not (kind == "n" and layer == "nwell"))
    snapped = lambda box: Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))
    return Ring(name, kind, snapped(inner), width, net or ("VSS" if kind == "p" else "VDD"), snapped(block),
                block_layers)


def ring_sides(inner, width):
    """Top and bottom run the full outer width, left and right fill between."""
    outer = inner.grow(width)
    return [
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _frame(canvas, layer, inner, width):
    for side in ring_sides(inner, width):
        canvas.rect(layer, side)


def _cut_runs(inner, width, size, margin_across, gap):
    """Boxes that hold the cuts of each side, kept clear of the corners' cuts."""
    top, bottom, left, right = ring_sides(inner, width)
    across = (width - size) / 2
    if across < margin_across - 1e-9:
        raise ValueError("ring too narrow for its cuts")
    runs = [top.grow(-gap, -across), bottom.grow(-gap, -across)]
    runs += [Box(left.x0 + across, inner.y0 + gap, left.x1 - across, inner.y1 - gap),
             Box(right.x0 + across, inner.y0 + gap, right.x1 - across, inner.y1 - gap)]
    return [run for run in runs if run.width >= size - 1e-9 and run.height >= size - 1e-9]


def guard_ring(layout, inner, kind="p", width=0.5, net=None, name=None):
    """Draw a closed ring of contacted tap around the clear box `inner`.

    A p ring is p+ tap (psdm) on the substrate, for VSS. An n ring is n+ tap
    (nsdm) in an n-well ring, for VDD. Both carry licon, li, mcon and met1 all
    round, and the net's label on met1.
    """
    sizes = RingSizes(kind, width)
    net = net or ("VSS" if kind == "p" else "VDD")
    canvas = Canvas(layout, name or f"slant_ring_{kind}")
    implant = "psdm" if kind == "p" else "nsdm"
    implant_margin = value("psd.5b") if kind == "p" else value("nsd.5b")

    _frame(canvas, "tap", inner, sizes.width)
    _frame(canvas, implant, inner.grow(-implant_margin), sizes.width + 2 * implant_margin)
    if kind == "n":
        margin = max(value("difftap.10"), (value("nwell.1") - sizes.width) / 2)
        _frame(canvas, "nwell", inner.grow(-margin), sizes.width + 2 * margin)

    licon, mcon = value("licon.1"), value("ct.1")
    for run in _cut_runs(inner, sizes.width, licon, value("licon.5c"), 0.12):
        canvas.cuts("licon", run, licon, value("licon.2"))
    _frame(canvas, "li", inner, sizes.width)
    for run in _cut_runs(inner, sizes.width, mcon, value("m1.4"), 0.14):
        canvas.cuts("mcon", run, mcon, value("ct.2"))
    _frame(canvas, "met1", inner, sizes.width)

    left = ring_sides(inner, sizes.width)[2]
    canvas.pin("met1", Box(left.x0, left.cy - sizes.width / 2, left.x1, left.cy + sizes.width / 2), net)
    return canvas
