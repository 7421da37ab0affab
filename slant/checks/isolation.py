"""Nets of the isolation keys, which stand in for LVS on keys that hold no device.

    python -m slant.checks.isolation build/gds/slant_iso_nwell_tk.gds [...]
"""

import sys

import klayout.db as db

from slant.checks.gds import flattened, read_top, run
from slant.checks.key_geometry import read_geometry
from slant.tech import LAYERS

METALS = ("li", "met1", "met2")
STACK = ("licon", "li", "mcon", "met1", "via1", "met2")


class KeyNets:
    """Connectivity of a key through its metal, taps, wells and substrate, with the labels of every net.

    p+ tap joins the substrate, the p-well inside a deep n-well, or the island
    under the substrate cut (81/53) that it lies on; n+ tap joins its n-well,
    and an n-well joins the deep n-well under it.
    """

    def __init__(self, layout, top):
        flat, cell = flattened(layout, top)
        self.dbu = flat.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        make = lambda name: self.l2n.make_layer(flat.layer(*LAYERS[name]), name)
        drawn = {name: make(name) for name in ("tap", "psdm", "nsdm", "nwell", "dnwell", "substratecut") + STACK}

        extent = db.Region(cell.bbox().enlarged(1000, 1000))
        wells = drawn["nwell"] + drawn["dnwell"]
        derived = {"ptap": drawn["tap"] & drawn["psdm"], "ntap": drawn["tap"] & drawn["nsdm"],
                   "substrate": extent - wells - drawn["substratecut"],
                   "island": drawn["substratecut"] - wells,
                   "pwell": drawn["dnwell"] - drawn["nwell"]}
        for name, region in derived.items():
            self.l2n.register(region, name)
        self.layers = drawn | derived
        pairs = [("ptap", "licon"), ("ntap", "licon")] + list(zip(STACK, STACK[1:]))
        pairs += [("ptap", "substrate"), ("ptap", "island"), ("ptap", "pwell"), ("ntap", "nwell"),
                  ("nwell", "dnwell")]
        for below, above in pairs:
            for name in (below, above):
                self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[below], self.layers[above])

        texts = []
        for metal in METALS:
            index = flat.find_layer(*LAYERS[f"{metal}.label"])
            if index is None:
                continue
            self.l2n.connect(self.layers[metal], self.l2n.make_text_layer(index, f"{metal}.label"))
            texts += [(shape.text.string, metal, shape.text.trans.disp.to_p())
                      for shape in cell.shapes(index).each() if shape.is_text()]
        self.l2n.extract_netlist()
        self.labels = {}
        for name, metal, point in texts:
            net = self.l2n.probe_net(self.layers[metal], point)
            if net is not None:
                self.labels.setdefault(net.cluster_id, set()).add(name)

    def at(self, layer, x, y):
        """(net id, its labels) of the conductor of a layer under a point, or None where there is none."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        if net is None:
            return None
        return net.cluster_id, self.labels.get(net.cluster_id, set())


def structures(geometry):
    """(what, layer, point, expected label) of every window, well and ring of a key."""
    found = [("the source window", "ptap", geometry.source, "SRC")]
    if geometry.receiver_kind == "n":
        found += [("the receiver window", "ntap", geometry.receiver, "RCV"),
                  ("the receiver's n-well", "nwell", geometry.well, "RCV")]
    else:
        well = geometry.well
        found += [("the receiver window", "ptap", geometry.receiver, "RCV"),
                  ("the p-well in the deep n-well", "pwell", geometry.pwell, "RCV"),
                  ("the deep n-well", "dnwell", geometry.dnwell, "DNW"),
                  ("the n-well ring of the deep n-well", "nwell", ((well.x0 + geometry.pwell.x0) / 2, well.cy),
                   "DNW")]
    for index, (outer, inner) in enumerate(geometry.rings):
        what = "the outer p+ ring" if index == 0 else f"p+ guard ring {index}"
        found.append((what, "ptap", ((outer.x0 + inner.x0) / 2, outer.cy), "VSS"))
    return found


def _point(place):
    if isinstance(place, tuple):
        return place
    return place.cx, place.cy


def findings(path):
    """(cell, what is wrong) of one key's layout; raises CheckError where it can't be judged."""
    layout, top = read_top(path)
    geometry = read_geometry(path)
    nets = KeyNets(layout, top)
    wrong, owners = [], {}
    for what, layer, place, label in structures(geometry):
        x, y = _point(place)
        found = nets.at(layer, x, y)
        if found is None:
            wrong.append(f"{what}: no {layer} at ({x:g}, {y:g})")
            continue
        net, labels = found
        if not labels:
            wrong.append(f"{what} lies on a net with no label, where {label} belongs")
        elif labels != {label}:
            wrong.append(f"{what} lies on a net labelled {', '.join(sorted(labels))}, not {label} alone")
        owners.setdefault(label, set()).add(net)
    for label, found in owners.items():
        if len(found) > 1:
            wrong.append(f"the {label} structures lie on {len(found)} nets, not one")
    for first in owners:
        for second in owners:
            if first < second and owners[first] & owners[second]:
                wrong.append(f"{first} and {second} share a net")
    outside = geometry.rings[0][0]
    substrate = nets.at("substrate", outside.x0 + 0.01, outside.cy)
    if substrate is None or substrate[1] != {"VSS"}:
        wrong.append("the substrate under the outer ring is not on VSS alone")
    return top.name, wrong


def main(arguments):
    return run("isolation", findings, arguments, "the windows, wells and rings lie on their own labelled nets")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
