"""The wells of an isolation key as resistive plates on a rectilinear mesh, with their junctions spread over it."""

import math
from dataclasses import dataclass

import numpy as np

from slant.tech import WELL_SHEETS

PITCH = 2.0          # um, the longest side of a mesh cell
ROUND = 4            # decimals of um to which the mesh's grid lines are merged
GRADING = 4          # the cells next to an edge are this much smaller than the pitch


class MeshError(ValueError):
    """A plate, tie or junction that the mesh cannot hold."""


@dataclass(frozen=True)
class Plate:
    name: str
    boxes: tuple         # rectangles whose union is the plate
    sheet: float         # ohm per square


@dataclass(frozen=True)
class Junction:
    """A diode spread over the cells of its area; anode and cathode are each a node or a plate."""
    name: str
    model: str
    anode: str
    cathode: str
    area: tuple          # rectangles whose union is the junction's area
    outline: tuple       # rectangles whose union's boundary is the junction's perimeter


def sheets(corner="typical"):
    """Sheet resistance (ohm/sq) of each well at a resistance corner of the kit: typical, high or low."""
    if corner not in ("typical", "high", "low"):
        raise MeshError(f"a resistance corner is typical, high or low, not {corner!r}")
    return {well: values[corner] for well, values in WELL_SHEETS.items()}


def _inside(x, y, boxes):
    return any(box.x0 < x < box.x1 and box.y0 < y < box.y1 for box in boxes)


def _steps(length, pitch):
    """Cell sizes across one interval between grid lines: at most pitch / GRADING at both ends, doubling
    inwards to at most pitch."""
    ends, size = [], pitch / GRADING
    while size < pitch and 2 * (sum(ends) + size) < length:
        ends.append(size)
        size *= 2
    if not ends:
        count = math.ceil(length / (pitch / GRADING) - 1e-9)
        return [length / count] * count
    middle = length - 2 * sum(ends)
    count = max(1, math.ceil(middle / pitch - 1e-9))
    return ends + [middle / count] * count + ends[::-1]


def _lines(edges, pitch):
    edges = sorted({round(value, ROUND) for value in edges})
    found = [edges[0]]
    for low, high in zip(edges, edges[1:]):
        position = low
        for step in _steps(high - low, pitch)[:-1]:
            position += step
            found.append(position)
        found.append(high)
    return np.array(found)


class Mesh:
    """Cells of every plate on one grid, joined to their neighbours through the plate's sheet.

    A cell tied to a node, or joined to the cell of another plate at the
    same place, takes that node's name, so the mesh's nodes are the classes
    of a union of cells and named nodes.
    """

    def __init__(self, plates, pitch=PITCH, extra=()):
        if not plates:
            raise MeshError("a mesh needs at least one plate")
        if not pitch > 0:
            raise MeshError(f"a mesh pitch must be positive, not {pitch!r}")
        boxes = [box for plate in plates for box in plate.boxes] + list(extra)
        self.xs = _lines([value for box in boxes for value in (box.x0, box.x1)], pitch)
        self.ys = _lines([value for box in boxes for value in (box.y0, box.y1)], pitch)
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)
        self.cx, self.cy = (self.xs[:-1] + self.xs[1:]) / 2, (self.ys[:-1] + self.ys[1:]) / 2
        self.plates = {plate.name: plate for plate in plates}
        if len(self.plates) != len(plates):
            raise MeshError("two plates share a name")
        for plate in plates:
            if not plate.sheet >= 0 or not math.isfinite(plate.sheet):
                raise MeshError(f"the sheet resistance of {plate.name} must be finite and not negative")
        self.cells = {plate.name: {(i, j) for i, x in enumerate(self.cx) for j, y in enumerate(self.cy)
                                   if _inside(x, y, plate.boxes)} for plate in plates}
        self.parent = {}
        self.named = set()

    def cell_node(self, plate, cell):
        return f"{plate}_{cell[0]}_{cell[1]}"

    def _find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def _union(self, first, second):
        first, second = self._find(first), self._find(second)
        if first == second:
            return
        if second in self.named:
            first, second = second, first
        if second in self.named:
            raise MeshError(f"the mesh joins the nodes {first} and {second}")
        self.parent[second] = first

    def node(self, plate, cell):
        return self._find(self.cell_node(plate, cell))

    def within(self, plate, boxes):
        if plate not in self.plates:
            raise MeshError(f"no plate {plate}")
        return sorted(cell for cell in self.cells[plate] if _inside(self.cx[cell[0]], self.cy[cell[1]], boxes))

    def tie(self, plate, node, boxes):
        """Tie the cells of a plate under the boxes to a named node."""
        cells = self.within(plate, boxes)
        if not cells:
            raise MeshError(f"the tie of {plate} to {node} covers no cell of the plate")
        self.named.add(node)
        for cell in cells:
            self._union(node, self.cell_node(plate, cell))

    def join(self, first, second, boxes):
        """Join the cells of two plates that lie under the boxes, where one plate lies on the other."""
        cells = self.within(first, boxes)
        if not cells:
            raise MeshError(f"{first} and {second} share no cell")
        for cell in cells:
            if cell not in self.cells[second]:
                raise MeshError(f"{first} reaches past {second} where the two are joined")
            self._union(self.cell_node(first, cell), self.cell_node(second, cell))

    def resistors(self):
        """(first node, second node, ohm) of every sheet resistor between two cells on different nodes."""
        found = []
        for name, plate in self.plates.items():
            cells = self.cells[name]
            for i, j in sorted(cells):
                for other in ((i + 1, j), (i, j + 1)):
                    if other not in cells:
                        continue
                    if other[0] > i:
                        length, width = (self.dx[i] + self.dx[i + 1]) / 2, self.dy[j]
                    else:
                        length, width = (self.dy[j] + self.dy[j + 1]) / 2, self.dx[i]
                    first, second = self.node(name, (i, j)), self.node(name, other)
                    if first != second:
                        found.append((first, second, plate.sheet * length / width))
        return found

    def _perimeter(self, junction, plate):
        """Perimeter of the junction in each cell, from the boundary of its outline's union."""
        lengths = {}
        for axis, (lines, across, centres, steps) in enumerate(((self.xs, self.ys, self.cy, self.dy),
                                                                (self.ys, self.xs, self.cx, self.dx))):
            for index, centre in enumerate(centres):
                for position in lines:
                    for side in (-1, 1):
                        inner = position + side * 1e-6
                        outer = position - side * 1e-6
                        point_in = (inner, centre) if axis == 0 else (centre, inner)
                        point_out = (outer, centre) if axis == 0 else (centre, outer)
                        if _inside(*point_in, junction.outline) and not _inside(*point_out, junction.outline):
                            cell = self._cell_at(*point_in)
                            if cell not in self.cells[plate]:
                                raise MeshError(f"the perimeter of {junction.name} lies outside {plate}")
                            lengths[cell] = lengths.get(cell, 0.0) + steps[index]
        return lengths

    def _cell_at(self, x, y):
        return int(np.searchsorted(self.xs, x) - 1), int(np.searchsorted(self.ys, y) - 1)

    def diodes(self, junction):
        """(anode node, cathode node, area um2, perimeter um) of a junction, one for each cell it covers."""
        plates = [side for side in (junction.anode, junction.cathode) if side in self.plates]
        if not plates:
            raise MeshError(f"{junction.name} lies on no plate")
        plate = plates[0]
        areas = {cell: self.dx[cell[0]] * self.dy[cell[1]] for cell in self.within(plate, junction.area)}
        if not areas:
            raise MeshError(f"{junction.name} covers no cell of {plate}")
        perimeter = self._perimeter(junction, plate)
        found = []
        for cell in sorted(set(areas) | set(perimeter)):
            ends = []
            for side in (junction.anode, junction.cathode):
                if side in self.plates:
                    if cell not in self.cells[side]:
                        raise MeshError(f"{junction.name} reaches past {side}")
                    ends.append(self.node(side, cell))
                else:
                    ends.append(side)
            found.append((*ends, areas.get(cell, 0.0), perimeter.get(cell, 0.0)))
        return found

    def lines(self, junctions, densities):
        """The mesh's resistors and the junctions' diodes as SPICE lines.

        Each cell's diode is the whole junction scaled by the cell's share of
        its capacitance, from densities {model: (F/um2, F/um)}. A diode of the
        kit scales its series resistance by area alone, so a cell on the edge
        that took only perimeter would put its sidewall behind a series
        resistance that the whole junction never has.
        """
        out = [f"rw{index} {first} {second} {value:.6g}" for index, (first, second, value)
               in enumerate(self.resistors())]
        for junction in junctions:
            if junction.model not in densities:
                raise MeshError(f"no capacitance densities of {junction.model}")
            per_area, per_length = densities[junction.model]
            diodes = self.diodes(junction)
            area = sum(diode[2] for diode in diodes)
            perimeter = sum(diode[3] for diode in diodes)
            shares = [diode[2] * per_area + diode[3] * per_length for diode in diodes]
            total = sum(shares)
            if not total > 0:
                raise MeshError(f"{junction.name} has no capacitance")
            for index, ((anode, cathode, _, _), share) in enumerate(zip(diodes, shares)):
                if share > 0:
                    out.append(f"d{junction.name}_{index} {anode} {cathode} {junction.model} "
                               f"area={area * share / total:.6g} pj={perimeter * share / total:.6g}")
        return out

    def resistance(self, fed, grounded):
        """Mean potential per ampere of a current fed evenly over the area of fed, a list of (plate, boxes),
        with the named nodes in grounded at 0 V: the resistance that a junction spread over fed sees."""
        from scipy.sparse import coo_matrix
        from scipy.sparse.linalg import spsolve

        weights = {}
        for plate, boxes in fed:
            for cell in self.within(plate, boxes):
                node = self.node(plate, cell)
                weights[node] = weights.get(node, 0.0) + self.dx[cell[0]] * self.dy[cell[1]]
        if not weights:
            raise MeshError("the fed boxes cover no cell")
        neighbours = {}
        for first, second, value in self.resistors():
            if not value > 0:
                raise MeshError("a resistance of the mesh is not positive")
            neighbours.setdefault(first, []).append((second, 1 / value))
            neighbours.setdefault(second, []).append((first, 1 / value))
        reached, queue = set(weights), list(weights)
        while queue:
            for other, _ in neighbours.get(queue.pop(), []):
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        if not reached & set(grounded):
            raise MeshError("the fed cells reach no node held at 0 V")
        free = sorted(reached - set(grounded))
        index = {node: number for number, node in enumerate(free)}
        rows, columns, values = [], [], []
        for node in free:
            for other, conductance in neighbours.get(node, []):
                rows.append(index[node])
                columns.append(index[node])
                values.append(conductance)
                if other in index:
                    rows.append(index[node])
                    columns.append(index[other])
                    values.append(-conductance)
        total = sum(weights.values())
        feed = np.zeros(len(free))
        for node, weight in weights.items():
            if node in index:
                feed[index[node]] = weight / total
        potential = np.zeros(0)
        if free:
            potential = np.atleast_1d(spsolve(coo_matrix((values, (rows, columns)),
                                                         shape=(len(free), len(free))).tocsc(), feed))
        if not np.all(np.isfinite(potential)):
            raise MeshError("the mesh could not be solved")
        return float(sum(weight / total * potential[index[node]] for node, weight in weights.items() if node in index))
