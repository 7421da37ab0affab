"""Differential octagonal spiral on met5 with met4 underpasses and a centre tap.

The turns are concentric octagons, numbered from the outside. Each turn is
split on the vertical axis, and neighbouring turns swap sides at a crossover
on the axis, one path on met5 and the other on met4 under it. The OUTP and
OUTN leads leave the outer turn at the bottom. The centre tap sits on the
axis of the inner turn, at the bottom with an even number of turns and at
the top with an odd number, and always leaves at the bottom between the
OUTP and OUTN leads, so that all three terminals face one block. It leaves
on met5 for two turns, and on a met3 strip for more, which runs under the
crossovers and, with an odd number of turns, down the axis through the
middle of the coil and under the inner edges of the two leads.

Octagon edges are kept at exactly 45 degrees on the grid by drawing every
boundary from its flat half-size H and its diagonal constant c (the line
|x| + |y| = c), so a 45 degree band is rounded up to the grid in c and
never comes out narrower than the drawn width.
"""

from dataclasses import dataclass
from math import ceil, sqrt, tan, pi

import klayout.db as db

from slant.layout.draw import DBU, Box, Canvas, centred_run
from slant.sizes import SPIRAL_INNER, SpiralSizes
from slant.tech import GRID, RuleError, snap, value

TAN = tan(pi / 8)
VIA_RUN = 4.0         # length of each underpass end that carries the via4 array
CT_STRIP = 8.0        # width of a met3 centre-tap lead: 3.4 ohm at tt along the 366 um of the 3-turn coil
TERMINALS = {"OUTP": "inductor.term1", "OUTN": "inductor.term2", "CT": "inductor.term3"}


def ceil_grid(x):
    return round(ceil(round(x / GRID, 6)) * GRID, 6)


def octagon(half, diagonal):
    corner = round(diagonal - half, 6)
    return [(half, -corner), (half, corner), (corner, half), (-corner, half),
            (-half, corner), (-half, -corner), (-corner, -half), (corner, -half)]


@dataclass(frozen=True)
class Ring:
    index: int
    outer: float
    inner: float
    outer_diagonal: float
    inner_diagonal: float

    @property
    def centre(self):
        return (self.outer + self.inner) / 2

    @property
    def corner(self):
        """x of the corner on the centre line, where the flat top side ends."""
        return (self.outer_diagonal + self.inner_diagonal) / 2 - self.centre

    @property
    def inner_corner(self):
        return round(self.inner_diagonal - self.inner, 6)


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    layer: str
    width: float

    @property
    def length(self):
        return sqrt((self.end[0] - self.start[0]) ** 2 + (self.end[1] - self.start[1]) ** 2)


@dataclass
class SpiralPlan:
    sizes: SpiralSizes
    rings: list
    crossovers: list      # (outer turn, side): side +1 at the top, -1 at the bottom
    window: float         # half-width of each crossover window
    gap: float            # port gap in the outer turn
    ct_side: int
    ct_layer: str
    ct_width: float
    lead_x: float         # |x| of the OUTP and OUTN lead centre lines
    halves: dict          # centre-line segments, "p" from OUTP to the middle and "n" from the middle to OUTN
    ct_lead: list         # centre-line segments from the coil's middle to the CT pin

    def underpass_ends(self):
        """The met5 ends of every met4 path, where its via4 arrays lie."""
        return [end for turn, side in self.crossovers for end in crossover_shapes(self, turn, side)[2]]

    def ct_pad(self):
        """The centre tap's via stack on the inner turn, or None where the tap leaves on met5."""
        if self.ct_layer == "met5":
            return None
        ring, half = self.rings[-1], self.ct_width / 2
        y0, y1 = sorted((self.ct_side * ring.outer, self.ct_side * ring.inner))
        return Box(-half, y0, half, y1)

    def ct_strip(self):
        """The met3 centre-tap lead from under its pad to its pin, or None where the tap leaves on met5."""
        if self.ct_layer == "met5":
            return None
        pad = self.ct_pad()
        return Box(pad.x0, -self.lead_end, pad.x1, pad.y1)

    @property
    def outer(self):
        return self.rings[0].outer

    @property
    def lead_end(self):
        return round(self.outer + self.sizes.lead_length, 6)


def _rings(sizes):
    across_width = ceil_grid(sizes.width * sqrt(2))
    across_space = ceil_grid(sizes.spacing * sqrt(2))
    outer = snap(sizes.outer_diameter / 2)
    diagonal = ceil_grid(outer * (1 + TAN))
    rings = []
    for index in range(sizes.turns):
        ring = Ring(index + 1, outer, round(outer - sizes.width, 6), diagonal, round(diagonal - across_width, 6))
        rings.append(ring)
        outer = round(ring.inner - sizes.spacing, 6)
        diagonal = round(ring.inner_diagonal - across_space, 6)
    return rings


def crossover_offsets(sizes):
    """x of the met5 path's slant at the outer turn's outer edge and inner edge."""
    across_width = ceil_grid(sizes.width * sqrt(2))
    top = snap((across_width - sizes.width - sizes.pitch) / 2)
    return top, round(top + sizes.width - across_width, 6)


def crossover_window(sizes):
    """Half-width of the window: the met4 path's met5 ends clear the met5 slant by the met5 spacing."""
    top, bottom = crossover_offsets(sizes)
    clear = max(top + sizes.pitch, sizes.spacing * sqrt(2) - sizes.spacing - bottom)
    return ceil_grid(VIA_RUN + clear + GRID)


def minimum_inner_diameter(turns, width, spacing):
    """Smallest inner diameter on the 10 nm pitch that plan() accepts, by bisection up to 4 mm."""
    def fits(diameter):
        try:
            plan(SpiralSizes(turns, width, spacing, diameter))
            return True
        except RuleError:
            return False

    low, high = 0.0, 4000.0
    if not fits(high):
        raise ValueError("no inner diameter up to 4 mm fits")
    while high - low > 0.011:
        middle = round((low + high) / 2, 2)
        if middle in (low, high):
            break
        low, high = (low, middle) if fits(middle) else (middle, high)
    return high


def plan(sizes):
    rings = _rings(sizes)
    width, space, turns = sizes.width, sizes.spacing, sizes.turns
    ct_layer = "met5" if turns == 2 else "met3"
    ct_width = width if ct_layer == "met5" else min(width, CT_STRIP)
    gap = width + 2 * space if turns % 2 == 0 else 2 * ceil_grid(space / 2)
    window = crossover_window(sizes)
    crossovers = [(k, 1 if k % 2 else -1) for k in range(1, turns)]
    ct_side = 1 if turns % 2 else -1

    innermost = rings[-1]
    fits = innermost.inner > 0 and rings[0].inner_corner >= gap / 2 + width - 1e-9
    fits = fits and innermost.inner_corner >= max(width / 2, window if turns > 1 else 0) - 1e-9
    if not fits:
        raise RuleError(SPIRAL_INNER, "inner_diameter", sizes.inner_diameter)

    lead_x = round(gap / 2 + width / 2, 6)
    built = SpiralPlan(sizes, rings, crossovers, window, gap, ct_side, ct_layer, ct_width, lead_x, {}, [])
    built.halves, built.ct_lead = _centre_line(built)
    return built


def _half_ring(ring, side):
    """Centre-line corners of one side of a turn: the left side going up, the right side going down."""
    h, b = ring.centre, ring.corner
    if side == "left":
        return [(-b, -h), (-h, -b), (-h, b), (-b, h)]
    return [(b, h), (h, b), (h, -b), (b, -h)]


def _crossing(built, turn_from, turn_to, top):
    """Points and layers from the end of one side of a turn to the start of the next one."""
    rings, pitch = built.rings, built.sizes.pitch
    run = built.window - VIA_RUN / 2
    y_from, y_to = rings[turn_from - 1].centre, rings[turn_to - 1].centre
    if top:
        met5 = turn_from < turn_to
        points = [(-pitch / 2, y_from), (pitch / 2, y_to)]
        ends = [(-run, y_from), (run, y_to)]
    else:
        met5 = turn_from > turn_to
        points = [(pitch / 2, -y_from), (-pitch / 2, -y_to)]
        ends = [(run, -y_from), (-run, -y_to)]
    if met5:
        return [(point, "met5") for point in points]
    return [(ends[0], "met5"), (points[0], "met4"), (points[1], "met4"), (ends[1], "met4")]


def _centre_line(built):
    rings, turns = built.rings, built.sizes.turns
    sides = ["left" if index % 2 == 0 else "right" for index in range(turns)]
    lead = built.lead_end

    def walk(order, start):
        """Segments along the given (turn, side) list; each point carries the layer of the segment into it."""
        points = [(start, "met5")]
        for index, (turn, side) in enumerate(order):
            if index:
                previous_turn, previous_side = order[index - 1]
                points += _crossing(built, previous_turn, turn, top=previous_side == "left")
            points += [(point, "met5") for point in _half_ring(rings[turn - 1], side)]
        return points

    inward = [(turn + 1, sides[turn]) for turn in range(turns)]
    outward = [(turn + 1, "right" if sides[turn] == "left" else "left") for turn in reversed(range(turns))]
    middle = (0.0, built.ct_side * rings[-1].centre)

    p_points = walk(inward, (-built.lead_x, -lead))
    p_points.insert(1, ((-built.lead_x, -rings[0].centre), "met5"))
    p_points.append((middle, "met5"))

    n_points = walk(outward, middle)
    n_points += [((built.lead_x, -rings[0].centre), "met5"), ((built.lead_x, -lead), "met5")]

    def segments(points):
        return [Segment(points[index - 1][0], point, layer, built.sizes.width)
                for index, (point, layer) in enumerate(points) if index]

    ct = [Segment(middle, (0.0, -lead), built.ct_layer, built.ct_width)]
    return {"p": segments(p_points), "n": segments(n_points)}, ct


def _polygon(points):
    return db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in points])


def box_region(box):
    return db.Region(db.Box(round(box.x0 / DBU), round(box.y0 / DBU), round(box.x1 / DBU), round(box.y1 / DBU)))


def crossover_shapes(built, turn, side):
    """met5 path, met4 path and the met4 path's two met5 ends, for a crossover at the top, flipped for the bottom."""
    outer, inner = built.rings[turn - 1], built.rings[turn]
    top, bottom = crossover_offsets(built.sizes)
    pitch, window = built.sizes.pitch, built.window
    met5 = [(-window, outer.outer), (top, outer.outer), (top + pitch, inner.outer), (window, inner.outer),
            (window, inner.inner), (bottom + pitch, inner.inner), (bottom, outer.inner), (-window, outer.inner)]
    met4 = [(-x, y) for x, y in met5]
    ends = [Box(-window, inner.inner, -window + VIA_RUN, inner.outer),
            Box(window - VIA_RUN, outer.inner, window, outer.outer)]
    if side < 0:
        met5 = [(x, -y) for x, y in met5]
        met4 = [(x, -y) for x, y in met4]
        ends = [Box(end.x0, -end.y1, end.x1, -end.y0) for end in ends]
    return _polygon(met5), _polygon(met4), ends


def via_field(box, via):
    """The box that holds a via array over `box`, inside the enclosures of the metals on both sides."""
    enclosure = {"via4": value("m5.3"), "via3": value("via3.5")}[via]
    return box.grow(-enclosure)


def via_count(box, via):
    field = via_field(box, via)
    size, space = value(f"{via}.1"), value(f"{via}.2")
    return len(centred_run(field.x0, field.x1, size, space)) * len(centred_run(field.y0, field.y1, size, space))


def _via4(canvas, box):
    canvas.cuts("via4", via_field(box, "via4"), value("via4.1"), value("via4.2"))


def octagonal_spiral(layout, turns=2, width=20.0, spacing=2.0, inner_diameter=200.0, lead_length=10.0,
                     name="slant_spiral"):
    """Draw the coil; returns the canvas and its plan. Pins OUTP, OUTN and CT at the lead ends."""
    sizes = SpiralSizes(turns, width, spacing, inner_diameter, lead_length)
    built = plan(sizes)
    canvas = Canvas(layout, name)
    rings = built.rings

    met5 = db.Region()
    for ring in rings:
        met5 += db.Region(_polygon(octagon(ring.outer, ring.outer_diagonal))) - \
            db.Region(_polygon(octagon(ring.inner, ring.inner_diagonal)))

    windows = db.Region()
    met4 = db.Region()
    for turn, side in built.crossovers:
        outer, inner = rings[turn - 1], rings[turn]
        y0, y1 = sorted((side * inner.inner, side * outer.outer))
        windows += box_region(Box(-built.window, y0, built.window, y1))
    windows += box_region(Box(-built.gap / 2, -rings[0].outer, built.gap / 2, -rings[0].inner))
    met5 -= windows

    for turn, side in built.crossovers:
        path5, path4, ends = crossover_shapes(built, turn, side)
        met5.insert(path5)
        met4.insert(path4)
        for end in ends:
            met5 += box_region(end)
            _via4(canvas, end)

    # leads
    lead = built.lead_end
    leads = {}
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        x0, x1 = sorted((sign * (built.lead_x - width / 2), sign * (built.lead_x + width / 2)))
        leads[net] = Box(x0, -lead, x1, -rings[0].outer)
        met5 += box_region(Box(x0, -lead, x1, -rings[0].inner))

    half = built.ct_width / 2
    leads["CT"] = Box(-half, -lead, half, -rings[0].outer)
    if built.ct_layer == "met5":
        met5 += box_region(Box(-half, -lead, half, -rings[-1].outer))
    else:
        pad = built.ct_pad()
        met4 += box_region(pad)
        _via4(canvas, pad)
        canvas.cuts("via3", via_field(pad, "via3"), value("via3.1"), value("via3.2"))
        canvas.rect("met3", built.ct_strip())

    canvas.cell.shapes(canvas.layer("met5")).insert(met5.merged())
    canvas.cell.shapes(canvas.layer("met4")).insert(met4.merged())
    canvas.polygon("inductor", octagon(rings[0].outer, rings[0].outer_diagonal))

    for net, box in leads.items():
        metal = built.ct_layer if net == "CT" else "met5"
        canvas.rect(TERMINALS[net], box)
        size = min(box.width, box.height)
        end = Box(box.x0, box.y0, box.x1, box.y0 + size) if box.y1 <= 0 else Box(box.x0, box.y1 - size, box.x1, box.y1)
        canvas.pin(metal, end, net)
    return canvas, built
