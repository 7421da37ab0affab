"""slant_vco_cmos_core: the NMOS pair in deep n-well under the PMOS pair in its n-well, the varactor banks, the
tank capacitors, and the current source onto the PMOS sources with their decoupling capacitor, inside a p+ ring.

The centre column holds, from the bottom, the NMOS pair in deep n-well, the PMOS pair inside its n+ ring, the
decoupling capacitor and the mirror. The side columns are those of slant_vco_core. The coil's centre tap is
not used, so the mirror's output and the decoupling capacitor meet the PMOS pair's source bus on met4.

    python -m slant.layout.cmos_core build/gds
"""

import sys
from dataclasses import asdict

from slant.keys import CMOS_CORE
from slant.layout.core import (COLUMN_GAP, MIRROR_GAP, RAIL, RING_WIDTH, ROW_GAP, CorePlan, _bank_in_ring, _moved,
                               _place, bank_rings, dnw_tap_top, drain_band, finish, iref_out, mirror_output,
                               outer_ring, side_columns, tank_node, vss_ties, vtune_rail)
from slant.layout.dnw import pair_in_dnw
from slant.layout.draw import Box, Canvas, via_stack, write_cells
from slant.layout.mim import mim_capacitor
from slant.layout.mirror import current_mirror
from slant.layout.pair import cross_coupled_pair
from slant.tech import snap

SOURCE_STRAP = 4.0    # met4 from the decoupling capacitor down onto the PMOS source bus
SOURCE_PAD = 3.0      # met2 to met4 pad of the source bus beside the PMOS pair's ring
SOURCE_CLEAR = 0.6    # the pad above the source bus, clear of the drain buses and the OUTP band


def vco_cmos_core(layout, sizes=CMOS_CORE, name="slant_vco_cmos_core"):
    """Draw the complementary core at its CmosCoreSizes; returns the canvas and its plan."""
    top = Canvas(layout, name)
    plan = CorePlan()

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
    sides = side_columns(half, bank.bbox(), tank.bbox(), placed["decoupling"].y0, placed["mirror"].y1)

    for key, cell in (("dnw", dnw), ("pmos", pmos), ("decoupling", decoupling), ("mirror", mirror)):
        _place(top, cell, *at[key])
    for side in sides.values():
        _place(top, bank, *side["bank_at"], flip=side["flip"])
        _place(top, tank, *side["tank_at"])

    plan.blocks.update(placed)
    plan.dnw = dnw_plan.moved(*at["dnw"])
    plan.rings += plan.dnw.rings + [ring.moved(*at["pmos"]) for ring in p_plan.rings]
    plan.rings += [ring.moved(*at["mirror"]) for ring in mirror_plan.rings]
    bank_rings(plan, sides, bank_inner)
    outer_inner, outer_sides = outer_ring(layout, top, plan, name)

    # tank nodes on met4: both pairs' drain buses, the bank gate spine and the tank top plate; the PMOS bands
    # reach away from the pair's middle row, so that its source bus can leave on the left above the OUTP band
    pmos_ring = placed["pmos"]
    for net, side in sides.items():
        sign = side["sign"]
        strap_x = sign * snap(half + COLUMN_GAP / 2)
        n_band = drain_band(top, _moved(n_plan.buses[net], *at["dnw"]), _moved(dnw_plan.ring_outer, *at["dnw"]),
                            strap_x, sign)
        p_band = drain_band(top, _moved(p_plan.buses[net], *at["pmos"]), pmos_ring, strap_x, sign, away=sign)
        boxes = tank_node(top, plan, net, side, strap_x, n_band["stack"].y0, bank_plan, bank_inner, tank_plan,
                          outer_sides)
        plan.tank[net] = dict(boxes, n_band=n_band, p_band=p_band)

    vtune_rail(top, plan, sides, placed["dnw"].y0)
    vss_ties(top, plan, dnw_plan, at["dnw"], outer_sides, decoupling_plan, at["decoupling"], sides)

    # VDD on met1: the deep n-well's n-well ring up to the PMOS pair's n+ ring, and that ring up to the mirror's
    mirror_ring = _moved(mirror_plan.ring_outer, *at["mirror"])
    top.rect("met1", Box(-RAIL / 2, dnw_tap_top(dnw_plan, at["dnw"]), RAIL / 2, pmos_ring.y0 + RING_WIDTH))
    top.rect("met1", Box(-RAIL / 2, pmos_ring.y1 - RING_WIDTH, RAIL / 2, mirror_ring.y0 + RING_WIDTH))
    plan.pins["VDD"] = ("met1", _moved(mirror_plan.pins["VDD"], *at["mirror"]))

    # the PMOS sources: the mirror's OUT spines down to the decoupling top plate, and on down to the source bus
    decoupling_top = _moved(decoupling_plan.top, *at["decoupling"])
    junction = mirror_output(top, mirror_plan, at["mirror"], decoupling_top)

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

    iref_out(top, plan, mirror_plan, at["mirror"], outer_inner)
    finish(top, plan)
    return top, plan


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", [("slant_vco_cmos_core", vco_cmos_core)])
