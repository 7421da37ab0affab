"""nfets in a p-well isolated by deep n-well.

The p-well is tied to VSS by a p+ tap ring around the devices. The deep
n-well reaches dnw_margin beyond that ring, and an n-well ring over its edge
carries an n+ tap ring at VDD.
"""

from dataclasses import dataclass, field, replace
from functools import reduce

import klayout.db as db

from slant.layout.draw import Box, Canvas, via1_column
from slant.layout.guard_ring import guard_ring, ring_record, ring_sides
from slant.layout.pair import cross_coupled_pair
from slant.sizes import DnwSizes
from slant.tech import snap, snap_down, value

TAP_MARGIN = 1.0


@dataclass
class DnwPlan:
    sizes: DnwSizes
    devices: Box
    tap_inner: Box      # p+ tap ring
    dnwell: Box
    ring_inner: Box     # n-well ring
    ring_outer: Box
    pins: dict          # net -> met1 pin box
    ntap_inner: Box = None   # n+ tap ring along the middle of the n-well ring
    gates: int = 0           # nfet gates placed in the p-well
    rings: list = field(default_factory=list)

    def moved(self, dx, dy, flip=False):
        """The plan of the block placed at (dx, dy), mirrored left to right first if flip."""
        def move(box):
            if flip:
                box = Box(-box.x1, box.y0, -box.x0, box.y1)
            return Box(snap(box.x0 + dx), snap(box.y0 + dy), snap(box.x1 + dx), snap(box.y1 + dy))
        return replace(self, devices=move(self.devices), tap_inner=move(self.tap_inner), dnwell=move(self.dnwell),
                       ring_inner=move(self.ring_inner), ring_outer=move(self.ring_outer),
                       ntap_inner=move(self.ntap_inner), pins={net: move(box) for net, box in self.pins.items()},
                       rings=[ring.moved(dx, dy, flip) for ring in self.rings])


def _snapped(box):
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def _draw_ring(canvas, inner, kind, width, net):
    """Draw a guard ring into the canvas itself, so that its pin is the canvas's own."""
    ring = guard_ring(canvas.layout, inner, kind, width, net, name=f"{canvas.name}_{kind}tap")
    canvas.cell.copy_shapes(ring.cell)
    pin = ring.bbox("met1.pin")
    canvas.layout.delete_cell(ring.cell.cell_index())
    return pin


def _gates(device):
    """Gate regions (poly over diffusion) of a device cell."""
    region = lambda name: db.Region(device.cell.begin_shapes_rec(device.layer(name)))
    return (region("poly") & region("diff")).merged().count()


def dnw_nmos(layout, devices, dnw_margin=1.16, ring_width=1.43, tap_width=0.5, name="slant_dnw",
             pwell_net="VSS", dnw_net="VDD"):
    """Place nfet cells, given as (canvas, dx, dy), in deep n-well; returns the canvas and its plan.

    Pins: pwell_net (VSS) on the p+ tap ring's met1, dnw_net (VDD) on the n-well ring's met1.
    """
    sizes = DnwSizes(dnw_margin, ring_width, tap_width)
    if not devices:
        raise ValueError("no devices to place in the deep n-well")
    for device, _, _ in devices:
        if not device.cell.bbox(device.layer("nwell")).empty():
            raise ValueError(f"{device.name} holds n-well; only nfets go in the isolated p-well")

    # rings from the devices outwards
    devices_box = _snapped(reduce(Box.union, [device.bbox().moved(dx, dy) for device, dx, dy in devices]))
    tap_inner = devices_box.grow(TAP_MARGIN)
    dnwell = _snapped(tap_inner.grow(sizes.tap_width + sizes.dnw_margin))
    ring_inner = _snapped(dnwell.grow(-value("nwell.6")))
    ring_outer = _snapped(ring_inner.grow(sizes.ring_width))
    ntap_inner = _snapped(ring_inner.grow(snap_down((sizes.ring_width - sizes.tap_width) / 2)))

    canvas = Canvas(layout, name)
    for device, dx, dy in devices:
        canvas.place(device, dx, dy)
    pins = {pwell_net: _draw_ring(canvas, tap_inner, "p", sizes.tap_width, pwell_net)}
    canvas.rect("dnwell", dnwell)
    for side in ring_sides(ring_inner, sizes.ring_width):
        canvas.rect("nwell", side)
    pins[dnw_net] = _draw_ring(canvas, ntap_inner, "n", sizes.tap_width, dnw_net)

    # the p-well tap keeps the n-well ring and the deep n-well outside it, and the n+ tap sits inside both
    rings = [ring_record("pwell_tap", "p", tap_inner, sizes.tap_width, devices_box, net=pwell_net,
                         block_layers=("diff", "poly", "nwell", "capm")),
             ring_record("dnw_ntap", "n", ntap_inner, sizes.tap_width, tap_inner.grow(sizes.tap_width), net=dnw_net,
                         block_layers=("diff", "poly", "capm"))]
    gates = sum(_gates(device) for device, _, _ in devices)
    return canvas, DnwPlan(sizes, devices_box, tap_inner, dnwell, ring_inner, ring_outer, pins, ntap_inner, gates,
                           rings)


def pair_in_dnw(layout, name="slant_pair_dnw", dnw_margin=1.16, ring_width=1.43, tap_width=0.5, **pair_sizes):
    """The cross-coupled pair in deep n-well, its sources carried on met2 out to both sides of the p-well tap
    ring and down onto it; returns the canvas, the block's plan and the pair's plan."""
    pair, pair_plan = cross_coupled_pair(layout, name=f"{name}_pair", **pair_sizes)
    block, block_plan = dnw_nmos(layout, [(pair, 0.0, 0.0)], dnw_margin, ring_width, tap_width, name=name)

    source = pair_plan.buses["VSS"]
    left, right = ring_sides(block_plan.tap_inner, block_plan.sizes.tap_width)[2:]
    block.rect("met2", Box(left.x0, source.y0, right.x1, source.y1))
    for side in (left, right):
        via1_column(block, Box(side.x0, source.y0, side.x1, source.y1))
    return block, block_plan, pair_plan
