"""PMOS current mirror of pfet_01v8_lvt fingers in one n-well, inside an n+ tap ring at VDD.

Each row is one diffusion strip: dummies, source units, the diode in the
middle, source units, dummies. Every gate is on IREF, strapped above the row,
and the diode's drain columns run up into that strap.
"""

from dataclasses import dataclass, field

from slant.layout.draw import Box, Canvas, contact_column
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.pair import COLUMN_METAL, GAP, column_centres, vertical_levels
from slant.sizes import MirrorSizes
from slant.tech import snap, value

RING_WIDTH = 0.5
RING_MARGIN = 0.5
TIE_WIDTH = 0.5
TIE_SPACE = 0.3       # a row's npc, poly and met1, and the ring's tap, to a well tie, with margin
SPINE = 0.5

DRAINS = {"diode": "IREF", "source": "OUT"}


@dataclass(frozen=True)
class Finger:
    row: int
    index: int
    device: str       # diode, source or dummy
    x0: float
    x1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2


@dataclass
class MirrorPlan:
    sizes: MirrorSizes
    fingers: list
    columns: list     # (x centre, net), the same in every row
    rows: list        # diffusion box of each row
    row_pitch: float
    ties: list        # n+ tap strip between each pair of rows
    buses: dict = field(default_factory=dict)    # net -> met2 bus of each row
    spines: dict = field(default_factory=dict)   # net -> met3 spines joining the rows
    ring_inner: Box = None
    ring_outer: Box = None
    pins: dict = field(default_factory=dict)     # net -> pin box
    rings: list = field(default_factory=list)


def _snapped(box):
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def row_devices(sizes):
    side = ["source"] * (sizes.source_per_row // 2)
    dummies = ["dummy"] * sizes.dummies
    return dummies + side + ["diode"] * sizes.diode_per_row + side + dummies


def plan(sizes):
    licon = value("licon.1")
    devices = row_devices(sizes)
    centres = column_centres(sizes.length, len(devices))

    columns = []
    for index, x in enumerate(centres):
        left = devices[index - 1] if index > 0 else "dummy"
        right = devices[index] if index < len(devices) else "dummy"
        shared_drain = left == right != "dummy" and (index - sizes.dummies) % 2 == 1
        columns.append((x, DRAINS[left] if shared_drain else "VDD"))

    low, high, _, top_contact, bottom_contact = vertical_levels(sizes.finger_width, ("OUT", "VDD", "IREF"))
    bottom = min(low, bottom_contact - value("licon.15"))
    top = max(high, top_contact + licon + value("licon.15"))
    row_pitch = snap(top - bottom + 2 * TIE_SPACE + TIE_WIDTH)
    length = snap(centres[-1] + licon / 2 + value("licon.5c"))
    rows = [Box(0.0, snap(row * row_pitch), length, snap(row * row_pitch + sizes.finger_width))
            for row in range(sizes.rows)]
    ties = [Box(0.0, snap(diffusion.y0 + top + TIE_SPACE), length, snap(diffusion.y0 + top + TIE_SPACE + TIE_WIDTH))
            for diffusion in rows[:-1]]

    fingers = []
    for row in range(sizes.rows):
        for index, device in enumerate(devices):
            x0 = snap(centres[index] + GAP / 2)
            fingers.append(Finger(row, index, device, x0, snap(x0 + sizes.length)))
    return MirrorPlan(sizes, fingers, columns, rows, row_pitch, ties)


def _draw_row(canvas, mirror, row, levels):
    sizes = mirror.sizes
    licon, mcon, via = value("licon.1"), value("ct.1"), value("via.1a")
    width = sizes.finger_width
    low, high, bus_levels, top_contact, bottom_contact = levels
    diffusion = mirror.rows[row]
    y = diffusion.y0
    fingers = [finger for finger in mirror.fingers if finger.row == row]
    gates = [finger for finger in fingers if finger.device != "dummy"]

    # diffusion, implant and threshold
    canvas.rect("diff", diffusion)
    canvas.rect("psdm", diffusion.grow(value("psd.5a")))
    canvas.rect("lvtn", diffusion.grow(value("lvtn.4b")))

    # gates up to one strap above the row
    contact = y + top_contact
    bar = canvas.rect("poly", Box(gates[0].x0, contact - value("licon.8a"),
                                  gates[-1].x1, contact + licon + value("licon.8a")))
    for finger in gates:
        canvas.rect("poly", Box(finger.x0, y - value("poly.8"), finger.x1, bar.y1))
    run = Box(bar.x0 + value("licon.8"), contact, bar.x1 - value("licon.8"), contact + licon)
    cuts = canvas.cuts("licon", run, licon, value("licon.2"))
    span = Box(cuts[0].x0, contact, cuts[-1].x1, contact + licon)
    canvas.rect("npc", span.grow(value("licon.15")))
    canvas.rect("li", span.grow(value("li.5"), 0.04))
    canvas.cuts("mcon", span, mcon, value("ct.2"))
    strap = canvas.rect("met1", Box(span.x0 - value("m1.5"), contact - value("m1.5"),
                                    span.x1 + value("m1.5"), contact + mcon + value("m1.5")))

    # source and drain columns, the diode's drains up into the gate strap
    for x, net in mirror.columns:
        contact_column(canvas, x, y, y + width, y + low, y + high, COLUMN_METAL)
        if net == "IREF":
            canvas.rect("met1", Box(x - COLUMN_METAL / 2, y + high, x + COLUMN_METAL / 2, strap.y1))
        y0, y1 = bus_levels[net]
        canvas.cuts("via1", Box(x - via / 2, y + y0 + value("via.5a"), x + via / 2, y + y1 - value("via.5a")),
                    via, value("via.2"))

    # IREF and OUT buses on met2; VDD follows once the ring is known
    reach = via / 2 + value("m2.5")
    x0, x1 = mirror.columns[0][0] - reach, mirror.columns[-1][0] + reach
    for net in ("IREF", "OUT"):
        y0, y1 = bus_levels[net]
        mirror.buses.setdefault(net, []).append(canvas.rect("met2", _snapped(Box(x0, y + y0, x1, y + y1))))

    # dummy gates: a bar below each dummy group, tied to the outer column's li
    groups = [(fingers[: sizes.dummies], mirror.columns[0][0]),
              (fingers[-sizes.dummies:], mirror.columns[-1][0])]
    for group, column in groups:
        y0 = y + bottom_contact
        cut = Box(column - licon / 2, y0, column + licon / 2, y0 + licon)
        bar = Box(min(group[0].x0, cut.x0 - value("licon.8")), y0 - value("licon.8a"),
                  max(group[-1].x1, cut.x1 + value("licon.8")), y0 + licon + value("licon.8a"))
        canvas.rect("poly", bar)
        for finger in group:
            canvas.rect("poly", Box(finger.x0, bar.y0, finger.x1, y + width + value("poly.8")))
        canvas.rect("licon", cut)
        canvas.rect("npc", cut.grow(value("licon.15")))
        canvas.rect("li", Box(cut.x0, cut.y0 - value("li.5"), cut.x1, y + width / 2))


def _spine_xs(mirror):
    """Two IREF spines over the middle diode fingers, two OUT spines over the source groups."""
    sizes = mirror.sizes
    row = [finger for finger in mirror.fingers if finger.row == 0]
    centre = (mirror.columns[0][0] + mirror.columns[-1][0]) / 2
    middle = sizes.dummies + sizes.source_per_row // 2 + sizes.diode_per_row // 2
    source = row[sizes.dummies + (sizes.source_per_row // 2 - 1) // 2]
    return {
        "IREF": [row[middle - 1].cx, row[middle].cx],
        "OUT": [source.cx, snap(2 * centre - source.cx)],
    }


def current_mirror(layout, finger_width=10.0, length=1.0, diode_fingers=8, ratio=20, rows=4, dummies=1,
                   name="slant_mirror"):
    """Draw the mirror; returns the canvas and its plan.

    Pins: VDD on the ring's met1, IREF and OUT on the met2 buses of the bottom row.
    """
    sizes = MirrorSizes(finger_width, length, diode_fingers, ratio, rows, dummies)
    mirror = plan(sizes)
    canvas = Canvas(layout, name)
    levels = vertical_levels(sizes.finger_width, ("OUT", "VDD", "IREF"))
    low, high, bus_levels = levels[:3]
    for row in range(sizes.rows):
        _draw_row(canvas, mirror, row, levels)

    # met3 spines join the rows' IREF and OUT buses
    size, space = value("via2.1a"), value("via2.2")
    bottom, top = mirror.rows[0].y0 + low - value("m3.4"), mirror.rows[-1].y0 + high + value("m3.4")
    for net, xs in _spine_xs(mirror).items():
        for x in xs:
            spine = canvas.rect("met3", _snapped(Box(x - SPINE / 2, bottom, x + SPINE / 2, top)))
            mirror.spines.setdefault(net, []).append(spine)
            for bus in mirror.buses[net]:
                canvas.cuts("via2", Box(spine.x0 + value("m3.4"), bus.y0 + value("via2.4"),
                                        spine.x1 - value("m3.4"), bus.y1 - value("via2.4")), size, space)

    # n-well under everything, joined to the ring's own well
    inner = _snapped(canvas.bbox().grow(RING_MARGIN))
    canvas.rect("nwell", inner)
    ring = guard_ring(layout, inner, "n", RING_WIDTH, "VDD", name=f"{name}_ring")
    canvas.place(ring)
    mirror.ring_inner, mirror.ring_outer = inner, _snapped(inner.grow(RING_WIDTH))
    mirror.rings.append(ring_record("mirror", "n", inner, RING_WIDTH, inner.grow(-RING_MARGIN)))

    # Magic wants every p+ diffusion within 15 um of an n+ tap (LU.3), which the ring alone
    # misses in the middle rows, so a well tie runs between each pair of rows, joined to the ring on met1
    licon, mcon = value("licon.1"), value("ct.1")
    left, right = ring_sides(inner, RING_WIDTH)[2:]
    for index, tie in enumerate(mirror.ties):
        tap = canvas.rect("tap", _snapped(Box(inner.x0 + TIE_SPACE, tie.y0, inner.x1 - TIE_SPACE, tie.y1)))
        canvas.rect("nsdm", Box(inner.x0, tap.y0 - value("nsd.5b"), inner.x1, tap.y1 + value("nsd.5b")))
        canvas.cuts("licon", Box(tap.x0 + value("licon.7"), tap.cy - licon / 2,
                                 tap.x1 - value("licon.7"), tap.cy + licon / 2), licon, value("licon.2"))
        canvas.rect("li", tap)
        canvas.cuts("mcon", Box(tap.x0 + 0.14, tap.cy - mcon / 2, tap.x1 - 0.14, tap.cy + mcon / 2),
                    mcon, value("ct.2"))
        canvas.rect("met1", _snapped(Box(left.x0, tap.y0, right.x1, tap.y1)))
        mirror.ties[index] = tap

    # VDD buses out over both sides of the ring, and down to its met1
    via = value("via.1a")
    y0, y1 = bus_levels["VDD"]
    for diffusion in mirror.rows:
        bus = canvas.rect("met2", _snapped(Box(left.x0, diffusion.y0 + y0, right.x1, diffusion.y0 + y1)))
        mirror.buses.setdefault("VDD", []).append(bus)
        for side in (left, right):
            canvas.cuts("via1", Box(side.cx - via / 2, bus.y0 + value("via.5a"),
                                    side.cx + via / 2, bus.y1 - value("via.5a")), via, value("via.2"))

    mirror.pins["VDD"] = _snapped(ring.bbox("met1.pin"))
    for net in ("IREF", "OUT"):
        bus, x = mirror.buses[net][0], mirror.spines[net][0].cx
        mirror.pins[net] = _snapped(Box(x - SPINE / 2, bus.y0, x + SPINE / 2, bus.y1))
        canvas.pin("met2", mirror.pins[net], net)
    return canvas, mirror
