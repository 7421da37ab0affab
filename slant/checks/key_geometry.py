"""The windows, wells, rings and ties of an isolation key, read from its GDS."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from slant.checks.gds import read_top
from slant.checks.inputs import CheckError
from slant.layout.draw import Box
from slant.tech import LAYERS


@dataclass(frozen=True)
class Geometry:
    cell: str
    source: Box                  # p+ window under the substrate cut
    receiver: Box                # n+ window in its n-well, or p+ window in the deep n-well's p-well
    receiver_kind: str           # "n" or "p"
    well: Box                    # what the receiver's n region covers of the substrate surface
    rings: tuple                 # (outer, inner) of every p+ ring on the substrate, all at VSS
    dnwell: Box = None
    pwell: Box = None            # inside the n-well ring, over the deep n-well
    ntap: tuple = None           # (outer, inner) of the n+ tap ring down the n-well ring
    ptap: tuple = None           # (outer, inner) of the p+ tap ring in the p-well

    @property
    def kind(self):
        if self.receiver_kind == "p":
            return "dnw"
        return "ring" if len(self.rings) > 1 else "nwell"


def _region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def _box(box, dbu):
    return Box(round(box.left * dbu, 6), round(box.bottom * dbu, 6), round(box.right * dbu, 6),
               round(box.top * dbu, 6))


def _rectangle(polygon, dbu, what):
    """The box of a polygon that must be a rectangle, or a rectangle with one rectangular hole."""
    outer = polygon.bbox()
    holes = [db.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]
    area = outer.area() - sum(hole.area() for hole in holes)
    if polygon.area() != area or len(holes) > 1:
        raise CheckError(f"{what} is not a rectangle or a rectangular ring")
    return _box(outer, dbu), (_box(holes[0], dbu) if holes else None)


def _inside(box, outer):
    return box.x0 >= outer.x0 and box.y0 >= outer.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def _one_ring(polygons, dbu, path, what):
    if len(polygons) != 1:
        raise CheckError(f"{path}: {len(polygons)} {what}, not one")
    return _rectangle(polygons[0], dbu, what)


def read_geometry(path):
    """The windows, wells, rings and ties of an isolation key's GDS; raises CheckError where it can't."""
    path = Path(path)
    layout, top = read_top(path)
    dbu = layout.dbu
    region = lambda name: _region(layout, top, name)
    tap, psdm, nsdm = region("tap"), region("psdm"), region("nsdm")
    nwell, dnwell, cut = region("nwell"), region("dnwell"), region("substratecut")

    solid = [polygon for polygon in tap.each() if polygon.holes() == 0]
    looped = [polygon for polygon in tap.each() if polygon.holes() == 1]
    sources = [polygon for polygon in solid if not (db.Region(polygon) & cut).is_empty()]
    if len(sources) != 1:
        raise CheckError(f"{path}: {len(sources)} tap windows under the substrate cut (81/53), not one source")
    receivers = [polygon for polygon in solid if polygon is not sources[0]
                 and (db.Region(polygon) & cut).is_empty()]
    if not receivers:
        raise CheckError(f"{path}: no receiver window beside the source")
    if len(receivers) > 1:
        raise CheckError(f"{path}: {len(receivers)} windows beside the source, not one receiver")
    source, _ = _rectangle(sources[0], dbu, "the source window")
    if not (db.Region(sources[0]) - psdm).is_empty():
        raise CheckError(f"{path}: the source window is not p+ tap")
    receiver, _ = _rectangle(receivers[0], dbu, "the receiver window")
    receiver_region = db.Region(receivers[0])

    dnw = pwell = ntap = ptap = None
    if (receiver_region - nsdm).is_empty():
        wells = [polygon for polygon in nwell.each() if not (db.Region(polygon) & receiver_region).is_empty()]
        if len(wells) != 1:
            raise CheckError(f"{path}: the n+ receiver window lies in no n-well")
        well, _ = _rectangle(wells[0], dbu, "the receiver's n-well")
        kind = "n"
    elif (receiver_region - psdm).is_empty():
        blocks = [polygon for polygon in dnwell.each() if not (db.Region(polygon) & receiver_region).is_empty()]
        if len(blocks) != 1:
            raise CheckError(f"{path}: the p+ receiver window lies in no deep n-well")
        block = db.Region(blocks[0])
        dnw, _ = _rectangle(blocks[0], dbu, "the deep n-well")
        rims = [polygon for polygon in nwell.each() if polygon.holes() == 1
                and not (db.Region(polygon) & block).is_empty()]
        if len(rims) != 1:
            raise CheckError(f"{path}: the deep n-well has no n-well ring over its edge")
        well, pwell = _rectangle(rims[0], dbu, "the n-well ring of the deep n-well")
        rim = db.Region(rims[0])
        ntap = _one_ring([polygon for polygon in looped if (db.Region(polygon) - rim).is_empty()
                          and (db.Region(polygon) - nsdm).is_empty()], dbu, path,
                         "n+ tap rings in the n-well ring")
        ptap = _one_ring([polygon for polygon in looped if (db.Region(polygon) - block).is_empty()
                          and (db.Region(polygon) & nwell).is_empty() and (db.Region(polygon) - psdm).is_empty()],
                         dbu, path, "p+ tap rings in the p-well")
        kind = "p"
    else:
        raise CheckError(f"{path}: the receiver window is neither n+ nor p+ tap")

    rings = []
    for polygon in looped:
        piece = db.Region(polygon)
        if not (piece & dnwell).is_empty() or not (piece & nwell).is_empty() or not (piece - psdm).is_empty():
            continue
        outer, inner = _rectangle(polygon, dbu, "a p+ ring")
        widths = {round(width, 3) for width in (inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0,
                                                 outer.y1 - inner.y1)}
        if len(widths) != 1:
            raise CheckError(f"{path}: a p+ ring is not equally wide on its four sides")
        rings.append((outer, inner))
    rings.sort(key=lambda ring: -(ring[0].width * ring[0].height))
    if not rings or not all(_inside(shape, rings[0][1]) for shape in (source, well)):
        raise CheckError(f"{path}: no p+ ring around both windows")
    return Geometry(top.name, source, receiver, kind, well, tuple(rings), dnw, pwell, ntap, ptap)
