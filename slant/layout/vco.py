"""slant_vco: slant_vco_core, the spiral over its ground shield above it,
and the leads between them.

The coil sits on the core's vertical axis, its leads facing down. The OUTP
and OUTN leads carry on at met5 from the coil's terminals, each as one
sheet out over its tank capacitor, and come down onto the capacitor's top
plate through a via4 array; the tank wiring inside the core takes the
current on from there. The centre tap carries on at met3 under the gap
between the two leads, steps up to met4 above the core and runs down over
the mirror onto the core's centre-tap junction. One met1 strap joins the
shield's rim to the core's outer ring, so that the shield reaches VSS
without closing a loop. The core stays one instance; the coil, the shield
and the leads are drawn in the top cell.

    python -m slant.layout.vco build/gds
"""

import sys
from dataclasses import dataclass, field

from slant.keys import SHIELD, SHIELD_MARGIN, SPIRAL
from slant.layout.core import RING_WIDTH, vco_core
from slant.layout.draw import Box, Canvas, new_layout, stack_cut_count, via_stack, write_cells
from slant.layout.shield import ground_shield, under
from slant.layout.spiral import Segment, octagonal_spiral
from slant.sizes import SpiralSizes
from slant.tech import snap

CORE_GAP = 10.0       # core's top edge to the foot of the coil's leads
CT_PAD = 8.0          # met3 to met4 step of the centre-tap lead, above the core
VSS_STRAP = 2.0       # met1 from the shield's rim to the core's outer ring
VSS_STRAP_X = -70.0   # left of the OUTP lead
PINS = ("VDD", "VSS", "VTUNE", "IREF", "OUTP", "OUTN")


@dataclass
class VcoPlan:
    core: object                 # the core's plan, in the top cell's coordinates (the core sits at the origin)
    coil: object                 # the spiral's plan, in coil coordinates
    centre: tuple                # coil centre in the top cell
    core_box: Box
    shield_box: Box
    marker_box: Box              # bbox of the inductor marker
    leads: dict = field(default_factory=dict)       # net -> centre-line Segments from the coil's terminal to the core pin
    lead_vias: dict = field(default_factory=dict)   # net -> {via: count}
    lead_shapes: dict = field(default_factory=dict)  # net -> [(layer, Box)] drawn outside the coil, the sheet first
    sheet_joints: dict = field(default_factory=dict)  # net -> um of the sheet's edge that meets the coil's lead and the plate
    vss_strap: Box = None

    @property
    def coil_to_core(self):
        """Spacing from the coil's outer turn to the core's bounding box, um."""
        return round(self.centre[1] - self.coil.outer - self.core_box.y1, 6)

    @property
    def shield_to_core(self):
        return round(self.shield_box.y0 - self.core_box.y1, 6)


def _outside(top, name):
    """Draw the spiral and its shield in their own cells; returns their canvases, plans and shield sizes."""
    spiral, built = octagonal_spiral(top.layout, name=f"{name}_coil", **SPIRAL)
    shield_sizes = under(SpiralSizes(**SPIRAL), SHIELD_MARGIN, **SHIELD)
    shield, _ = ground_shield(top.layout, name=f"{name}_shield", **vars(shield_sizes))
    return spiral, built, shield, shield_sizes


def _flatten_into(top, canvases):
    """Flatten the instances of these cells into the top cell, and drop the cells."""
    indices = {canvas.cell.cell_index() for canvas in canvases}
    for instance in list(top.cell.each_inst()):
        if instance.cell_index in indices:
            instance.flatten()
    for index in indices:
        top.layout.delete_cell(index)


def vco(layout, name="slant_vco"):
    """Draw the assembly; returns the canvas and its plan."""
    top = Canvas(layout, name)
    core, core_plan = vco_core(layout, name=f"{name}_core")
    top.place(core)
    core_box = core.bbox()

    spiral, built, shield, shield_sizes = _outside(top, name)
    foot = snap(core_box.y1 + CORE_GAP)
    centre = (0.0, snap(foot + built.lead_end))
    top.place(shield, *centre)
    top.place(spiral, *centre)
    _flatten_into(top, [spiral, shield])
    top.strip_labels()

    half = shield_sizes.outer_size / 2
    plan = VcoPlan(core_plan, built, centre, core_box, Box(-half, centre[1] - half, half, centre[1] + half),
                   Box(-built.outer, centre[1] - built.outer, built.outer, centre[1] + built.outer))

    # OUTP and OUTN: one met5 sheet from the lead's foot out over the tank plate, down onto it through via4
    width = SPIRAL["width"]
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        plate = core_plan.tank[net]["plate"]
        x0, x1 = sorted((sign * (built.lead_x - width / 2), sign * (built.lead_x + width / 2)))
        sheet = Box(min(plate.x0, x0), plate.y1, max(plate.x1, x1), foot)
        top.rect("met5", sheet)
        via_stack(top, plate, "met4", "met5")
        middle = (plate.y1 + foot) / 2
        lead_x = sign * built.lead_x
        plan.leads[net] = [Segment((lead_x, foot), (lead_x, middle), "met5", width),
                           Segment((lead_x, middle), (plate.cx, middle), "met5", round(foot - plate.y1, 6)),
                           Segment((plate.cx, middle), (plate.cx, plate.cy), "met5", plate.width)]
        plan.lead_vias[net] = {"via4": stack_cut_count(plate, "via4")}
        plan.lead_shapes[net] = [("met5", sheet), ("met5", plate)]
        plan.sheet_joints[net] = width + plate.width

    # CT: met3 on down to a step up to met4 above the core, then met4 onto the core's junction
    half = built.ct_width / 2
    junction = core_plan.pins["CT"][1]
    pad = Box(-half, snap(foot - CT_PAD), half, foot)
    via_stack(top, pad, "met3", "met4")
    strap = Box(-half, junction.y0, half, pad.y1)
    top.rect("met4", strap)
    plan.leads["CT"] = [Segment((0.0, foot), (0.0, pad.cy), "met3", built.ct_width),
                        Segment((0.0, pad.cy), (0.0, junction.cy), "met4", built.ct_width)]
    plan.lead_vias["CT"] = {"via3": stack_cut_count(pad, "via3")}
    plan.lead_shapes["CT"] = [("met3", pad), ("met4", strap)]

    # VSS: the shield's bottom rim down to the core's outer ring
    rim_top = plan.shield_box.y0 + shield_sizes.rim_width
    ring_top = core_plan.outer.y1
    plan.vss_strap = Box(VSS_STRAP_X - VSS_STRAP / 2, ring_top - RING_WIDTH, VSS_STRAP_X + VSS_STRAP / 2, rim_top)
    top.rect("met1", plan.vss_strap)

    # the pins, on the core's own pin shapes
    for net in PINS:
        metal, box = core_plan.pins[net]
        top.rect(metal, box)
        top.pin(metal, box, net)
    return top, plan


def assembly_plan():
    return vco(new_layout())[1]


if __name__ == "__main__":
    write_cells(sys.argv[1] if len(sys.argv) > 1 else "build/gds", [("slant_vco", vco)])
