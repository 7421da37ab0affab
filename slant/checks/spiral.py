"""The spiral over its ground shield, where LVS has no device to match.

Magic joins the three terminals of the coil through its met5, so LVS can
tell neither an open or shorted turn nor a swapped lead. The shield is
judged by its outline seen from above, because only a hole in it lets an
image current circle under the coil.

    python -m slant.checks.spiral build/gds/CELL.gds [...]
"""

import sys

import klayout.db as db

from slant.checks.gds import CheckError, read_top, run
from slant.tech import LAYERS

CONNECTIONS = ["poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
METALS = CONNECTIONS[0::2]
TERMINALS = {"OUTP": "inductor.term1", "OUTN": "inductor.term2", "CT": "inductor.term3"}
SHIELD_NET = "VSS"
PASSED = ("OUTP, OUTN and CT are joined only through a coil without loops, each terminal is on its own lead, "
          "and the shield is on VSS alone with no closed loop")


class Conductors:
    """Merged polygons of every metal of one cell, joined through its vias into nets."""

    def __init__(self, regions, labels):
        self.pieces = []                 # (layer, polygon)
        self.parent = []
        self.contacts = []               # (lower piece, upper piece, overlaps that hold a via)
        by_layer = {}
        for layer in METALS:
            by_layer[layer] = []
            for polygon in regions[layer].merged().each():
                by_layer[layer].append(len(self.pieces))
                self.pieces.append((layer, polygon))
                self.parent.append(len(self.parent))
        for index in range(1, len(CONNECTIONS), 2):
            via, lower, upper = regions[CONNECTIONS[index]], CONNECTIONS[index - 1], CONNECTIONS[index + 1]
            if via.is_empty():
                continue
            for low in by_layer[lower]:
                low_region = db.Region(self.pieces[low][1])
                if low_region.interacting(via).is_empty():
                    continue
                for high in by_layer[upper]:
                    count = (low_region & db.Region(self.pieces[high][1])).merged().interacting(via).count()
                    if count:
                        self.contacts.append((low, high, count))
                        self._join(low, high)
        self.labels = {}
        for name, layer, point in labels:
            for index in by_layer.get(layer, []):
                if self.pieces[index][1].inside(point):
                    self.labels.setdefault(name, set()).add(self.net(index))

    def _join(self, a, b):
        a, b = self.net(a), self.net(b)
        if a != b:
            self.parent[a] = b

    def net(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def members(self, net):
        return [index for index in range(len(self.pieces)) if self.net(index) == net]

    def loops(self, net):
        """Cycle rank of a net: independent closed paths through its polygons and vias."""
        members = self.members(net)
        edges = sum(count for low, _, count in self.contacts if self.net(low) == net)
        holes = sum(self.pieces[index][1].holes() for index in members)
        return edges - len(members) + 1 + holes


def _regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def _labels(layout, top):
    found = []
    for metal in METALS:
        for kind in ("label", "pin"):
            key = f"{metal}.{kind}"
            if key not in LAYERS:
                continue
            index = layout.find_layer(*LAYERS[key])
            if index is None:
                continue
            for shape in top.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    text = shape.shape().text.transformed(shape.trans())
                    found.append((text.string, metal, text.trans.disp.to_p()))
    return found


def findings(path):
    """The cell's name and what is wrong with it, an empty list when nothing is.

    OUTP, OUTN and CT must be joined through the coil without any closed
    path, and parted once every shape under the marker is removed; each
    terminal layer must touch its own lead only; the shield must carry VSS
    alone, hold no piece off VSS and show no hole from above.
    """
    layout, top = read_top(path)
    regions = _regions(layout, top)
    labels = _labels(layout, top)
    marker = regions["inductor"]
    if marker.is_empty():
        raise CheckError(f"{path}: {top.name} has no inductor marker (82/24)")
    missing = [name for name in (*TERMINALS, SHIELD_NET) if name not in {label[0] for label in labels}]
    if missing:
        return top.name, [f"no {name} label on metal" for name in missing]

    wrong = []
    whole = Conductors(regions, labels)
    nets = {name: whole.labels.get(name, set()) for name in (*TERMINALS, SHIELD_NET)}
    for name, found in nets.items():
        if len(found) != 1:
            wrong.append(f"{name} is labelled on {len(found)} nets")
    if wrong:
        return top.name, wrong

    coil = next(iter(nets["OUTP"]))
    for name in ("OUTN", "CT"):
        if nets[name] != {coil}:
            wrong.append(f"{name} is not joined to OUTP through the coil (an open turn or lead)")
    if not wrong:
        loops = whole.loops(coil)
        if loops:
            wrong.append(f"the coil's conductors form {loops} closed path(s): a shorted turn or a second path")

    shield = next(iter(nets[SHIELD_NET]))
    for name, found in nets.items():
        if name != SHIELD_NET and shield in found:
            wrong.append(f"the shield carries {name}")
    floating = [index for index, (layer, _) in enumerate(whole.pieces)
                if layer in ("poly", "li") and whole.net(index) != shield]
    if floating:
        wrong.append(f"{len(floating)} shield piece(s) on poly or li are not on {SHIELD_NET}")
    outline = db.Region()
    for index in whole.members(shield):
        outline.insert(whole.pieces[index][1])
    holes = sum(polygon.holes() for polygon in outline.merged().each())
    if holes:
        wrong.append(f"the shield seen from above has {holes} hole(s): a closed loop")

    outside = {name: (region - marker) if name in CONNECTIONS else region for name, region in regions.items()}
    apart = Conductors(outside, labels)
    ends = {name: apart.labels.get(name, set()) for name in TERMINALS}
    for name, found in ends.items():
        if len(found) != 1:
            wrong.append(f"{name} is on {len(found)} nets outside the marker")
    for first in TERMINALS:
        for second in TERMINALS:
            if first < second and ends[first] & ends[second]:
                wrong.append(f"{first} and {second} are joined outside the coil")

    for name, layer in TERMINALS.items():
        terminal = regions[layer]
        if terminal.is_empty():
            wrong.append(f"no {name} terminal ({'/'.join(map(str, LAYERS[layer]))})")
            continue
        if terminal.interacting(marker).count() != terminal.count():
            wrong.append(f"the {name} terminal does not sit at the edge of the coil")
        metals = {metal for label, metal, _ in labels if label == name}
        touched = set()
        for index, (metal, polygon) in enumerate(apart.pieces):
            if metal in metals and not terminal.interacting(db.Region(polygon)).is_empty():
                touched.add(apart.net(index))
        if touched != ends[name]:
            others = [other for other in TERMINALS if other != name and ends[other] & touched]
            wrong.append(f"the {name} terminal lies on the lead of {', '.join(others) or 'no pin'}")
    return top.name, wrong


def main(paths):
    return run("spiral", findings, paths, PASSED)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
