"""Bank of cap_var_lvt or cap_var_hvt fingers in one n-well.

Each row is an n+ tap strip crossed by poly gates. The tap between gates is
the well contact (C1) and every gate is strapped to C0 by poly bars above and
below the row, which the neighbouring rows share. The hvt bank differs only
by one hvtp rectangle over every row.
"""

from dataclasses import dataclass, field

from slant.layout.draw import Box, Canvas, contact_column
from slant.sizes import BankSizes
from slant.tech import GRID, snap, value

COLUMN_METAL = 0.26
SPINE = 0.5
SPINE_SPACE = 0.3
BAR_OFFSET = 0.25     # tap edge to the bar's contact, licon.14 and li spacing with margin
WIDE_METAL = 3.0      # met2 wider than this falls under m2.3a


@dataclass
class BankPlan:
    sizes: BankSizes
    gate_pitch: float
    row_pitch: float
    row_length: float
    columns: list     # x centres of the well contact columns
    gates: list       # (row, x0, x1)
    bus_reach: float  # met2 bus beyond each side of its row
    spines: dict = field(default_factory=dict)   # C0 on met1, C1 on met2


def plan(sizes):
    licon = value("licon.1")
    gap = snap(licon + 2 * (value("licon.10") + 0.02))
    pitch = snap(sizes.length + gap)
    end = value("licon.7") + licon / 2
    length = snap(2 * end + sizes.per_row * pitch)
    row_pitch = snap(sizes.finger_width + 2 * BAR_OFFSET + licon)
    gates = []
    for row in range(sizes.rows):
        for index in range(sizes.per_row):
            x0 = snap(end + gap / 2 + index * pitch)
            gates.append((row, x0, snap(x0 + sizes.length)))
    columns = [snap(end + index * pitch) for index in range(sizes.per_row + 1)]

    # Rows wider than 3 um make their met2 buses wide metal, and Magic's met2.3a then sees the two ends
    # of each join at the spine as separate features 0.11 um apart. The buses reach into the gap between
    # rows so that every join lies within m2.3a of both of its rows. Narrower rows keep their buses on
    # the tap, since the reach adds C0 to C1 capacitance under the gate bars.
    bus_reach = 0.0
    if sizes.finger_width > WIDE_METAL:
        bus_reach = snap(max(0.0, (row_pitch - sizes.finger_width - 2 * value("m2.3a")) / 2 + GRID))
    return BankPlan(sizes, pitch, row_pitch, length, columns, gates, bus_reach)


def varactor_bank(layout, finger_width=2.0, length=0.25, fingers=170, rows=10, flavour="lvt",
                  name="slant_varbank"):
    """Draw the bank; returns the canvas and its plan. Pins: C0 on met1, C1 on met2."""
    sizes = BankSizes(finger_width, length, fingers, rows, flavour)
    bank = plan(sizes)
    canvas = Canvas(layout, name)
    licon, mcon, via = value("licon.1"), value("ct.1"), value("via.1a")
    width = sizes.finger_width
    column_xs = bank.columns
    c0_x0 = snap(column_xs[0] - COLUMN_METAL / 2 - SPINE_SPACE - SPINE)
    c1_x1 = snap(column_xs[-1] + COLUMN_METAL / 2 + SPINE_SPACE + SPINE)

    # rows of tap with contacted well columns and a met2 bus
    for row in range(sizes.rows):
        y = row * bank.row_pitch
        canvas.rect("tap", Box(0, y, bank.row_length, y + width))
        for x in column_xs:
            contact_column(canvas, x, y, y + width, y, y + width, COLUMN_METAL)
            canvas.cuts("via1", Box(x - via / 2, y + value("via.5a"), x + via / 2, y + width - value("via.5a")),
                        via, value("via.2"))
        canvas.rect("met2", Box(column_xs[0] - via / 2 - value("m2.5"), y - bank.bus_reach, c1_x1,
                                y + width + bank.bus_reach))

    # gates, from the bar below each row to the bar above it
    bar_low = -BAR_OFFSET - licon - value("licon.8a")
    for row, x0, x1 in bank.gates:
        y = row * bank.row_pitch
        canvas.rect("poly", Box(x0, y + bar_low, x1, y + width - bar_low))

    # gate bars, shared between neighbouring rows
    gate_x0, gate_x1 = bank.gates[0][1], bank.gates[sizes.per_row - 1][2]
    bar_x0, bar_x1 = gate_x0, gate_x1
    short = licon + 2 * value("licon.8") - (gate_x1 - gate_x0)
    if short > 0:
        bar_x0, bar_x1 = snap(gate_x0 - short / 2 - 0.0025), snap(gate_x1 + short / 2 + 0.0025)
    for bar in range(sizes.rows + 1):
        y0 = snap(bar * bank.row_pitch - BAR_OFFSET - licon)
        canvas.rect("poly", Box(bar_x0, y0 - value("licon.8a"), bar_x1, y0 + licon + value("licon.8a")))
        cuts = canvas.cuts("licon", Box(bar_x0 + value("licon.8"), y0, bar_x1 - value("licon.8"), y0 + licon),
                           licon, value("licon.2"))
        span = Box(cuts[0].x0, y0, cuts[-1].x1, y0 + licon)
        canvas.rect("npc", span.grow(value("licon.15")))
        canvas.rect("li", span.grow(value("li.5"), 0.04))
        canvas.cuts("mcon", span, mcon, value("ct.2"))
        canvas.rect("met1", Box(c0_x0, y0 - value("m1.5"), span.x1 + value("m1.5"), y0 + mcon + value("m1.5")))

    # spines: C0 on met1 at the left, C1 on met2 at the right
    bottom = snap(-BAR_OFFSET - licon - value("m1.5"))
    top = snap((sizes.rows - 1) * bank.row_pitch + width + BAR_OFFSET + licon + value("m1.5"))
    c0 = canvas.rect("met1", Box(c0_x0, bottom, c0_x0 + SPINE, top))
    c1 = canvas.rect("met2", Box(c1_x1 - SPINE, -bank.bus_reach, c1_x1,
                                 (sizes.rows - 1) * bank.row_pitch + width + bank.bus_reach))
    bank.spines.update(C0=c0, C1=c1)

    # well and implant
    taps = Box(0, 0, bank.row_length, (sizes.rows - 1) * bank.row_pitch + width)
    poly = Box(bar_x0, bottom, bar_x1, top)
    canvas.rect("nsdm", taps.grow(value("nsd.5b")))
    canvas.rect("nwell", taps.union(poly).grow(0.3))
    if sizes.flavour == "hvt":
        canvas.rect("hvtp", taps.grow(value("varac.8")))

    canvas.pin("met1", Box(c0.x0, c0.cy - 0.25, c0.x1, c0.cy + 0.25), "C0")
    canvas.pin("met2", Box(c1.x0, c1.cy - 0.25, c1.x1, c1.cy + 0.25), "C1")
    return canvas, bank
