"""Test keys: each device primitive alone inside its p+ guard ring, and the spiral over its shield.

    python -m slant.layout.testkeys build/gds
"""

import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from slant.keys import BANK, BANK_KEYS, PAIR, PAIR_KEYS, SHIELD, SHIELD_MARGIN, SPIRAL
from slant.layout.draw import Box, Canvas, new_layout
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.pair import cross_coupled_pair
from slant.layout.shield import ground_shield, under
from slant.layout.spiral import octagonal_spiral
from slant.layout.varactor import varactor_bank
from slant.sizes import SpiralSizes
from slant.tech import value

RING_WIDTH = 0.5
RING_MARGIN = 1.0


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


def pair_test_key(layout, name="slant_pair_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    pair, layout_plan = cross_coupled_pair(layout, name=f"{name}_pair", **(PAIR | sizes))
    top.place(pair)
    inner = _ring_around(layout, top, pair, plan=plan)
    source = layout_plan.buses["VSS"]
    _tie_to_ring(top, inner, source.y0, source.y1)
    top.cell.flatten(True)
    return top, plan


def bank_test_key(layout, name="slant_varbank_tk", **sizes):
    top, plan = Canvas(layout, name), KeyPlan()
    bank, _ = varactor_bank(layout, name=f"{name}_bank", **(BANK | sizes))
    top.place(bank)
    _ring_around(layout, top, bank, plan=plan)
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
    keys += [(name, partial(bank_test_key, name=name, **sizes)) for name, sizes in BANK_KEYS.items()]
    return keys + [("slant_spiral_tk", spiral_test_key)]


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, maker in makers():
        layout = new_layout()
        maker(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
