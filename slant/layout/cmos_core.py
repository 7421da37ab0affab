"""slant_vco_cmos_core: the NMOS pair in deep n-well under the PMOS pair in its n-well, the varactor banks, the
tank capacitors, and the current source onto the PMOS sources with their decoupling capacitor, inside a p+ ring.

The centre column holds, from the bottom, the NMOS pair in deep n-well, the PMOS pair inside its n+ ring, the
decoupling capacitor and the mirror. The side columns are those of slant_vco_core. The coil's centre tap is
not used, so the mirror's output and the decoupling capacitor meet the PMOS pair's source bus on met4.

    python -m slant.layout.cmos_core build/gds
"""

import sys
from dataclasses import asdict, dataclass, field

from slant.keys import CMOS_CORE
from slant.layout.core import (BANK_MARGIN, COLUMN_GAP, MIRROR_GAP, OUTER_MARGIN, PAIR_BAND, PIN, RAIL, RING_WIDTH,
                               ROW_GAP, STRAP, TANK_STRAP, _bank_in_ring, _moved, _place, drain_band)
from slant.layout.dnw import pair_in_dnw
from slant.layout.draw import Box, Canvas, via1_column, via_stack, write_cells
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.mim import mim_capacitor
from slant.layout.mirror import current_mirror
from slant.layout.pair import cross_coupled_pair
from slant.tech import snap, snap_down

SOURCE_STRAP = 4.0    # met4 from the decoupling capacitor down onto the PMOS source bus
SOURCE_PAD = 3.0      # met2 to met4 pad of the source bus beside the PMOS pair's ring
SOURCE_CLEAR = 0.6    # the pad above the source bus, clear of the drain buses and the OUTP band


@dataclass
class CmosCorePlan:
    blocks: dict = field(default_factory=dict)    # name -> placed bbox
    pins: dict = field(default_factory=dict)      # net -> (metal, box)
    tank: dict = field(default_factory=dict)      # net -> the boxes that carry its current, by name
    outer: Box = None
    rings: list = field(default_factory=list)     # every guard ring, as placed
    dnw: object = None                            # the NMOS pair's deep n-well block, as placed


def vco_cmos_core(layout, sizes=CMOS_CORE, name="slant_vco_cmos_core"):
    """Draw the complementary core at its CmosCoreSizes; returns the canvas and its plan."""
    top = Canvas(layout, name)
    plan = CmosCorePlan()

    dnw, dnw_plan, n_plan = pair_in_dnw(layout, f"{name}_dnw", **asdict(sizes.n_pair))
    pmos, p_plan = cross_coupled_pair(layout, name=f"{name}_pmos", **asdict(sizes.p_pair))
    decoupling, decoupling_plan = mim_capacitor(layout, name=f"{name}_decoupling", **asdict(sizes.decoupling))
    mirror, mirror_plan = current_mirror(layout, name=f"{name}_mirror", **asdict(sizes.mirror))
    tank, tank_plan = mim_capacitor(layout, name=f"{name}_tank", **asdict(sizes.tank))
    bank, bank_plan, bank_inner = _bank_in_ring(layout, f"{name}_bank", sizes.bank)

    # centre column, centred on x = 0, from the bottom
    placed, at = {}, {}
    y = 0.0
    for key, cell, gap in (("dnw", dnw, 0.0), ("pmos", pmos, ROW_GAP), ("decoupling", decoupling, ROW_GAP),
                           ("mirror", mirror, MIRROR_GAP)):
        box = cell.bbox()
        at[key] = (snap(-box.cx), snap(y + gap - box.y0))
        placed[key] = _moved(box, *at[key])
        y = placed[key].y1
    half = max(box.x1 for box in placed.values())

    # side columns: the bank level with the decoupling capacitor, the tank capacitor level with the mirror
    bank_box, tank_box = bank.bbox(), tank.bbox()
    inner_edge = snap(half + COLUMN_GAP)
    sides = {}
    for side, sign, flip in (("OUTP", -1, True), ("OUTN", 1, False)):
        bank_x = -inner_edge + bank_box.x0 if flip else inner_edge - bank_box.x0
        tank_x = -inner_edge - tank_box.x1 if sign < 0 else inner_edge - tank_box.x0
        sides[side] = dict(sign=sign, flip=flip, bank_at=(snap(bank_x), placed["decoupling"].y0 - bank_box.y0),
                           tank_at=(snap(tank_x), snap(placed["mirror"].y1 - tank_box.y1)))

    for key, cell in (("dnw", dnw), ("pmos", pmos), ("decoupling", decoupling), ("mirror", mirror)):
        _place(top, cell, *at[key])
    for side in sides.values():
        _place(top, bank, *side["bank_at"], flip=side["flip"])
        _place(top, tank, *side["tank_at"])

    plan.blocks.update(placed)
    plan.dnw = dnw_plan.moved(*at["dnw"])
    plan.rings += plan.dnw.rings + [ring.moved(*at["pmos"]) for ring in p_plan.rings]
    plan.rings += [ring.moved(*at["mirror"]) for ring in mirror_plan.rings]
    bank_ring = ring_record("bank", "p", bank_inner, RING_WIDTH, bank_inner.grow(-BANK_MARGIN))
    for net, side in sides.items():
        plan.rings.append(bank_ring.moved(*side["bank_at"], flip=side["flip"]).renamed(f"bank_{net.lower()}"))

    # outer p+ guard ring
    contents = top.bbox()
    outer_inner = contents.grow(OUTER_MARGIN + 2 * RAIL)
    top.place(guard_ring(layout, outer_inner, "p", RING_WIDTH, "VSS", name=f"{name}_ring"))
    outer_sides = dict(zip(("top", "bottom", "left", "right"), ring_sides(outer_inner, RING_WIDTH)))
    plan.outer = outer_inner.grow(RING_WIDTH)
    plan.rings.insert(0, ring_record("outer", "p", outer_inner, RING_WIDTH, contents))

    # tank nodes on met4: both pairs' drain buses, the bank gate spine and the tank top plate
    pmos_ring = placed["pmos"]
    for net, side in sides.items():
        sign, flip = side["sign"], side["flip"]
        strap_x = sign * snap(half + COLUMN_GAP / 2)
        n_band = drain_band(top, _moved(n_plan.buses[net], *at["dnw"]), _moved(dnw_plan.ring_outer, *at["dnw"]),
                            strap_x, sign)
        # the PMOS bands reach away from the source bus between the drain buses, which leaves the pair on the left
        p_band = drain_band(top, _moved(p_plan.buses[net], *at["pmos"]), pmos_ring, strap_x, sign, away=sign)
        spine = _moved(bank_plan.spines["C0"], *side["bank_at"], flip=flip)
        tank_top = _moved(tank_plan.top, *side["tank_at"])
        strap = Box(strap_x - TANK_STRAP / 2, min(n_band["stack"].y0, spine.y0), strap_x + TANK_STRAP / 2,
                    tank_top.y1)
        top.rect("met4", strap)

        via_stack(top, spine, "met1", "met4")
        top.rect("met4", Box(min(spine.x0, strap.x0), spine.y0, max(spine.x1, strap.x1), spine.y0 + TANK_STRAP))
        top.rect("met4", Box(min(tank_top.x0, strap.x0), tank_top.y1 - TANK_STRAP, max(tank_top.x1, strap.x1),
                             tank_top.y1))
        plan.pins[net] = ("met4", Box(tank_top.cx - PIN, tank_top.cy - PIN, tank_top.cx + PIN, tank_top.cy + PIN))
        plan.tank[net] = dict(plate=tank_top, strap=strap, spine=spine, n_band=n_band, p_band=p_band)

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

    # VTUNE rail under the NMOS pair
    rail_y = snap(placed["dnw"].y0 - OUTER_MARGIN / 2 - RAIL)
    wells = [side["well"] for side in sides.values()]
    for well in wells:
        top.rect("met3", Box(well.x0, rail_y, well.x1, well.y1))
    top.rect("met3", Box(min(well.x0 for well in wells), rail_y, max(well.x1 for well in wells), rail_y + RAIL))
    plan.pins["VTUNE"] = ("met3", Box(-PIN, rail_y, PIN, rail_y + RAIL))

    # p-well tap ring down to the outer ring, over the n-well ring
    tap_bottom = ring_sides(_moved(dnw_plan.tap_inner, *at["dnw"]), dnw_plan.sizes.tap_width)[1]
    bottom = outer_sides["bottom"]
    bridge = Box(-RAIL / 2, bottom.y0, RAIL / 2, tap_bottom.y1)
    top.rect("met2", bridge)
    via1_column(top, Box(bridge.x0, tap_bottom.y0, bridge.x1, tap_bottom.y1))
    via1_column(top, Box(bridge.x0, bottom.y0, bridge.x1, bottom.y1))
    plan.pins["VSS"] = ("met1", Box(bottom.x0 + 2, bottom.y0, bottom.x0 + 2 + PIN, bottom.y1))

    # decoupling capacitor bottom plate to the OUTP bank ring
    frame = _moved(decoupling_plan.frame, *at["decoupling"])
    ring = sides["OUTP"]["bank_ring"]
    link_y = (max(frame.y0, ring.y0) + min(frame.y1, ring.y1)) / 2
    link = Box(ring.x1 - RING_WIDTH, snap(link_y - RAIL / 2), frame.x0 + 0.4, snap(link_y + RAIL / 2))
    top.rect("met2", link)
    via1_column(top, Box(ring.x1 - RING_WIDTH, link.y0, ring.x1, link.y1))

    # VDD on met1: the deep n-well's n-well ring up to the PMOS pair's n+ ring, and that ring up to the mirror's
    dnw_sizes = dnw_plan.sizes
    tap_top = _moved(dnw_plan.ring_inner, *at["dnw"]).y1 + snap_down((dnw_sizes.ring_width - dnw_sizes.tap_width) / 2)
    mirror_ring = _moved(mirror_plan.ring_outer, *at["mirror"])
    top.rect("met1", Box(-RAIL / 2, snap(tap_top + dnw_sizes.tap_width / 2), RAIL / 2, pmos_ring.y0 + RING_WIDTH))
    top.rect("met1", Box(-RAIL / 2, pmos_ring.y1 - RING_WIDTH, RAIL / 2, mirror_ring.y0 + RING_WIDTH))
    plan.pins["VDD"] = ("met1", _moved(mirror_plan.pins["VDD"], *at["mirror"]))

    # the PMOS sources: the mirror's OUT spines down to the decoupling top plate, and on down to the source bus
    decoupling_top = _moved(decoupling_plan.top, *at["decoupling"])
    junction_y = snap(mirror_ring.y0 - 2.0)
    ends = []
    for spine in mirror_plan.spines["OUT"]:
        spine = _moved(spine, *at["mirror"])
        top.rect("met3", Box(spine.x0, junction_y - STRAP, spine.x1, spine.y1))
        ends.append(via_stack(top, Box(spine.x0, junction_y - STRAP, spine.x1, junction_y), "met3", "met4"))
    junction = Box(min(end.x0 for end in ends), junction_y - STRAP, max(end.x1 for end in ends), junction_y)
    top.rect("met4", junction)
    top.rect("met4", Box(decoupling_top.x0, decoupling_top.y0, decoupling_top.x1, junction.y1))
    # a narrow pair's source bus holds no via2, so the bus runs out on met2 over the ring's left side and rises
    # on a narrow riser to a pad clear of the OUTP band, which steps up to met4 and on up to the decoupling
    # capacitor; wide met2 keeps 0.28 um (met2.3a) from the drain buses, which lie 0.2 um from the source bus
    source = _moved(p_plan.buses[p_plan.source], *at["pmos"])
    riser = Box(snap(pmos_ring.x0 - 0.1), source.y0, snap(pmos_ring.x0 + 0.4), snap(source.y1 + SOURCE_CLEAR + 0.5))
    pad = Box(pmos_ring.x0 - 2.5, snap(source.y1 + SOURCE_CLEAR), riser.x1, snap(source.y1 + SOURCE_CLEAR + SOURCE_PAD))
    top.rect("met2", Box(riser.x0, source.y0, source.x0 + 0.5, source.y1))
    top.rect("met2", riser)
    stack = via_stack(top, pad, "met2", "met4")
    top.rect("met4", Box(stack.x0, stack.y0, stack.x1, decoupling_top.y0 + SOURCE_STRAP))
    top.rect("met4", Box(stack.x0, decoupling_top.y0, decoupling_top.x1, decoupling_top.y0 + SOURCE_STRAP))
    plan.tank["TOP"] = dict(junction=junction, riser=riser, stack=stack)

    # IREF out of the top on met3
    spines = [_moved(spine, *at["mirror"]) for spine in mirror_plan.spines["IREF"]]
    iref_top = snap(outer_inner.y1 - 0.5)
    for spine in spines:
        top.rect("met3", Box(spine.x0, spine.y0, spine.x1, iref_top))
    iref = Box(spines[0].x0, iref_top - RAIL, spines[-1].x1, iref_top)
    top.rect("met3", iref)
    plan.pins["IREF"] = ("met3", iref)

    top.cell.flatten(True)
    top.strip_labels()
    for net, (metal, box) in plan.pins.items():
        top.pin(metal, box, net)
    return top, plan


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", [("slant_vco_cmos_core", vco_cmos_core)])
