"""Patterned ground shield: strips on poly or li under a spiral.

The square is split along its diagonals into four quadrants, and each
quadrant holds strips at right angles to the spiral's traces above it, so
that no image current can flow along a turn. The strips of a quadrant hang
from a rim bar on its outer edge. The four bars meet at three corners and
are parted by one slot at the lower left, so the rim is no closed loop
either. Contacts run along the whole rim up to a met1 strap of the same
shape, which carries the VSS pin.
"""

from dataclasses import dataclass

from slant.layout.draw import Box, Canvas, centred_run
from slant.layout.spiral import plan as spiral_plan
from slant.sizes import SHIELD_SIZE, ShieldSizes
from slant.tech import RuleError, snap, value

CONTACT_SPACE = 1.0   # between rim contacts; a dense row adds nothing at these currents


@dataclass
class ShieldPlan:
    sizes: ShieldSizes
    rim: list        # the bars of the rim, top, right, bottom and left
    strips: list     # boxes of every strip


def under(spiral, margin, **shield):
    """Sizes of a shield that reaches `margin` beyond the outer turn of the spiral."""
    outer = round(2 * (spiral_plan(spiral).outer + margin), 2)
    return ShieldSizes(outer_size=outer, **shield)


def _turn(box, quarter):
    """The box turned by quarter x 90 degrees about the origin."""
    for _ in range(quarter):
        box = Box(-box.y1, box.x0, -box.y0, box.x1)
    return box


def plan(sizes):
    half = sizes.outer_size / 2
    rim, slot, width = sizes.rim_width, sizes.slot_width, sizes.strip_width
    inside = round(half - rim, 6)
    bars = [
        Box(-half, inside, half, half),
        Box(inside, -inside, half, inside),
        Box(-half, -half, half, -inside),
        Box(-half, round(-inside + slot, 6), -inside, inside),
    ]

    top = []
    for x0 in centred_run(-inside + slot, inside - slot, width, slot):
        x1 = snap(x0 + width)
        end = snap(max(abs(x0), abs(x1)) + slot)
        if inside - end >= width - 1e-9:
            top.append(Box(x0, end, x1, inside))
    if len(top) < 2:
        raise RuleError(SHIELD_SIZE, "outer_size", sizes.outer_size)
    strips = [_turn(box, quarter) for quarter in range(4) for box in top]
    return ShieldPlan(sizes, bars, strips)


def ground_shield(layout, layer="li", strip_width=2.0, slot_width=0.5, outer_size=100.0, rim_width=2.0,
                  name="slant_shield"):
    """Draw the shield centred on the origin; returns the canvas and its plan. Pin: VSS on met1."""
    sizes = ShieldSizes(layer, strip_width, slot_width, outer_size, rim_width)
    shield = plan(sizes)
    canvas = Canvas(layout, name)
    for box in shield.rim + shield.strips:
        canvas.rect(layer, box)

    mcon = value("ct.1")
    for bar in shield.rim:
        along = bar.width > bar.height
        inset = value("m1.5") + 0.04
        row = bar.grow(-inset, -(bar.height - mcon) / 2) if along else bar.grow(-(bar.width - mcon) / 2, -inset)
        if layer == "poly":
            licon = value("licon.1")
            contacts = canvas.cuts("licon", _row(row, licon), licon, CONTACT_SPACE)
            span = Box(contacts[0].x0, contacts[0].y0, contacts[-1].x1, contacts[-1].y1)
            canvas.rect("npc", span.grow(value("licon.15")))
            canvas.rect("li", bar)
        canvas.cuts("mcon", _row(row, mcon), mcon, CONTACT_SPACE)
        canvas.rect("met1", bar)

    top = shield.rim[0]
    canvas.pin("met1", Box(top.x0 + rim_width, top.y0, top.x0 + 2 * rim_width, top.y1), "VSS")
    return canvas, shield


def _row(box, size):
    """The box narrowed across its length to one cut."""
    if box.width > box.height:
        return Box(box.x0, snap(box.cy - size / 2), box.x1, snap(box.cy - size / 2) + size)
    return Box(snap(box.cx - size / 2), box.y0, snap(box.cx - size / 2) + size, box.y1)
