"""One sky130_fd_pr__cap_mim_m3_1: capm over a met3 bottom plate, met4 on top.

The met3 rim round the capm carries via2 all round to a met2 frame of the
same outline, so the bottom plate can be reached on met2 or met3 from any
side.
"""

from dataclasses import dataclass

from slant.layout.draw import Box, Canvas
from slant.layout.guard_ring import ring_sides
from slant.sizes import MimSizes
from slant.tech import snap, value

# Magic measures capm.8 from the via2 cut grown by via2.4, so the cuts keep
# both from the capm.
VIA2_CLEARANCE = snap(value("capm.8") + value("via2.4"))


@dataclass
class MimPlan:
    sizes: MimSizes
    capm: Box
    top: Box          # met4 over the via3 array
    bottom: Box       # met3 outline
    frame: Box        # met2 outline
    rim: float
    via3_pitch: float


def rim_width():
    """Least rim that holds a via2 row clear of the capm and enclosed by met3."""
    least = VIA2_CLEARANCE + value("via2.1a") + value("m3.4")
    return snap(max(least, value("capm.3"), value("m3.1")))


def _snapped(box):
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def plan(sizes):
    capm = Box(0.0, 0.0, sizes.width, sizes.length)
    rim = rim_width()
    top = _snapped(capm.grow(-(value("capm.4") - value("m4.3"))))
    outline = _snapped(capm.grow(rim))
    return MimPlan(sizes, capm, top, outline, outline, rim, snap(value("via3.1") + value("via3.2")))


def _via2_runs(capm, rim):
    """Boxes one via2 wide along the rim; the side columns stop a via2 space short of the rows."""
    via, space = value("via2.1a"), value("via2.2")
    near, far = VIA2_CLEARANCE, VIA2_CLEARANCE + via
    end = snap(rim - value("via2.5"))
    return [
        Box(capm.x0 - end, capm.y1 + near, capm.x1 + end, capm.y1 + far),
        Box(capm.x0 - end, capm.y0 - far, capm.x1 + end, capm.y0 - near),
        Box(capm.x0 - far, capm.y0 - near + space, capm.x0 - near, capm.y1 + near - space),
        Box(capm.x1 + near, capm.y0 - near + space, capm.x1 + far, capm.y1 + near - space),
    ]


def mim_capacitor(layout, width=20.0, length=20.0, name="slant_mim"):
    """Draw the capacitor; returns the canvas and its plan. Pins: TOP on met4, BOT on met2.

    The met4 stays inside the capm outline; it may be extended outward in
    met4 to reach the top plate from any side.
    """
    sizes = MimSizes(width, length)
    mim = plan(sizes)
    canvas = Canvas(layout, name)

    # bottom plate and its contacted rim
    canvas.rect("capm", mim.capm)
    canvas.rect("met3", mim.bottom)
    for side in ring_sides(mim.capm, mim.rim):
        canvas.rect("met2", side)
    for run in _via2_runs(mim.capm, mim.rim):
        canvas.cuts("via2", run, value("via2.1a"), value("via2.2"))

    # top plate
    canvas.cuts("via3", mim.capm.grow(-value("capm.4")), value("via3.1"), value("via3.2"))
    canvas.rect("met4", mim.top)

    left = ring_sides(mim.capm, mim.rim)[2]
    canvas.pin("met4", mim.top, "TOP")
    canvas.pin("met2", left, "BOT")
    return canvas, mim
