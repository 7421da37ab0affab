"""Guard rings and the deep n-well, checked on the layout against the generator's plan.

Magic's extraction treats a tap ring as a wire and carries R and C only, so
a deleted or broken ring, or a pair that slips out of its deep n-well,
changes no figure that signoff measures. Every ring that the generator
placed is looked up by its plan's boxes and must be one closed piece of tap
around its block, under its implant (and, for an n ring, its n-well) with
the kit's enclosures, contacted by licon, li and mcon along every side, with
its met1 on its own net, and with nothing of its block reaching outside it.
An n-well inside an n ring must be one piece with the ring's own well.
Where the plan holds a deep n-well block, the pair's nfets must lie in its
p-well, the n-well ring must overlap the deep n-well's edge by the kit's
margins inside and outside, the wells must be tied to VDD and VSS, and no
other device may lie inside.

    python -m slant.checks.rings [--table doc/isolation_rings.rst] build/gds/CELL.gds [...]
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from slant.checks.gds import flattened, read_top
from slant.checks.inputs import CheckError
from slant.layout.draw import Box
from slant.tech import GRID, LAYERS, Rule, rule, value

CUT_STRETCH = Rule("slant.ring.2", 1.0, "longest stretch of a ring side without a licon or mcon cut; the generator "
                   "places the cuts at their least pitch, so a longer stretch means cuts lost")
REACH = 3.0           # farthest enclosure or spacing that is measured, um; more reads as this
WELL_REACH = 50.0     # the same for the spacing of other n-wells to the deep n-well
TAP_SPACE = Rule("difftap.11", value("difftap.11"), rule("difftap.11").text)

METALS = ("li", "met1", "met2", "met3", "met4", "met5")
LABELS = {metal: f"{metal}.label" for metal in METALS}


@dataclass(frozen=True)
class Measure:
    """One measured figure, the worst over a side, against its rule: a least value, or a greatest with at_most."""
    owner: str        # ring or block name
    side: str
    what: str
    value: float
    rule: Rule
    at_most: bool = False
    cap: float = REACH

    @property
    def met(self):
        if self.at_most:
            return self.value <= self.rule.value + 1e-9
        return self.value >= self.rule.value - 1e-9

    def describe(self):
        shown = f"{self.value:.3f}" if self.value < self.cap else f"at least {self.cap:g}"
        bound = "at most" if self.at_most else "at least"
        return f"{self.owner}, {self.side}: {self.what} {shown} um ({self.rule.name}, {bound} {self.rule.value:g} um)"


def layout_plan(cell):
    """The rings and the deep n-well block that the generator placed in `cell`, in its coordinates."""
    from slant.layout.draw import new_layout
    if cell == "slant_vco_core":
        from slant.layout.core import vco_core
        plan = vco_core(new_layout())[1]
        return plan.rings, plan.dnw
    if cell == "slant_vco_cmos_core":
        from slant.layout.cmos_core import vco_cmos_core
        plan = vco_cmos_core(new_layout())[1]
        return plan.rings, plan.dnw
    if cell == "slant_vco":
        from slant.layout.vco import vco
        plan = vco(new_layout())[1].core
        return plan.rings, plan.dnw
    from slant.layout.testkeys import makers
    found = dict(makers())
    if cell not in found:
        raise CheckError(f"no generator of this project draws {cell}")
    plan = found[cell](new_layout())[1]
    return plan.rings, plan.dnw


class Shapes:
    """The flattened shapes of a top cell, by kit layer name, in database units."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self._regions = {}

    def present(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        return index is not None and not self[name].is_empty()

    def __getitem__(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def box(self, box):
        return db.Region(db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(self.dbu))

    def um(self, box):
        return Box(box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)


def _band(edge_box, side, start, stop):
    """The band beside one edge of edge_box, from `start` to `stop` um outwards of it (negative is inwards)."""
    low, high = sorted((start, stop))
    if side == "top":
        return Box(edge_box.x0, edge_box.y1 + low, edge_box.x1, edge_box.y1 + high)
    if side == "bottom":
        return Box(edge_box.x0, edge_box.y0 - high, edge_box.x1, edge_box.y0 - low)
    if side == "left":
        return Box(edge_box.x0 - high, edge_box.y0, edge_box.x0 - low, edge_box.y1)
    return Box(edge_box.x1 + low, edge_box.y0, edge_box.x1 + high, edge_box.y1)


def _grid_search(holds):
    """The largest multiple of GRID in [0, REACH] for which holds(t) is true, holds being true up to it."""
    steps = round(REACH / GRID)
    if not holds(GRID):
        return 0.0
    low, high = 1, steps
    if holds(high * GRID):
        return REACH
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle * GRID):
            low = middle
        else:
            high = middle
    return round(low * GRID, 6)


def reach(shapes, region, edge_box, side, sense=1):
    """How far `region` covers the band beside one edge of edge_box, outwards (sense 1) or inwards (-1), um.

    With no cover at the edge, the figure is negative: how far short of the
    edge the region stops, read from the cover within REACH on the other side.
    """
    near = region & shapes.box(_band(edge_box, side, -REACH, REACH))
    covered = lambda t: (shapes.box(_band(edge_box, side, 0, sense * t)) - near).is_empty()
    found = _grid_search(covered)
    if found > 0:
        return found
    return -_grid_search(lambda t: (shapes.box(_band(edge_box, side, -sense * t, 0)) & near).is_empty())


def clear_outwards(shapes, region, edge_box, side):
    """How far the band outwards of one edge of edge_box stays clear of `region`, um."""
    near = region & shapes.box(_band(edge_box, side, 0, REACH))
    return _grid_search(lambda t: (shapes.box(_band(edge_box, side, 0, t)) & near).is_empty())


def longest_stretch(span, cuts):
    """Longest part of the interval span = (start, stop) that no interval of cuts covers."""
    start, stop = span
    if stop <= start:
        raise ValueError(f"empty span {span}")
    position, longest = start, 0.0
    for low, high in sorted(cuts):
        if high <= position:
            continue
        longest = max(longest, min(low, stop) - position)
        position = max(position, high)
        if position >= stop:
            break
    return round(max(longest, stop - position), 6)


def _along(side, box):
    """A box's extent along a ring side: x for top and bottom, y for left and right."""
    return (box.x0, box.x1) if side in ("top", "bottom") else (box.y0, box.y1)


def _outside_sides(piece, inner):
    return [side for side, beyond in (("top", piece.y1 > inner.y1 + 1e-9), ("bottom", piece.y0 < inner.y0 - 1e-9),
                                      ("left", piece.x0 < inner.x0 - 1e-9), ("right", piece.x1 > inner.x1 + 1e-9))
            if beyond]


class Nets:
    """Connectivity of the metal stack, down through li and licon to diffusion, tap and poly, with the labels."""

    def __init__(self, layout, top):
        flat, cell = flattened(layout, top)
        self.dbu = flat.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        make = lambda name: self.l2n.make_layer(flat.layer(*LAYERS[name]), name)
        layers = {name: make(name) for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2",
                                                "via2", "met3", "via3", "met4", "via4", "met5", "capm")}
        # the MIM's top plate takes via3 from capm, not from met3 under it
        via3_capm = layers["via3"] & layers["capm"]
        via3_met3 = layers["via3"] - layers["capm"]
        source_drain = layers["diff"] - layers["poly"]
        tap = layers["tap"] - layers["poly"]
        for name, region in (("via3_capm", via3_capm), ("via3_met3", via3_met3), ("source_drain", source_drain),
                             ("tap_open", tap)):
            self.l2n.register(region, name)
        self.layers = layers
        for below, above in ((source_drain, layers["licon"]), (tap, layers["licon"]), (layers["poly"], layers["licon"]),
                             (layers["licon"], layers["li"]), (layers["li"], layers["mcon"]),
                             (layers["mcon"], layers["met1"]), (layers["met1"], layers["via1"]),
                             (layers["via1"], layers["met2"]), (layers["met2"], layers["via2"]),
                             (layers["via2"], layers["met3"]), (layers["met3"], via3_met3), (via3_met3, layers["met4"]),
                             (layers["capm"], via3_capm), (via3_capm, layers["met4"]),
                             (layers["met4"], layers["via4"]), (layers["via4"], layers["met5"])):
            self.l2n.connect(below)
            self.l2n.connect(above)
            self.l2n.connect(below, above)
        self.texts = []
        for metal, label in LABELS.items():
            index = flat.find_layer(*LAYERS[label])
            if index is None:
                continue
            text_layer = self.l2n.make_text_layer(index, label)
            self.l2n.connect(layers[metal], text_layer)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.texts.append((shape.text.string, metal, shape.text.trans.disp.to_p()))
        self.l2n.extract_netlist()
        self.names = {}
        for name, metal, point in self.texts:
            net = self.l2n.probe_net(layers[metal], point)
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(name)

    def at(self, metal, x, y):
        """The labels of the net under a point on a metal, or None where no metal lies."""
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x, y))
        if net is None:
            return None
        return net.cluster_id, self.names.get(net.cluster_id, set())


def check_ring(shapes, nets, ring):
    """What is wrong with one ring, and what was measured on it."""
    label = f"ring {ring.name} ({ring.kind}+, {ring.net})"
    wrong, measured = [], []
    if not (ring.block.x0 >= ring.inner.x0 - 1e-9 and ring.block.y0 >= ring.inner.y0 - 1e-9
            and ring.block.x1 <= ring.inner.x1 + 1e-9 and ring.block.y1 <= ring.inner.y1 + 1e-9):
        wrong.append(f"{label}: the plan places its block outside its hole")
    sides = ring.sides()
    frame = shapes.box(ring.outer) - shapes.box(ring.inner)
    tap = shapes["tap"] & frame
    if tap.is_empty():
        return [f"{label} is missing: no tap ({'/'.join(map(str, LAYERS['tap']))}) in its frame"], measured

    # one closed piece of tap
    for side, box in sides.items():
        gap = shapes.box(box) - shapes["tap"]
        if not gap.is_empty():
            where = shapes.um(gap.bbox())
            length = where.width if side in ("top", "bottom") else where.height
            wrong.append(f"{label}, {side}: tap broken over {length:.3f} um at ({where.cx:.3f}, {where.cy:.3f})")
    pieces = list(tap.merged().each())
    if not wrong and (len(pieces) != 1 or pieces[0].holes() != 1):
        wrong.append(f"{label}: its tap is {len(pieces)} pieces, not one closed ring")

    # implant, and for an n ring its n-well, on both edges of every side
    implant, enclosure = ("psdm", "psd.5b") if ring.kind == "p" else ("nsdm", "nsd.5b")
    covers = [(implant, rule(enclosure))] + ([("nwell", rule("difftap.10"))] if ring.kind == "n" else [])
    outward = {"top": ("top", "bottom"), "bottom": ("bottom", "top"), "left": ("left", "right"),
               "right": ("right", "left")}
    for layer, limit in covers:
        region = shapes[layer]
        for side, box in sides.items():
            outer_edge, inner_edge = outward[side]
            least = min(reach(shapes, region, box, outer_edge), reach(shapes, region, box, inner_edge))
            measure = Measure(f"ring {ring.name}", side, f"{layer} enclosure of the tap", least, limit)
            measured.append(measure)
            if not measure.met:
                wrong.append(f"{label}, {side}: {layer} encloses the tap by {least:.3f} um, under {limit.describe()}")
    if ring.kind == "p":
        for side, box in sides.items():
            if not (shapes.box(box) & shapes["nwell"]).is_empty():
                wrong.append(f"{label}, {side}: its p+ tap lies in n-well")

    # wells in an n ring's hole, one piece with its own
    if ring.kind == "n":
        apart = shapes["nwell"].interacting(shapes.box(ring.inner)).not_interacting(tap)
        for polygon in apart.each():
            where = shapes.um(polygon.bbox())
            wrong.append(f"{label}: an n-well inside it at ({where.cx:.3f}, {where.cy:.3f}) is apart from its own well")

    # licon, li, mcon and met1 along every side
    for side, box in sides.items():
        side_region = shapes.box(box)
        for layer in ("li", "met1"):
            if not (side_region - shapes[layer]).is_empty():
                wrong.append(f"{label}, {side}: {layer} does not run along the whole side")
        for cut in ("licon", "mcon"):
            inside = [shapes.um(polygon.bbox()) for polygon in (shapes[cut] & side_region).each()]
            if not inside:
                wrong.append(f"{label}, {side}: no {cut} on this side")
                continue
            stretch = longest_stretch(_along(side, box), [_along(side, found) for found in inside])
            measure = Measure(f"ring {ring.name}", side, f"longest stretch without {cut}", stretch, CUT_STRETCH,
                              at_most=True)
            measured.append(measure)
            if not measure.met:
                wrong.append(f"{label}, {side}: {stretch:.3f} um without {cut}, over {CUT_STRETCH.describe()}")

    # met1 on its own net
    found = {}
    for side, box in sides.items():
        net = nets.at("met1", box.cx, box.cy)
        if net is not None:
            found[side] = net
    if len({cluster for cluster, _ in found.values()}) > 1:
        wrong.append(f"{label}: its met1 sides lie on {len({c for c, _ in found.values()})} different nets")
    for side, (_, names) in found.items():
        if names != {ring.net}:
            shown = ", ".join(sorted(names)) if names else "no labelled net"
            wrong.append(f"{label}, {side}: its met1 is on {shown}, not {ring.net} alone")
            break

    # nothing of the block reaches outside
    hole = shapes.box(ring.inner)
    for layer in ring.block_layers:
        for polygon in shapes[layer].interacting(hole).each():
            piece = shapes.um(polygon.bbox())
            beyond = _outside_sides(piece, ring.inner)
            if beyond:
                wrong.append(f"{label}, {beyond[0]}: the block's {layer} reaches outside the ring")
    return wrong, measured


def _side_names(pieces, box):
    found = []
    for piece in pieces:
        found += [side for side in _outside_sides(piece, box) if side not in found]
    return ", ".join(found) or "inside its bounds"


def check_dnw(shapes, nets, block):
    """What is wrong with the deep n-well block, and what was measured on it."""
    wrong, measured = [], []
    tag = f"deep n-well ({'/'.join(map(str, LAYERS['dnwell']))})"
    dnwell = shapes["dnwell"].interacting(shapes.box(block.dnwell))
    if dnwell.is_empty():
        return [f"no {tag} at the pair's block"], measured
    edge = shapes.um(dnwell.bbox())
    pwell = dnwell - shapes["nwell"]

    # the pair's nfets in the p-well
    gates = (shapes["poly"] & shapes["diff"]).merged()
    reach_box = block.devices.grow(max(block.devices.width, block.devices.height))
    nfets = gates.inside(shapes["nsdm"]).not_interacting(shapes["nwell"]).interacting(shapes.box(reach_box))
    inside = nfets.inside(pwell)
    outside = [shapes.um(polygon.bbox()) for polygon in nfets.not_inside(pwell).each()]
    if outside:
        wrong.append(f"the pair, {_side_names(outside, edge)}: {len(outside)} of {nfets.count()} nfet gates lie "
                     f"outside the {tag}'s p-well")
    if inside.count() != block.gates:
        wrong.append(f"the pair: {inside.count()} nfet gates lie in the p-well, against {block.gates} that the "
                     "generator placed")

    # the n-well ring over the deep n-well's edge, and the p-well tap clear of it
    tap_outer = block.tap_inner.grow(block.sizes.tap_width)
    for side in ("top", "bottom", "left", "right"):
        for what, sense, limit in (("n-well beyond the deep n-well's edge", 1, rule("nwell.5a")),
                                   ("n-well inside the deep n-well's edge", -1, rule("nwell.6"))):
            found = reach(shapes, shapes["nwell"], edge, side, sense)
            measure = Measure("deep n-well", side, what, found, limit)
            measured.append(measure)
            if not measure.met:
                wrong.append(f"deep n-well, {side}: {what} {found:.3f} um, under {limit.describe()}")
        space = clear_outwards(shapes, shapes["nwell"], tap_outer, side)
        measure = Measure("deep n-well", side, "p-well tap to the n-well ring", space, TAP_SPACE)
        measured.append(measure)
        if not measure.met:
            wrong.append(f"deep n-well, {side}: p-well tap {space:.3f} um from the n-well ring, under "
                         f"{TAP_SPACE.describe()}")
    ring = shapes.box(block.ring_outer) - shapes.box(block.ring_inner)
    if not (ring - shapes["nwell"]).is_empty():
        where = shapes.um((ring - shapes["nwell"]).bbox())
        wrong.append(f"deep n-well: its n-well ring is broken at ({where.cx:.3f}, {where.cy:.3f})")

    # the wells' ties
    ntap = shapes.box(block.ntap_inner.grow(block.sizes.tap_width)) - shapes.box(block.ntap_inner)
    if not (ntap - shapes["nwell"]).is_empty():
        wrong.append("deep n-well: the n+ tap ring leaves the n-well ring")
    ptap = shapes.box(tap_outer) - shapes.box(block.tap_inner)
    if not (ptap - pwell).is_empty():
        wrong.append("deep n-well: the p+ tap ring leaves the p-well")
    for name, box, net in (("n-well ring", block.ntap_inner.grow(block.sizes.tap_width / 2), "VDD"),
                           ("p-well tap", block.tap_inner.grow(block.sizes.tap_width / 2), "VSS")):
        found = nets.at("met1", box.x0, box.cy)
        names = found[1] if found else set()
        if names != {net}:
            wrong.append(f"deep n-well: the {name} is tied to {', '.join(sorted(names)) or 'no labelled net'}, "
                         f"not {net} alone")

    # other n-wells keep their distance
    others = shapes["nwell"].not_interacting(dnwell)
    pairs = list(dnwell.separation_check(others, round(WELL_REACH / shapes.dbu)).each())
    least = min((pair.distance() * shapes.dbu for pair in pairs), default=WELL_REACH)
    measure = Measure("deep n-well", "all round", "spacing to any other n-well", round(least, 6), rule("nwell.7"),
                      cap=WELL_REACH)
    measured.append(measure)
    if not measure.met:
        wrong.append(f"deep n-well: another n-well lies {least:.3f} um away, under {rule('nwell.7').describe()}")

    # nothing else inside
    hole = shapes.box(block.ring_inner)
    if not (shapes["nwell"] & hole).is_empty():
        wrong.append("deep n-well: an n-well lies inside its p-well (a PMOS or varactor well)")
    others = gates.interacting(dnwell).count() - inside.count()
    if others > 0:
        wrong.append(f"deep n-well: {others} gates other than the pair's nfets lie in it")
    if not (shapes["capm"] & dnwell).is_empty():
        wrong.append("deep n-well: a MIM capacitor lies over it")
    if not (shapes["diff"] & shapes["psdm"] & dnwell).is_empty():
        wrong.append("deep n-well: a p+ diffusion lies in it")
    return wrong, measured


def findings(path):
    """(cell, what is wrong, what was measured) of one layout; raises CheckError where it can't be judged."""
    layout, top = read_top(path)
    rings, block = layout_plan(top.name)
    if not rings:
        raise CheckError(f"{path}: the generator placed no ring in {top.name}")
    shapes = Shapes(layout, top)
    wrong, measured = [], []
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        if not shapes.present(layer):
            wrong.append(f"the layout holds no {layer} ({'/'.join(map(str, LAYERS[layer]))})")
    nets = Nets(layout, top)
    for ring in rings:
        found, figures = check_ring(shapes, nets, ring)
        wrong += found
        measured += figures
    if block is not None:
        found, figures = check_dnw(shapes, nets, block)
        wrong += found
        measured += figures
    return top.name, rings, block, wrong, measured


def summary(measured):
    """The worst figure of each owner and kind of measure, as lines."""
    worst = {}
    for measure in measured:
        key = (measure.owner, measure.what, measure.rule.name)
        held = worst.get(key)
        if held is None or (measure.value > held.value if measure.at_most else measure.value < held.value):
            worst[key] = measure
    return [measure.describe() for measure in worst.values()]


def worst_figure(measured, owner, what):
    found = [measure for measure in measured if measure.owner == owner and measure.what == what]
    if not found:
        return ""
    worst = max(found, key=lambda m: m.value) if found[0].at_most else min(found, key=lambda m: m.value)
    return f"{worst.value:.3f}" if worst.value < worst.cap else f">= {worst.cap:g}"


def table(judged):
    """An RST table of every ring of the judged layouts, with the worst figure of each kind on each ring."""
    rows = [("Cell", "Ring", "Tap", "Outer size (um)", "Width (um)", "Implant enclosure (um)",
             "N-well enclosure (um)", "Longest stretch without licon / mcon (um)")]
    for cell, rings, _, _, measured in judged:
        for ring in rings:
            owner = f"ring {ring.name}"
            implant = "psdm" if ring.kind == "p" else "nsdm"
            stretch = f"{worst_figure(measured, owner, 'longest stretch without licon')} / " \
                      f"{worst_figure(measured, owner, 'longest stretch without mcon')}"
            rows.append((cell, ring.name, f"{ring.kind}+ at {ring.net}",
                         f"{ring.outer.width:.3f} x {ring.outer.height:.3f}", f"{ring.width:g}",
                         worst_figure(measured, owner, f"{implant} enclosure of the tap"),
                         worst_figure(measured, owner, "nwell enclosure of the tap") or "-", stretch))
    wells = [("Cell", "N-well beyond the edge (nwell.5a, um)", "N-well inside the edge (nwell.6, um)",
              "P-well tap to n-well (difftap.11, um)", "Other n-well (nwell.7, um)", "Gates in the p-well")]
    for cell, _, block, _, measured in judged:
        if block is not None:
            wells.append((cell, *(worst_figure(measured, "deep n-well", what) for what in (
                "n-well beyond the deep n-well's edge", "n-well inside the deep n-well's edge",
                "p-well tap to the n-well ring", "spacing to any other n-well")), str(block.gates)))
    lines = [".. generated by python -m slant.checks.rings --table; do not edit", ""]
    for heading, found in (("Every guard ring, with the worst figure over its four sides:", rows),
                           ("The deep n-well block, with the worst figure over its four sides:", wells)):
        if len(found) == 1:
            continue
        lines += [heading, "", ".. list-table::", "   :header-rows: 1", ""]
        for row in found:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
        lines.append("")
    return "\n".join(lines)


def main(arguments):
    table_path = None
    if arguments[:1] == ["--table"]:
        if len(arguments) < 2:
            print("rings: --table needs a file")
            return 2
        table_path, arguments = arguments[1], arguments[2:]
    paths = arguments
    if not paths:
        print("rings: no layout given")
        return 2
    failed = False
    judged = []
    for path in paths:
        try:
            cell, rings, block, wrong, measured = findings(path)
        except CheckError as error:
            print(f"rings: ERROR {error}")
            failed = True
            continue
        judged.append((cell, rings, block, wrong, measured))
        for line in summary(measured):
            print(f"rings: {cell}: {line}")
        if wrong:
            failed = True
            print(f"rings: FAIL {cell}: " + "; ".join(wrong))
        else:
            names = ", ".join(ring.name for ring in rings)
            if len(rings) > 1:
                held = f"{len(rings)} rings ({names}) closed round their blocks, covered, contacted on every side " \
                       "and on their nets"
            else:
                held = f"1 ring ({names}) closed round its block, covered, contacted on every side and on its net"
            if block is not None:
                held += f"; the pair's {block.gates} nfet gates in the deep n-well's p-well, and nothing else"
            print(f"rings: PASS {cell}: {held}")
    if table_path is not None:
        if failed:
            print(f"rings: no table written to {table_path}, since a layout failed")
        else:
            Path(table_path).write_text(table(judged))
            print(f"rings: wrote {table_path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
