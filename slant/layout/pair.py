"""Cross-coupled pair of nfet_01v8_lvt or pfet_01v8_lvt, interdigitated ABBA with shorted dummies.

Fingers are drawn in pairs that share a drain, so the pattern works in units
of two fingers. Device A has its drain on OUTP and its gate on OUTN, device B
the reverse. A gates are strapped above the diffusion and B gates below it,
and each gate strap meets the other device's drain bus through met2 stubs at
the drain columns, so both devices see the same routing.

The NMOS pair's sources and dummies are on VSS. The PMOS pair sits in one
n-well with its own n+ tap ring at VDD, and its sources and dummies are on VS,
apart from the well, so that a core can feed them from a current source.
"""

from dataclasses import dataclass, field

from slant.layout.draw import Box, Canvas, contact_column
from slant.layout.guard_ring import guard_ring, ring_record
from slant.sizes import PairSizes
from slant.tech import snap, snap_down, value

GAP = 0.30            # gate to gate across a contact column, licon.11 with margin
COLUMN_METAL = 0.26   # met1 over a contact column, wide enough for via1
BUS_SPACE = 0.20
BUS_MIN = 0.32
BUS_MAX = 2.5         # met2 over 3 um wide would need 0.28 um to its neighbours (m2.3ab)
PATTERN = "ABBA"
RING_WIDTH = 0.5
RING_MARGIN = 0.5     # the PMOS pair's bounds to its n+ ring

SOURCES = {"n": "VSS", "p": "VS"}

NETS = {"A": ("OUTP", "OUTN"), "B": ("OUTN", "OUTP")}  # drain, gate


@dataclass(frozen=True)
class Finger:
    index: int
    device: str       # A, B or D for a dummy
    x0: float
    x1: float


@dataclass
class PairPlan:
    sizes: PairSizes
    fingers: list
    columns: list     # (x centre, net)
    diffusion: Box
    buses: dict       # net -> met2 box over the array
    rings: list = field(default_factory=list)

    @property
    def source(self):
        return SOURCES[self.sizes.kind]


def finger_devices(sizes):
    units = PATTERN * (sizes.fingers // len(PATTERN))
    devices = ["D"] * sizes.dummies
    for unit in units:
        devices += [unit, unit]
    return devices + ["D"] * sizes.dummies


def column_centres(length, fingers):
    """x centres of the contact columns on either side of each of a row's fingers."""
    first = value("licon.5c") + value("licon.1") / 2
    return [snap(first + index * (length + GAP)) for index in range(fingers + 1)]


def plan(sizes):
    licon = value("licon.1")
    devices = finger_devices(sizes)
    centres = column_centres(sizes.length, len(devices))
    fingers = [Finger(index, device, snap(centres[index] + GAP / 2), snap(centres[index] + GAP / 2 + sizes.length))
               for index, device in enumerate(devices)]

    columns = []
    for index, x in enumerate(centres):
        left = devices[index - 1] if index > 0 else "D"
        right = devices[index] if index < len(devices) else "D"
        shared_drain = left == right and left != "D" and (index - sizes.dummies) % 2 == 1
        columns.append((x, NETS[left][0] if shared_drain else SOURCES[sizes.kind]))

    width = sizes.finger_width
    diffusion = Box(0.0, 0.0, snap(centres[-1] + licon / 2 + value("licon.5c")), width)
    return PairPlan(sizes, fingers, columns, diffusion, {})


def vertical_levels(width, nets=("OUTP", "VSS", "OUTN")):
    """Vertical levels: column metal span, the bus rows of three nets from the bottom, and the gate contact rows."""
    need = 3 * BUS_MIN + 2 * BUS_SPACE
    low = snap(min(0.0, width / 2 - need / 2))
    high = snap(width - low)
    row = snap_down((high - low - 2 * BUS_SPACE) / 3)
    space = BUS_SPACE
    if row > BUS_MAX:
        row = BUS_MAX
        space = snap_down((high - low - 3 * row) / 2)
    bottom, middle, top = nets
    rows = {
        bottom: (low, snap(low + row)),
        middle: (snap(low + row + space), snap(low + 2 * row + space)),
        top: (snap(high - row), high),
    }

    # Magic holds poly contacts 0.235 um from p+ diffusion (licon.9 with psd.5a), so they sit 0.25 um off
    top_contact = snap(max(width + 0.25, high + 0.26))
    bottom_contact = snap(width - top_contact - value("licon.1"))
    return low, high, rows, top_contact, bottom_contact


def cross_coupled_pair(layout, finger_width=5.0, length=0.15, fingers=8, dummies=1, kind="n", name="slant_pair"):
    """Draw the pair; returns the canvas and its plan.

    Pins: OUTP and OUTN on the met2 drain buses, the sources (VSS, or VS for
    the PMOS pair) on the met2 source bus, and the PMOS pair's VDD on the
    met1 of its n+ ring.
    """
    sizes = PairSizes(finger_width, length, fingers, dummies, kind)
    layout_plan = plan(sizes)
    canvas = Canvas(layout, name)
    licon, mcon, via = value("licon.1"), value("ct.1"), value("via.1a")
    width = sizes.finger_width
    source = layout_plan.source
    low, high, rows, top_contact, bottom_contact = vertical_levels(width, ("OUTP", source, "OUTN"))
    diffusion = layout_plan.diffusion

    # diffusion, implant and threshold, where lvtn marks the lvt pfet as well
    implant, enclosure = ("nsdm", "nsd.5a") if kind == "n" else ("psdm", "psd.5a")
    canvas.rect("diff", diffusion)
    canvas.rect(implant, diffusion.grow(value(enclosure)))
    canvas.rect("lvtn", diffusion.grow(value("lvtn.4b")))

    # gates
    poly_end = value("poly.8")
    for finger in layout_plan.fingers:
        canvas.rect("poly", Box(finger.x0, -poly_end, finger.x1, width + poly_end))

    # source and drain columns
    bus_x = {}
    for x, net in layout_plan.columns:
        contact_column(canvas, x, 0.0, width, low, high, COLUMN_METAL)
        y0, y1 = rows[net]
        canvas.cuts("via1", Box(x - via / 2, y0 + value("via.5a"), x + via / 2, y1 - value("via.5a")),
                    via, value("via.2"))
        bus_x.setdefault(net, []).append(x)

    # drain and source buses on met2
    reach = via / 2 + value("m2.5")
    for net, xs in bus_x.items():
        y0, y1 = rows[net]
        layout_plan.buses[net] = canvas.rect("met2", Box(min(xs) - reach, y0, max(xs) + reach, y1))

    # gate straps: A above, B below, one poly bar for each unit of two fingers
    straps = {"A": [], "B": []}
    units = [layout_plan.fingers[index:index + 2]
             for index in range(sizes.dummies, len(layout_plan.fingers) - sizes.dummies, 2)]
    for left, right in units:
        device = left.device
        y0 = top_contact if device == "A" else bottom_contact
        bar = Box(left.x0, y0 - value("licon.8a"), right.x1, y0 + licon + value("licon.8a"))
        canvas.rect("poly", bar)
        edge = width if device == "A" else 0.0
        canvas.rect("poly", Box(left.x0, min(edge, bar.y0), left.x1, max(edge, bar.y1)))
        canvas.rect("poly", Box(right.x0, min(edge, bar.y0), right.x1, max(edge, bar.y1)))
        run = Box(bar.x0 + value("licon.8"), y0, bar.x1 - value("licon.8"), y0 + licon)
        cuts = canvas.cuts("licon", run, licon, value("licon.2"))
        span = Box(cuts[0].x0, y0, cuts[-1].x1, y0 + licon)
        canvas.rect("li", span.grow(value("li.5"), 0.04))
        canvas.cuts("mcon", span, mcon, value("ct.2"))
        straps[device].append(span)

    # one npc strip for each side, since neighbouring bars can fall under npc.2
    for spans in straps.values():
        canvas.rect("npc", Box(spans[0].x0, spans[0].y0, spans[-1].x1, spans[0].y1).grow(value("licon.15")))

    for device, spans in straps.items():
        gate_net = NETS[device][1]
        other_drains = bus_x[gate_net]
        x0 = min(min(span.x0 for span in spans) - value("m1.5"), min(other_drains) - via / 2 - value("via.5a"))
        x1 = max(max(span.x1 for span in spans) + value("m1.5"), max(other_drains) + via / 2 + value("via.5a"))
        y0 = spans[0].y0
        strap = canvas.rect("met1", Box(x0, y0 - value("m1.5"), x1, y0 + mcon + value("m1.5")))

        # stubs from the other device's drain bus to this gate strap
        bus = layout_plan.buses[gate_net]
        for x in other_drains:
            cut = canvas.rect("via1", Box(x - via / 2, strap.cy - via / 2, x + via / 2, strap.cy + via / 2))
            if device == "A":
                stub = Box(x - COLUMN_METAL / 2, bus.y0, x + COLUMN_METAL / 2, cut.y1 + value("m2.5"))
            else:
                stub = Box(x - COLUMN_METAL / 2, cut.y0 - value("m2.5"), x + COLUMN_METAL / 2, bus.y1)
            canvas.rect("met2", stub)

    # dummy gates: a bar below each dummy group, tied to the outer column's li
    groups = [(layout_plan.fingers[: sizes.dummies], layout_plan.columns[0][0]),
              (layout_plan.fingers[-sizes.dummies:], layout_plan.columns[-1][0])]
    for group, column in groups:
        y0 = bottom_contact
        cut = Box(column - licon / 2, y0, column + licon / 2, y0 + licon)
        bar = Box(min(group[0].x0, cut.x0 - value("licon.8")), y0 - value("licon.8a"),
                  max(group[-1].x1, cut.x1 + value("licon.8")), y0 + licon + value("licon.8a"))
        canvas.rect("poly", bar)
        for finger in group:
            canvas.rect("poly", Box(finger.x0, bar.y0, finger.x1, 0.0))
        canvas.rect("licon", cut)
        canvas.rect("npc", cut.grow(value("licon.15")))
        canvas.rect("li", Box(cut.x0, cut.y0 - value("li.5"), cut.x1, width / 2))

    for net in ("OUTP", "OUTN", source):
        bus = layout_plan.buses[net]
        canvas.pin("met2", Box(bus.cx - 0.1, bus.y0, bus.cx + 0.1, bus.y1), net)

    # the PMOS pair's n-well, one shape with the well of its n+ ring
    if kind == "p":
        devices = canvas.bbox()
        inner = devices.grow(RING_MARGIN)
        canvas.rect("nwell", inner)
        canvas.place(guard_ring(layout, inner, "n", RING_WIDTH, "VDD", name=f"{name}_ring"))
        layout_plan.rings.append(ring_record("pair", "n", inner, RING_WIDTH, devices))
    return canvas, layout_plan
