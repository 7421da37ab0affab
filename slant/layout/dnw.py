"""nfets in a p-well isolated by deep n-well.

The p-well is tied to VSS by a p+ tap ring around the devices. The deep
n-well reaches dnw_margin beyond that ring, and an n-well ring over its edge
carries an n+ tap ring at VDD.
"""

from dataclasses import dataclass
from functools import reduce

from slant.layout.draw import Box, Canvas
from slant.layout.guard_ring import guard_ring, ring_sides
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


def _snapped(box):
    return Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))


def _draw_ring(canvas, inner, kind, width, net):
    """Draw a guard ring into the canvas itself, so that its pin is the canvas's own."""
    ring = guard_ring(canvas.layout, inner, kind, width, net, name=f"{canvas.name}_{kind}tap")
    canvas.cell.copy_shapes(ring.cell)
    pin = ring.bbox("met1.pin")
    canvas.layout.delete_cell(ring.cell.cell_index())
    return pin


def dnw_nmos(layout, devices, dnw_margin=1.16, ring_width=1.43, tap_width=0.5, name="slant_dnw"):
    """Place nfet cells, given as (canvas, dx, dy), in deep n-well; returns the canvas and its plan.

    Pins: VSS on the p+ tap ring's met1, VDD on the n-well ring's met1.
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
    pins = {"VSS": _draw_ring(canvas, tap_inner, "p", sizes.tap_width, "VSS")}
    canvas.rect("dnwell", dnwell)
    for side in ring_sides(ring_inner, sizes.ring_width):
        canvas.rect("nwell", side)
    pins["VDD"] = _draw_ring(canvas, ntap_inner, "n", sizes.tap_width, "VDD")
    return canvas, DnwPlan(sizes, devices_box, tap_inner, dnwell, ring_inner, ring_outer, pins)
