"""slant_vco_core: the pair in deep n-well, the varactor banks, the tank and
centre-tap capacitors and the current source, inside a p+ guard ring.

The pair sits at the bottom of the centre column, the centre-tap capacitor
above it and the mirror at the top. Each side column holds a bank in its own
p+ ring and a tank capacitor, OUTP on the left and OUTN on the right. The
tank nodes run on met4, VTUNE and IREF on met3, and VSS and VDD on met1 and
met2 bridges between the rings.

    python -m slant.layout.core build/gds
"""

import sys
from dataclasses import asdict, dataclass, field

import klayout.db as db

from slant.keys import CORE
from slant.layout.dnw import pair_in_dnw
from slant.layout.draw import DBU, Box, Canvas, stack_fits, via1_column, via_stack, write_cells
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.mim import mim_capacitor
from slant.layout.mirror import current_mirror
from slant.layout.varactor import varactor_bank
from slant.tech import snap, snap_down, value

RING_WIDTH = 0.5
BANK_MARGIN = 1.0
OUTER_MARGIN = 3.0
COLUMN_GAP = 12.0     # centre column to side column, room for the tank strap
ROW_GAP = 6.0
MIRROR_GAP = 8.0     # room for the centre-tap junction, and capm.2b to the mirror's met3
STRAP = 3.0           # met4 centre-tap junction
TANK_STRAP = 8.0      # met4 tank straps
PAIR_BAND = 5.0       # met2 to met4 stack from the tank strap to the pair's drain bus
RAIL = 1.0            # met3 VTUNE and met1/met2 bridges
PIN = 1.0


@dataclass
class CorePlan:
    blocks: dict = field(default_factory=dict)    # name -> placed bbox
    pins: dict = field(default_factory=dict)      # net -> (metal, box)
    tank: dict = field(default_factory=dict)      # net -> the boxes that carry its current, by name
    outer: Box = None
    rings: list = field(default_factory=list)     # every guard ring, as placed
    dnw: object = None                            # the pair's deep n-well block, as placed


def _moved(box, dx, dy, flip=False):
    """A box of a cell placed at (dx, dy), mirrored left to right first if flip."""
    if flip:
        box = Box(-box.x1, box.y0, -box.x0, box.y1)
    return Box(snap(box.x0 + dx), snap(box.y0 + dy), snap(box.x1 + dx), snap(box.y1 + dy))


def _place(top, canvas, dx, dy, flip=False):
    trans = db.Trans(db.Trans.M90 if flip else db.Trans.R0, round(dx / DBU), round(dy / DBU))
    top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), trans))


def _bank_in_ring(layout, name, sizes):
    cell = Canvas(layout, name)
    bank, bank_plan = varactor_bank(layout, name=f"{name}_bank", **asdict(sizes))
    cell.place(bank)
    inner = bank.bbox().grow(BANK_MARGIN)
    cell.place(guard_ring(layout, inner, "p", RING_WIDTH, "VSS", name=f"{name}_ring"))
    return cell, bank_plan, inner


def drain_band(top, bus, ring, strap_x, sign, away=0):
    """A pair's drain bus out past its ring on met2 to a met2 to met4 band at the tank strap; returns its boxes.

    The band is centred on the bus, or with away = -1 or 1 reaches only below or above it, clear of the rows
    on its other side.
    """
    band_y0, band_y1 = snap(bus.cy - PAIR_BAND / 2), snap(bus.cy + PAIR_BAND / 2)
    if away:
        band_y0, band_y1 = (bus.y1 - PAIR_BAND, bus.y1) if away < 0 else (bus.y0, bus.y0 + PAIR_BAND)
    if sign < 0:
        reach = Box(ring.x0 - 2.5, bus.y0, bus.x0 + 0.5, bus.y1)
        stack = Box(strap_x - TANK_STRAP / 2, band_y0, ring.x0 - 0.5, band_y1)
    else:
        reach = Box(bus.x1 - 0.5, bus.y0, ring.x1 + 2.5, bus.y1)
        stack = Box(ring.x1 + 0.5, band_y0, strap_x + TANK_STRAP / 2, band_y1)
    top.rect("met2", reach)
    via_stack(top, stack, "met2", "met4")

    # the reach is stacked up to met4 where the drain bus is tall enough, its cut arrays kept apart from
    # the band's by a via spacing and two enclosures
    clear = value("via3.2") + 2 * value("via3.4")
    if sign < 0:
        reach_cuts = Box(stack.x1 + clear, reach.y0, reach.x1, reach.y1)
    else:
        reach_cuts = Box(reach.x0, reach.y0, stack.x0 - clear, reach.y1)
    reach_metals = ["met2"]
    if stack_fits(reach_cuts, "met2", "met4"):
        via_stack(top, reach_cuts, "met2", "met4")
        for metal in ("met3", "met4"):
            top.rect(metal, reach)
        reach_metals += ["met3", "met4"]
    return dict(stack=stack, reach=reach, bus=bus, reach_metals=reach_metals)


def side_columns(half, bank_box, tank_box, bank_y, tank_top):
    """Where each side's bank and tank capacitor go: the bank's bottom at bank_y, the capacitor's top at
    tank_top, OUTP on the left, mirrored, and OUTN on the right."""
    inner_edge = snap(half + COLUMN_GAP)
    sides = {}
    for side, sign, flip in (("OUTP", -1, True), ("OUTN", 1, False)):
        bank_x = -inner_edge + bank_box.x0 if flip else inner_edge - bank_box.x0
        tank_x = -inner_edge - tank_box.x1 if sign < 0 else inner_edge - tank_box.x0
        sides[side] = dict(sign=sign, flip=flip, bank_at=(snap(bank_x), bank_y - bank_box.y0),
                           tank_at=(snap(tank_x), snap(tank_top - tank_box.y1)))
    return sides


def bank_rings(plan, sides, bank_inner):
    record = ring_record("bank", "p", bank_inner, RING_WIDTH, bank_inner.grow(-BANK_MARGIN))
    for net, side in sides.items():
        plan.rings.append(record.moved(*side["bank_at"], flip=side["flip"]).renamed(f"bank_{net.lower()}"))


def outer_ring(layout, top, plan, name):
    """The outer p+ ring round everything placed so far; returns its inner box and its sides by name."""
    contents = top.bbox()
    outer_inner = contents.grow(OUTER_MARGIN + 2 * RAIL)
    top.place(guard_ring(layout, outer_inner, "p", RING_WIDTH, "VSS", name=f"{name}_ring"))
    plan.outer = outer_inner.grow(RING_WIDTH)
    plan.rings.insert(0, ring_record("outer", "p", outer_inner, RING_WIDTH, contents))
    return outer_inner, dict(zip(("top", "bottom", "left", "right"), ring_sides(outer_inner, RING_WIDTH)))


def tank_node(top, plan, net, side, strap_x, strap_y0, bank_plan, bank_inner, tank_plan, outer_sides):
    """One side's met4 tank strap from strap_y0 up to the tank capacitor's top plate, joined to the bank's gate
    spine, with the bank's wells stacked to met3 and the capacitor's bottom plate and the bank's ring tied to
    the outer ring; returns the strap's boxes."""
    sign, flip = side["sign"], side["flip"]
    spine = _moved(bank_plan.spines["C0"], *side["bank_at"], flip=flip)
    tank_top = _moved(tank_plan.top, *side["tank_at"])
    strap = Box(strap_x - TANK_STRAP / 2, min(strap_y0, spine.y0), strap_x + TANK_STRAP / 2, tank_top.y1)
    top.rect("met4", strap)

    via_stack(top, spine, "met1", "met4")
    top.rect("met4", Box(min(spine.x0, strap.x0), spine.y0, max(spine.x1, strap.x1), spine.y0 + TANK_STRAP))
    top.rect("met4", Box(min(tank_top.x0, strap.x0), tank_top.y1 - TANK_STRAP, max(tank_top.x1, strap.x1),
                         tank_top.y1))
    plan.pins[net] = ("met4", Box(tank_top.cx - PIN, tank_top.cy - PIN, tank_top.cx + PIN, tank_top.cy + PIN))

    # bank wells down to the VTUNE rail on met3
    well = _moved(bank_plan.spines["C1"], *side["bank_at"], flip=flip)
    via_stack(top, well, "met2", "met3")
    side["well"] = well

    # tank bottom plate and bank ring to the outer ring
    frame = _moved(tank_plan.frame, *side["tank_at"])
    outer = outer_sides["left" if sign < 0 else "right"]
    ring = _moved(bank_inner.grow(RING_WIDTH), *side["bank_at"], flip=flip)
    if sign < 0:
        top.rect("met2", Box(outer.x0, frame.cy - RAIL / 2, frame.x0 + 0.4, frame.cy + RAIL / 2))
        top.rect("met1", Box(outer.x0, ring.cy - RAIL / 2, ring.x0 + RING_WIDTH, ring.cy + RAIL / 2))
    else:
        top.rect("met2", Box(frame.x1 - 0.4, frame.cy - RAIL / 2, outer.x1, frame.cy + RAIL / 2))
        top.rect("met1", Box(ring.x1 - RING_WIDTH, ring.cy - RAIL / 2, outer.x1, ring.cy + RAIL / 2))
    via1_column(top, Box(outer.x0, frame.cy - RAIL / 2, outer.x1, frame.cy + RAIL / 2))
    side["bank_ring"] = ring
    return dict(plate=tank_top, strap=strap, spine=spine)


def vtune_rail(top, plan, sides, bottom):
    """The VTUNE rail on met3 under the centre column, whose lowest block starts at bottom."""
    rail_y = snap(bottom - OUTER_MARGIN / 2 - RAIL)
    wells = [side["well"] for side in sides.values()]
    for well in wells:
        top.rect("met3", Box(well.x0, rail_y, well.x1, well.y1))
    top.rect("met3", Box(min(well.x0 for well in wells), rail_y, max(well.x1 for well in wells), rail_y + RAIL))
    plan.pins["VTUNE"] = ("met3", Box(-PIN, rail_y, PIN, rail_y + RAIL))


def vss_ties(top, plan, dnw_plan, dnw_at, outer_sides, decoupling_plan, decoupling_at, sides):
    """The p-well tap ring down to the outer ring over the n-well ring, and the decoupling capacitor's bottom
    plate to the OUTP bank ring."""
    tap_bottom = ring_sides(_moved(dnw_plan.tap_inner, *dnw_at), dnw_plan.sizes.tap_width)[1]
    bottom = outer_sides["bottom"]
    bridge = Box(-RAIL / 2, bottom.y0, RAIL / 2, tap_bottom.y1)
    top.rect("met2", bridge)
    via1_column(top, Box(bridge.x0, tap_bottom.y0, bridge.x1, tap_bottom.y1))
    via1_column(top, Box(bridge.x0, bottom.y0, bridge.x1, bottom.y1))
    plan.pins["VSS"] = ("met1", Box(bottom.x0 + 2, bottom.y0, bottom.x0 + 2 + PIN, bottom.y1))

    frame = _moved(decoupling_plan.frame, *decoupling_at)
    ring = sides["OUTP"]["bank_ring"]
    link_y = (max(frame.y0, ring.y0) + min(frame.y1, ring.y1)) / 2
    link = Box(ring.x1 - RING_WIDTH, snap(link_y - RAIL / 2), frame.x0 + 0.4, snap(link_y + RAIL / 2))
    top.rect("met2", link)
    via1_column(top, Box(ring.x1 - RING_WIDTH, link.y0, ring.x1, link.y1))


def dnw_tap_top(dnw_plan, dnw_at):
    """The top of the n+ tap that runs along the middle of the deep n-well's n-well ring."""
    sizes = dnw_plan.sizes
    tap = _moved(dnw_plan.ring_inner, *dnw_at).y1 + snap_down((sizes.ring_width - sizes.tap_width) / 2)
    return snap(tap + sizes.tap_width / 2)


def mirror_output(top, mirror_plan, mirror_at, decoupling_top):
    """The mirror's OUT spines down to a met4 junction under its ring and on to the decoupling capacitor's top
    plate; returns the junction."""
    mirror_ring = _moved(mirror_plan.ring_outer, *mirror_at)
    junction_y = snap(mirror_ring.y0 - 2.0)
    ends = []
    for spine in mirror_plan.spines["OUT"]:
        spine = _moved(spine, *mirror_at)
        top.rect("met3", Box(spine.x0, junction_y - STRAP, spine.x1, spine.y1))
        ends.append(via_stack(top, Box(spine.x0, junction_y - STRAP, spine.x1, junction_y), "met3", "met4"))
    junction = Box(min(end.x0 for end in ends), junction_y - STRAP, max(end.x1 for end in ends), junction_y)
    top.rect("met4", junction)
    top.rect("met4", Box(decoupling_top.x0, decoupling_top.y0, decoupling_top.x1, junction.y1))
    return junction


def iref_out(top, plan, mirror_plan, mirror_at, outer_inner):
    """IREF out of the top on met3."""
    spines = [_moved(spine, *mirror_at) for spine in mirror_plan.spines["IREF"]]
    iref_top = snap(outer_inner.y1 - 0.5)
    for spine in spines:
        top.rect("met3", Box(spine.x0, spine.y0, spine.x1, iref_top))
    iref = Box(spines[0].x0, iref_top - RAIL, spines[-1].x1, iref_top)
    top.rect("met3", iref)
    plan.pins["IREF"] = ("met3", iref)


def finish(top, plan):
    """Flatten the core and label its own pins only."""
    top.cell.flatten(True)
    top.strip_labels()
    for net, (metal, box) in plan.pins.items():
        top.pin(metal, box, net)


def vco_core(layout, sizes=CORE, name="slant_vco_core"):
    """Draw the core at its CoreSizes; returns the canvas and its plan."""
    top = Canvas(layout, name)
    plan = CorePlan()

    dnw, dnw_plan, pair_plan = pair_in_dnw(layout, f"{name}_dnw", **asdict(sizes.pair))
    decoupling, decoupling_plan = mim_capacitor(layout, name=f"{name}_decoupling", **asdict(sizes.decoupling))
    mirror, mirror_plan = current_mirror(layout, name=f"{name}_mirror", **asdict(sizes.mirror))
    tank, tank_plan = mim_capacitor(layout, name=f"{name}_tank", **asdict(sizes.tank))
    bank, bank_plan, bank_inner = _bank_in_ring(layout, f"{name}_bank", sizes.bank)

    # centre column, centred on x = 0
    dnw_box = dnw.bbox()
    dnw_at = (snap(-dnw_box.cx), snap(-dnw_box.y0))
    dnw_placed = _moved(dnw_box, *dnw_at)
    decoupling_box = decoupling.bbox()
    decoupling_at = (snap(-decoupling_box.cx), snap(dnw_placed.y1 + ROW_GAP - decoupling_box.y0))
    decoupling_placed = _moved(decoupling_box, *decoupling_at)
    mirror_box = mirror.bbox()
    mirror_at = (snap(-mirror_box.cx), snap(decoupling_placed.y1 + MIRROR_GAP - mirror_box.y0))
    mirror_placed = _moved(mirror_box, *mirror_at)
    half = max(mirror_placed.x1, decoupling_placed.x1, dnw_placed.x1)

    # side columns: the bank level with the decoupling capacitor, the tank capacitor level with the mirror
    sides = side_columns(half, bank.bbox(), tank.bbox(), decoupling_placed.y0, mirror_placed.y1)

    _place(top, dnw, *dnw_at)
    _place(top, decoupling, *decoupling_at)
    _place(top, mirror, *mirror_at)
    for side in sides.values():
        _place(top, bank, *side["bank_at"], flip=side["flip"])
        _place(top, tank, *side["tank_at"])

    plan.blocks.update(dnw=dnw_placed, decoupling=decoupling_placed, mirror=mirror_placed)
    plan.dnw = dnw_plan.moved(*dnw_at)
    plan.rings += plan.dnw.rings + [ring.moved(*mirror_at) for ring in mirror_plan.rings]
    bank_rings(plan, sides, bank_inner)
    outer_inner, outer_sides = outer_ring(layout, top, plan, name)

    # tank nodes on met4: pair drain bus, bank gate spine, tank top plate
    for net, side in sides.items():
        strap_x = side["sign"] * snap(half + COLUMN_GAP / 2)
        band = drain_band(top, _moved(pair_plan.buses[net], *dnw_at), _moved(dnw_plan.ring_outer, *dnw_at), strap_x,
                          side["sign"])
        boxes = tank_node(top, plan, net, side, strap_x, band["stack"].y0, bank_plan, bank_inner, tank_plan,
                          outer_sides)
        plan.tank[net] = dict(boxes, **band)

    vtune_rail(top, plan, sides, dnw_placed.y0)
    vss_ties(top, plan, dnw_plan, dnw_at, outer_sides, decoupling_plan, decoupling_at, sides)

    # VDD: the n-well ring of the pair up to the mirror's ring, on met1 under the decoupling capacitor
    mirror_ring = _moved(mirror_plan.ring_outer, *mirror_at)
    top.rect("met1", Box(-RAIL / 2, dnw_tap_top(dnw_plan, dnw_at), RAIL / 2, mirror_ring.y0 + RING_WIDTH))
    plan.pins["VDD"] = ("met1", _moved(mirror_plan.pins["VDD"], *mirror_at))

    # centre tap: the mirror's OUT spines down to the decoupling top plate
    junction = mirror_output(top, mirror_plan, mirror_at, _moved(decoupling_plan.top, *decoupling_at))
    plan.pins["CT"] = ("met4", Box(-PIN, junction.y0, PIN, junction.y1))

    iref_out(top, plan, mirror_plan, mirror_at, outer_inner)
    finish(top, plan)
    return top, plan


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", [("slant_vco_core", vco_core)])
