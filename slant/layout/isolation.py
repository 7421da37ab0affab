"""Isolation test keys: a p+ source window on the substrate and a receiver window 50 um away.

    python -m slant.layout.isolation build/gds

The source window lies under the substrate cut (81/53), so that Magic gives
it a substrate node of its own instead of joining it to the outer ring.
"""

import sys

from slant.keys import ISO_DNW, ISO_MARGIN, ISO_SPACING, ISO_WINDOW
from slant.layout.dnw import dnw_nmos
from slant.layout.draw import Box, Canvas, write_cells
from slant.layout.guard_ring import guard_ring, ring_record
from slant.layout.testkeys import RING_MARGIN, RING_WIDTH, KeyPlan, _bridge, _ring_around
from slant.tech import value

SUBSTRATE_CUT_MARGIN = 1.0


def window(layout, name, kind, net, size=ISO_WINDOW):
    """A square of contacted tap with its label: p+ on the substrate, or n+ in an n-well of its own."""
    canvas = Canvas(layout, name)
    tap = canvas.rect("tap", Box(0.0, 0.0, size, size))
    implant, margin = ("psdm", value("psd.5b")) if kind == "p" else ("nsdm", value("nsd.5b"))
    canvas.rect(implant, tap.grow(margin))
    if kind == "n":
        canvas.rect("nwell", tap.grow(value("difftap.10")))
    canvas.cuts("licon", tap.grow(-value("licon.7")), value("licon.1"), value("licon.2"))
    canvas.rect("li", tap)
    canvas.cuts("mcon", tap.grow(-value("m1.5")), value("ct.1"), value("ct.2"))
    canvas.rect("met1", tap)
    canvas.pin("met1", Box(tap.cx - 1, tap.cy - 1, tap.cx + 1, tap.cy + 1), net)
    return canvas


def _source(layout, top):
    source = window(layout, f"{top.name}_src", "p", "SRC")
    top.place(source)
    top.rect("substratecut", source.bbox("tap").grow(SUBSTRATE_CUT_MARGIN))
    return source


def nwell_test_key(layout, name="slant_iso_nwell_tk", guard=False):
    """The receiver an n+ window in an n-well; with guard, a p+ ring at VSS around its well."""
    top, plan = Canvas(layout, name), KeyPlan()
    _source(layout, top)
    receiver = window(layout, f"{name}_rcv", "n", "RCV")
    top.place(receiver, ISO_WINDOW + ISO_SPACING, 0.0)
    well = receiver.bbox("nwell").moved(ISO_WINDOW + ISO_SPACING, 0.0)
    guard_inner = well.grow(RING_MARGIN)
    if guard:
        top.place(guard_ring(layout, guard_inner, "p", RING_WIDTH, "VSS", name=f"{name}_guard"))
    inner = _ring_around(layout, top, top, ISO_MARGIN, plan)
    if guard:
        plan.rings.append(ring_record("guard", "p", guard_inner, RING_WIDTH, well))
        _bridge(top, guard_inner, RING_WIDTH, inner)
    top.cell.flatten(True)
    return top, plan


def ring_test_key(layout, name="slant_iso_ring_tk"):
    return nwell_test_key(layout, name, guard=True)


def dnw_test_key(layout, name="slant_iso_dnw_tk"):
    """The receiver a p+ window in the p-well of a deep n-well block, whose n-well ring is the DNW port."""
    top, plan = Canvas(layout, name), KeyPlan()
    _source(layout, top)
    receiver = window(layout, f"{name}_rcv", "p", "RCV")
    block, block_plan = dnw_nmos(layout, [(receiver, ISO_WINDOW + ISO_SPACING, 0.0)], name=f"{name}_dnw",
                                 pwell_net="RCV", dnw_net="DNW", **ISO_DNW)
    top.place(block)
    plan.dnw = block_plan
    plan.rings += block_plan.rings
    _ring_around(layout, top, top, ISO_MARGIN, plan)
    top.cell.flatten(True)
    return top, plan


def makers():
    return [("slant_iso_nwell_tk", nwell_test_key), ("slant_iso_dnw_tk", dnw_test_key),
            ("slant_iso_ring_tk", ring_test_key)]


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", makers())
