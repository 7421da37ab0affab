"""slant_vco: the coil, its leads and its shield against the core, where
signoff's LVS sees the whole coil as one met5 net.

Magic joins the three terminals of the coil through its met5, so LVS of
slant_vco can tell neither an open or shorted turn nor a crossed lead. This
check stands in for it. The top cell's own shapes must join OUTP, CT and
OUTN without a closed path, and every segment of the spiral of slant/keys.py
must carry the current in series. With the coil's shapes taken away, the
leads, the shield and the top-level pins must each land on their own pin of
the core.

    python -m slant.checks.assembly build/gds/slant_vco.gds
"""

import sys
from math import hypot

import klayout.db as db

from slant.checks.gds import CheckError, read_top, run
from slant.checks.spiral import CONNECTIONS, METALS, TERMINALS, Conductors
from slant.keys import SPIRAL
from slant.layout.spiral import plan
from slant.sizes import SpiralSizes
from slant.tech import LAYERS

CORE_PINS = ("VDD", "VSS", "VTUNE", "IREF", "OUTP", "OUTN", "CT")
TOP_PINS = ("VDD", "VSS", "VTUNE", "IREF", "OUTP", "OUTN")
SHIELD_NET = "VSS"
PASSED = ("OUTP, CT and OUTN are joined through a coil without loops whose every segment carries the current in "
          "series, and with the coil taken away the leads, the shield and the top-level pins each land on their "
          "own pin of the core")
MARKER_TOLERANCE = 0.01
SLICE = 1.0           # length of a cut along a segment, um
GRID_STEP = 5         # dbu

# extracted layer -> the drawn layer it is taken from
EXTRACTED = {name: name for name in ("tap", "capm", *CONNECTIONS)} | {"source_drain": "diff", "via3_capm": "via3"}
JOINS = [("tap", "licon"), ("source_drain", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3"), ("via3", "met4"), ("capm", "via3_capm"), ("via3_capm", "met4"),
         ("met4", "via4"), ("via4", "met5")]


def _layer(layout, name):
    return layout.find_layer(*LAYERS[name])


def _own(layout, cell, name):
    """The cell's own shapes on a layer, not those of its instances."""
    index = _layer(layout, name)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def _texts(layout, cell, trans=None):
    """(text, metal, point) of the cell's own labels on metal label and pin layers."""
    found = []
    for metal in METALS:
        for kind in ("label", "pin"):
            key = f"{metal}.{kind}"
            index = _layer(layout, key) if key in LAYERS else None
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text if trans is None else shape.text.transformed(trans)
                    found.append((text.string, metal, text.trans.disp.to_p()))
    return found


def _coordinates(point, centre=(0.0, 0.0)):
    return f"({point[0] + centre[0]:g}, {point[1] + centre[1]:g})"


class Coil:
    """The top cell's own conductors, before anything is removed."""

    def __init__(self, layout, top, marker):
        self.dbu = layout.dbu
        self.regions = {name: _own(layout, top, name) for name in CONNECTIONS}
        self.terminals = {name: _own(layout, top, layer) for name, layer in TERMINALS.items()}
        self.marker = marker
        self.plan = plan(SpiralSizes(**SPIRAL))
        self.leads = {"OUTP": "met5", "OUTN": "met5", "CT": self.plan.ct_layer}

    def nets(self, conductors, name):
        """Nets of the pieces on its lead layer that a terminal box overlaps."""
        terminal, lead = self.terminals[name], self.leads[name]
        return {conductors.net(index) for index, (layer, polygon) in enumerate(conductors.pieces)
                if layer == lead and not terminal.overlapping(db.Region(polygon)).is_empty()}

    def parted(self, layer, removed):
        """Whether OUTP and OUTN lie on different nets once `removed` is cut out of `layer`."""
        regions = dict(self.regions)
        regions[layer] = regions[layer] - removed
        conductors = Conductors(regions, [])
        return not self.nets(conductors, "OUTP") & self.nets(conductors, "OUTN")

    def cross_section(self, segment, centre, reach):
        """The trace's cross-section through the segment's midpoint: a SLICE-long band at right angles,
        as far as the metal at the midpoint reaches, so that a bend wider than the trace is cut through."""
        (x0, y0), (x1, y1) = segment.start, segment.end
        length = hypot(x1 - x0, y1 - y0)
        along = ((x1 - x0) / length, (y1 - y0) / length)
        across = (-along[1], along[0])
        middle = ((x0 + x1) / 2 + centre[0], (y0 + y1) / 2 + centre[1])
        corners = [db.DPoint(middle[0] + a * SLICE / 2 * along[0] + b * reach * across[0],
                             middle[1] + a * SLICE / 2 * along[1] + b * reach * across[1])
                   for a, b in ((-1, -1), (1, -1), (1, 1), (-1, 1))]
        band = db.Region(db.DPolygon(corners).to_itype(self.dbu))
        point = db.DPoint(*middle).to_itype(self.dbu)
        cut = db.Region()
        for polygon in (self.regions[segment.layer] & band).each():
            if polygon.inside(point):
                cut.insert(polygon)

        # a slanted band's corners come off the grid and leave a sliver along the trace's edges
        return cut.sized(GRID_STEP)

    def findings(self):
        wrong = self._marker_size()
        series = not wrong
        whole = Conductors(self.regions, [])
        nets = {}
        for name, layer in TERMINALS.items():
            if self.terminals[name].is_empty():
                wrong.append(f"no {name} terminal ({'/'.join(map(str, LAYERS[layer]))})")
                continue
            nets[name] = self.nets(whole, name)
            if not nets[name]:
                wrong.append(f"the {name} terminal lies on no {self.leads[name]}")
            elif len(nets[name]) > 1:
                wrong.append(f"the {name} terminal lies on {len(nets[name])} {self.leads[name]} nets")

        coil = None
        if len(nets) == len(TERMINALS) and all(len(found) == 1 for found in nets.values()):
            coil = next(iter(nets["OUTP"]))
            opened = [name for name in ("CT", "OUTN") if nets[name] != {coil}]
            for name in opened:
                wrong.append(f"{name} is not joined to OUTP through the coil (an open turn or lead)")
            if not opened:
                loops = whole.loops(coil)
                if loops:
                    wrong.append(f"the coil's conductors form {loops} closed path(s): "
                                 "a shorted turn or a second path")
                if series:
                    wrong += self._series()

        shield, shield_nets = self._shield(whole, coil)
        wrong += shield

        # pieces wholly under the marker are gone once the coil is taken away, so they are judged here
        known = shield_nets | {coil}
        strays = {}
        for index, (layer, polygon) in enumerate(whole.pieces):
            if whole.net(index) not in known and not db.Region(polygon).inside(self.marker).is_empty():
                strays[layer] = strays.get(layer, 0) + 1
        for layer, count in strays.items():
            wrong.append(f"{count} top-level piece(s) on {layer} under the coil join neither the coil nor the shield")
        return wrong

    def _marker_size(self):
        box = self.marker.bbox()
        size = (box.width() * self.dbu, box.height() * self.dbu)
        outer = 2 * self.plan.outer
        if any(round(abs(side - outer), 6) > MARKER_TOLERANCE for side in size):
            return [f"the inductor marker is {size[0]:g} x {size[1]:g} um, not the {outer:g} um of the spiral "
                    "of slant/keys.py"]
        return []

    def _shield(self, whole, coil):
        """The shield's poly and li, before the coil is taken away: one net off the coil, with no hole.
        Returns what is wrong and the shield's nets."""
        pieces = [index for index, (layer, _) in enumerate(whole.pieces) if layer in ("poly", "li")]
        if not pieces:
            return ["no shield (poly or li) in the top cell"], set()
        wrong = []
        nets = {whole.net(index) for index in pieces}
        if coil in nets:
            wrong.append("the shield touches the coil")
        if len(nets) > 1:
            wrong.append(f"the shield's poly and li lie on {len(nets)} nets")
        area = db.Region((self.regions["poly"] + self.regions["li"]).bbox())
        for net in nets:
            outline = db.Region()
            for index in whole.members(net):
                layer, polygon = whole.pieces[index]
                if layer in ("poly", "li", "met1"):
                    outline.insert(polygon)
            holes = sum(polygon.holes() for polygon in (outline & area).merged().each())
            if holes:
                wrong.append(f"the shield seen from above has {holes} hole(s): a closed loop")
        return wrong, nets

    def _series(self):
        """Every centre-line segment of the spiral, and every underpass, carries the current in series."""
        box = self.marker.bbox()
        centre = (box.center().x * self.dbu, box.center().y * self.dbu)
        reach = (box.width() + box.height()) * self.dbu
        wrong = []
        for segment in self.plan.halves["p"] + self.plan.halves["n"]:
            start, end = _coordinates(segment.start, centre), _coordinates(segment.end, centre)
            where = f"the {segment.layer} segment from {start} to {end}"
            cut = self.cross_section(segment, centre, reach)
            if cut.is_empty():
                wrong.append(f"no {segment.layer} at the middle of {where}")
            elif not self.parted(segment.layer, cut):
                wrong.append(f"OUTP and OUTN stay joined with {where} cut")

        # underpasses: the met4 pieces under the marker that reach an underpass end
        ends = db.Region()
        for end in self.plan.underpass_ends():
            end = end.moved(*centre)
            ends.insert(db.DBox(end.x0, end.y0, end.x1, end.y1).to_itype(self.dbu))
        underpasses = (self.regions["met4"] & self.marker).merged().interacting(ends)
        if underpasses.count() != len(self.plan.crossovers):
            wrong.append(f"{underpasses.count()} met4 underpass(es) under the marker, not "
                         f"{len(self.plan.crossovers)}")
        for polygon in underpasses.each():
            if not self.parted("met4", db.Region(polygon)):
                middle = polygon.bbox().center()
                wrong.append(f"OUTP and OUTN stay joined with the met4 underpass at "
                             f"{_coordinates((middle.x * self.dbu, middle.y * self.dbu))} removed")
        return wrong


class Assembly:
    """The whole layout with the top cell's conductors under the marker removed, extracted flat."""

    def __init__(self, layout, top, marker):
        self.layout, self.top, self.marker = layout, top, marker
        for name in CONNECTIONS:
            index = _layer(layout, name)
            if index is not None:
                kept = db.Region(top.shapes(index)) - marker
                top.shapes(index).clear()
                top.shapes(index).insert(kept)

        drawn = {}
        for name in ("diff", "tap", "capm", *CONNECTIONS):
            index = _layer(layout, name)
            drawn[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        self.own = {name: _own(layout, top, name) for name in drawn}

        # source and drain part at each gate; a via3 on capm joins the MIM top plate, not the met3 under it
        layers = {name: drawn[source] for name, source in EXTRACTED.items()}
        layers["source_drain"] = drawn["diff"] - drawn["poly"]
        layers["via3_capm"] = drawn["via3"] & drawn["capm"]
        layers["via3"] = drawn["via3"] - drawn["capm"]

        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = {}
        for name, region in layers.items():
            self.extractor.register(region, name)
            self.layers[name] = region
        for region in self.layers.values():
            self.extractor.connect(region)
        for lower, upper in JOINS:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

    def net(self, metal, point):
        net = self.extractor.probe_net(self.layers[metal], point)
        return None if net is None else net.cluster_id

    def shapes(self, net, name):
        circuit = self.extractor.netlist().top_circuit()
        return self.extractor.shapes_of_net(circuit.net_by_cluster_id(net), self.layers[name], True)

    def top_part(self, name):
        """The top cell's own shapes that are left on an extracted layer."""
        return (self.layers[name] & self.own[EXTRACTED[name]]).merged()

    def findings(self, coil_leads, shield_box):
        instances = list(self.top.each_inst())
        if len(instances) != 1:
            return [f"the top cell holds {len(instances)} instances, not the one core"]
        core = instances[0]
        wrong = []
        core_box = db.Region(core.bbox())
        if not core_box.overlapping(self.marker).is_empty():
            wrong.append("the core lies under the coil")
        if shield_box is not None and not core_box.overlapping(db.Region(shield_box)).is_empty():
            wrong.append("the core lies under the coil's shield")

        # core pins
        pins = {}
        for name, metal, point in _texts(self.layout, core.cell, core.cplx_trans):
            if name in CORE_PINS:
                pins.setdefault(name, set()).add(self.net(metal, point))
        for name in CORE_PINS:
            found = pins.get(name, set())
            if not found:
                wrong.append(f"the core has no {name} label")
            elif None in found:
                wrong.append(f"the core's {name} label lies on no metal")
            elif len(found) > 1:
                wrong.append(f"the core's {name} labels lie on {len(found)} nets")
        if wrong:
            return wrong
        pins = {name: next(iter(found)) for name, found in pins.items()}
        for index, first in enumerate(CORE_PINS):
            for second in CORE_PINS[index + 1:]:
                if pins[first] == pins[second]:
                    wrong.append(f"the core's {first} and {second} share a net")
        names = {}
        for name in CORE_PINS:
            names.setdefault(pins[name], []).append(name)

        # top labels
        labels = {}
        for name, metal, point in _texts(self.layout, self.top):
            labels.setdefault(name, []).append(self.net(metal, point))
        for name in TOP_PINS:
            if name not in labels:
                wrong.append(f"no top label {name}")
        for name, nets in labels.items():
            if name not in TOP_PINS:
                wrong.append(f"the top label {name} names no pin of slant_vco")
                continue
            for net in nets:
                if net != pins[name]:
                    on = ", ".join(names.get(net, [])) if net is not None else ""
                    wrong.append(f"the top label {name} lies on the core's {on}" if on else
                                 f"the top label {name} lies on no core pin")

        # top-level pieces off every pin
        strays = {}
        for name in self.layers:
            part = self.top_part(name)
            if part.is_empty():
                continue
            covered = db.Region()
            for net in names:
                covered += self.shapes(net, name)
            stray = part.not_inside(covered.merged()).count()
            if stray:
                layer = EXTRACTED[name]
                strays[layer] = strays.get(layer, 0) + stray
        for layer, count in strays.items():
            wrong.append(f"{count} top-level piece(s) on {layer} join no core pin")

        wrong += self._terminals(coil_leads, names)
        wrong += self._shield(pins)
        return wrong

    def _terminals(self, leads, names):
        wrong = []
        for name, layer in TERMINALS.items():
            terminal = _own(self.layout, self.top, layer)
            if terminal.is_empty():
                continue
            lead = leads[name]
            if (self.layers[lead] & terminal).is_empty():
                wrong.append(f"the {name} terminal lies on no lead")
                continue
            touched = [pin for net, pin_names in names.items() for pin in pin_names
                       if not (self.shapes(net, lead) & terminal).is_empty()]
            others = [pin for pin in touched if pin != name]
            if name not in touched:
                wrong.append(f"the {name} terminal lies on the lead of {', '.join(others) or 'no core pin'}")
            elif others:
                wrong.append(f"the {name} terminal's lead also carries {', '.join(others)}")
        return wrong

    def _shield(self, pins):
        shield = self.top_part("poly") + self.top_part("li")
        if shield.is_empty():
            return []
        wrong = []
        ground = self.shapes(pins[SHIELD_NET], "poly") + self.shapes(pins[SHIELD_NET], "li")
        off = shield.not_inside(ground.merged()).count()
        if off:
            wrong.append(f"{off} shield piece(s) on poly or li are not on {SHIELD_NET}")
        for name in CORE_PINS:
            if name == SHIELD_NET:
                continue
            touched = self.shapes(pins[name], "poly") + self.shapes(pins[name], "li")
            if not (touched & shield).is_empty():
                wrong.append(f"the shield touches {name}")
        return wrong


def findings(path):
    """The cell's name and what is wrong with it, an empty list when nothing is.

    Raises CheckError on a missing or unreadable file, or one without an
    inductor marker.
    """
    layout, top = read_top(path)
    index = _layer(layout, "inductor")
    marker = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if marker.is_empty():
        raise CheckError(f"{path}: {top.name} has no inductor marker (82/24)")
    if marker.count() != 1:
        return top.name, [f"{marker.count()} inductor markers, not one"]

    coil = Coil(layout, top, marker)
    wrong = coil.findings()
    shield = coil.regions["poly"] + coil.regions["li"]
    shield_box = None if shield.is_empty() else shield.bbox()
    wrong += Assembly(layout, top, marker).findings(coil.leads, shield_box)
    return top.name, wrong


def main(paths):
    return run("assembly", findings, paths, PASSED)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
