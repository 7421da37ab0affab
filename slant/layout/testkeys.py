"""Test keys: each device primitive inside an outer p+ guard ring at VSS, and the spiral over its shield.

    python -m slant.layout.testkeys build/gds
"""

import sys
from dataclasses import dataclass, field
from functools import partial

from slant.keys import (BANK, BANK_KEYS, DNW_KEY, DNW_PAIR, MIM_KEY, MIRROR_KEY, PAIR, PAIR_KEYS, PAIR_P, PAIR_P_KEYS,
                        RING_N_PAIR, SHIELD, SHIELD_MARGIN, SPIRAL)
from slant.layout.dnw import pair_in_dnw
from slant.layout.draw import Box, Canvas, via1_column, write_cells
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.mim import mim_capacitor
from slant.layout.mirror import current_mirror
from slant.layout.pair import cross_coupled_pair
from slant.layout.shield import ground_shield, under
from slant.layout.spiral import octagonal_spiral
from slant.layout.varactor import varactor_bank
from slant.sizes import SpiralSizes
from slant.tech import snap, value

RING_WIDTH = 0.5
RING_MARGIN = 1.0
N_RING_GAP = 1.0     # p+ ring to n+ ring, well over the 0.18 um of n-well inside the n+ tap plus difftap.11
BRIDGE = 1.0         # met2 from an inner p+ ring down to the outer ring


@dataclass
class KeyPlan:
    rings: list = field(default_factory=list)    # every guard ring, as placed
    dnw: object = None                           # a deep n-well block, as placed


def _ring_around(layout, top, contents, margin=RING_MARGIN, plan=None):
    """The outer p+ ring around what the key holds so far; records it in plan."""
    block = contents.bbox()
    inner = block.grow(margin)
    ring = guard_ring(layout, inner, "p", RING_WIDTH, "VSS", name=f"{top.name}_ring")
    top.place(ring)
    if plan is not None:
        plan.rings.insert(0, ring_record("outer", "p", inner, RING_WIDTH, block))
    return inner


def _tie_to_ring(top, inner, y0, y1):
    """Carry a met2 source bus out to both sides of the ring, and down to its met1."""
    via = value("via.1a")
    left, right = ring_sides(inner, RING_WIDTH)[2:]
    top.rect("met2", Box(left.x0, y0, right.x1, y1))
    for side in (left, right):
        top.cuts("via1", Box(side.cx - via / 2, y0 + value("via.5a"), side.cx + via / 2, y1 - value("via.5a")),
                 via, value("via.2"))


def _bridge(top, inner, width, outer_inner):
    """A met2 bridge from the bottom side of an inner p+ ring down to the outer ring, with via1 on both."""
    tap = ring_sides(inner, width)[1]
    bottom = ring_sides(outer_inner, RING_WIDTH)[1]
    bridge = top.rect("met2", Box(snap(tap.cx - BRIDGE / 2), bottom.y0, snap(tap.cx + BRIDGE / 2), tap.y1))
    for side in (tap, bottom):
        via1_column(top, Box(bridge.x0, side.y0, bridge.x1, side.y1))


def _place_at_origin(top, canvas):
    """Place a cell with its lower left corner on the origin; returns the offset."""
    box = canvas.bbox()
    at = (snap(-box.x0), snap(-box.y0))
    top.place(canvas, *at)
    return at


def pair_test_key(layout, name="slant_pair_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    pair, layout_plan = cross_coupled_pair(layout, name=f"{name}_pair", **(PAIR | sizes))
    top.place(pair)
    inner = _ring_around(layout, top, pair, plan=plan)
    source = layout_plan.buses["VSS"]
    _tie_to_ring(top, inner, source.y0, source.y1)
    top.cell.flatten(True)
    return top, plan


def pmos_pair_test_key(layout, name="slant_pair_p_tk", **sizes):
    """The PMOS pair in its n+ ring at VDD, and the outer ring. The sources stay on their own pin (VS)."""
    top, plan = Canvas(layout, name), KeyPlan()
    pair, pair_plan = cross_coupled_pair(layout, name=f"{name}_pair", **(PAIR_P | sizes))
    top.place(pair)
    plan.rings += pair_plan.rings
    _ring_around(layout, top, pair, plan=plan)
    top.cell.flatten(True)
    return top, plan


def bank_test_key(layout, name="slant_varbank_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    bank, _ = varactor_bank(layout, name=f"{name}_bank", **(BANK | sizes))
    top.place(bank)
    _ring_around(layout, top, bank, plan=plan)
    top.cell.flatten(True)
    return top, plan


def ring_n_test_key(layout, name="slant_ring_n_tk", **sizes):
    """The pair in its own p+ ring at VSS, an n+ ring in n-well at VDD round that, and the outer ring."""
    top, plan = Canvas(layout, name), KeyPlan()
    pair, pair_plan = cross_coupled_pair(layout, name=f"{name}_pair", **(RING_N_PAIR | sizes))
    top.place(pair)
    devices = pair.bbox()
    pair_inner = devices.grow(RING_MARGIN)
    top.place(guard_ring(layout, pair_inner, "p", RING_WIDTH, "VSS", name=f"{name}_pair_ring"))
    source = pair_plan.buses["VSS"]
    _tie_to_ring(top, pair_inner, source.y0, source.y1)

    pair_outer = pair_inner.grow(RING_WIDTH)
    n_inner = pair_outer.grow(N_RING_GAP)
    top.place(guard_ring(layout, n_inner, "n", RING_WIDTH, "VDD", name=f"{name}_n_ring"))
    plan.rings += [ring_record("n_ring", "n", n_inner, RING_WIDTH, pair_outer),
                   ring_record("pair_ring", "p", pair_inner, RING_WIDTH, devices)]

    inner = _ring_around(layout, top, top, plan=plan)
    _bridge(top, pair_inner, RING_WIDTH, inner)
    top.cell.flatten(True)
    return top, plan


def mirror_test_key(layout, name="slant_mirror_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    mirror, mirror_plan = current_mirror(layout, name=f"{name}_mirror", **(MIRROR_KEY | sizes))
    at = _place_at_origin(top, mirror)
    plan.rings += [ring.moved(*at) for ring in mirror_plan.rings]
    _ring_around(layout, top, top, plan=plan)
    top.cell.flatten(True)
    return top, plan


def dnw_test_key(layout, name="slant_dnw_tk", **sizes):
    """The pair in deep n-well, its p-well tap ring bridged to the outer ring as in the core."""
    top, plan = Canvas(layout, name), KeyPlan()
    block, block_plan, _ = pair_in_dnw(layout, f"{name}_dnw", **(DNW_PAIR | DNW_KEY | sizes))
    at = _place_at_origin(top, block)
    plan.dnw = block_plan.moved(*at)
    plan.rings += plan.dnw.rings
    inner = _ring_around(layout, top, top, plan=plan)
    _bridge(top, plan.dnw.tap_inner, plan.dnw.sizes.tap_width, inner)
    top.cell.flatten(True)
    return top, plan


def mim_test_key(layout, name="slant_mim_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    mim, _ = mim_capacitor(layout, name=f"{name}_cap", **(MIM_KEY | sizes))
    top.place(mim)
    _ring_around(layout, top, mim, plan=plan)
    top.cell.flatten(True)
    return top, plan


def spiral_test_key(layout, name="slant_spiral_tk", **sizes):
    """The spiral over its ground shield, both centred on the origin."""
    top = Canvas(layout, name)
    spiral_sizes = SPIRAL | sizes
    spiral, _ = octagonal_spiral(layout, name=f"{name}_coil", **spiral_sizes)
    shield_sizes = under(SpiralSizes(**spiral_sizes), SHIELD_MARGIN, **SHIELD)
    shield, _ = ground_shield(layout, name=f"{name}_shield", **vars(shield_sizes))
    top.place(shield)
    top.place(spiral)
    top.cell.flatten(True)
    return top, KeyPlan()


def makers():
    """Every test key: (cell name, function drawing it on a layout and returning its canvas and KeyPlan)."""
    keys = [(name, partial(pair_test_key, name=name, **sizes)) for name, sizes in PAIR_KEYS.items()]
    keys += [(name, partial(pmos_pair_test_key, name=name, **sizes)) for name, sizes in PAIR_P_KEYS.items()]
    keys += [(name, partial(bank_test_key, name=name, **sizes)) for name, sizes in BANK_KEYS.items()]
    keys += [("slant_ring_n_tk", ring_n_test_key), ("slant_mirror_tk", mirror_test_key),
             ("slant_dnw_tk", dnw_test_key), ("slant_mim_tk", mim_test_key)]
    return keys + [("slant_spiral_tk", spiral_test_key)]


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", makers())
