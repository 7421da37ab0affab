"""The lumped substrate network of an isolation key, written from its GDS, and its S21 from ngspice.

    python -m slant.analysis.substrate build/isolation [--layouts build/gds] [-j 4]
    python -m slant.analysis.substrate --bench CELL      (as signoff's command bench)

Every window, well and ring that touches the substrate is a contact on the
surface of a half-space of one resistivity. The resistance matrix of the
contacts comes from the mean potential of uniform current on rectangles
(Isolation, section Substrate network), and the junctions are the kit's
diode models at the applied bias. A three-dimensional resistor mesh solves
the same geometry a second way.
"""

import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from slant import kit
from slant.checks.gds import read_top
from slant.checks.inputs import CheckError
from slant.layout.draw import Box
from slant.layout.guard_ring import ring_sides
from slant.tech import EPSILON_0, LAYERS

RESISTIVITIES = (1.0, 10.0, 20.0)        # ohm cm; the kit states none
BIASES = (0.0, 0.6, 1.2)
FREQUENCIES = (0.1e9, 1e9, 2.4e9, 10e9)
SWEEP = (0.1e9, 10e9, 40)                # points per decade
Z0 = 50.0
OHM_CM = 1e4                             # ohm um in one ohm cm
EPSILON_SI = 11.7 * EPSILON_0            # F/um
PANEL = 5.0                              # longest side of a piece of contact, um
DECOUPLING = 100e-12                     # from the deep n-well to VSS in the decoupled case
CHOKE = 1.0                              # H, in the bench only: 6e8 ohm at 0.1 GHz
WELL_TOLERANCE = 1e-3                    # V, operating point of a biased well against its bias
KEYS = ("slant_iso_nwell_tk", "slant_iso_dnw_tk", "slant_iso_ring_tk")

KIT_MODELS = "sky130A/libs.tech/ngspice"
PS2NW = "sky130_fd_pr__model__parasitic__diode_ps2nw"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
JUNCTIONS = (PS2NW, PS2DN, PW2DN)
JUNCTION_KEYS = ("cj", "mj", "pb", "cjsw", "mjsw", "php")


class SubstrateError(ValueError):
    """A layout, model file or run from which no substrate network or S21 can be taken."""


# the key's geometry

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
        raise SubstrateError(f"{what} is not a rectangle or a rectangular ring")
    return _box(outer, dbu), (_box(holes[0], dbu) if holes else None)


def read_key(path):
    """The layout and top cell of a key's GDS, with the layout checks' reader and this module's error."""
    try:
        return read_top(path)
    except CheckError as error:
        raise SubstrateError(str(error)) from None


def read_geometry(path):
    """The windows, wells and rings of an isolation key's GDS."""
    path = Path(path)
    layout, top = read_key(path)
    dbu = layout.dbu
    region = lambda name: _region(layout, top, name)
    tap, psdm, nsdm = region("tap"), region("psdm"), region("nsdm")
    nwell, dnwell, cut = region("nwell"), region("dnwell"), region("substratecut")

    solid = [polygon for polygon in tap.each() if polygon.holes() == 0]
    looped = [polygon for polygon in tap.each() if polygon.holes() == 1]
    sources = [polygon for polygon in solid if not (db.Region(polygon) & cut).is_empty()]
    if len(sources) != 1:
        raise SubstrateError(f"{path}: {len(sources)} tap windows under the substrate cut (81/53), not one source")
    receivers = [polygon for polygon in solid if polygon is not sources[0]
                 and (db.Region(polygon) & cut).is_empty()]
    if not receivers:
        raise SubstrateError(f"{path}: no receiver window beside the source")
    if len(receivers) > 1:
        raise SubstrateError(f"{path}: {len(receivers)} windows beside the source, not one receiver")
    source, _ = _rectangle(sources[0], dbu, "the source window")
    if not (db.Region(sources[0]) - psdm).is_empty():
        raise SubstrateError(f"{path}: the source window is not p+ tap")
    receiver, _ = _rectangle(receivers[0], dbu, "the receiver window")
    receiver_region = db.Region(receivers[0])

    dnw = None
    pwell = None
    if (receiver_region - nsdm).is_empty():
        wells = [polygon for polygon in nwell.each() if not (db.Region(polygon) & receiver_region).is_empty()]
        if len(wells) != 1:
            raise SubstrateError(f"{path}: the n+ receiver window lies in no n-well")
        well, _ = _rectangle(wells[0], dbu, "the receiver's n-well")
        kind = "n"
    elif (receiver_region - psdm).is_empty():
        blocks = [polygon for polygon in dnwell.each() if not (db.Region(polygon) & receiver_region).is_empty()]
        if len(blocks) != 1:
            raise SubstrateError(f"{path}: the p+ receiver window lies in no deep n-well")
        dnw, _ = _rectangle(blocks[0], dbu, "the deep n-well")
        rims = [polygon for polygon in nwell.each() if polygon.holes() == 1
                and not (db.Region(polygon) & db.Region(blocks[0])).is_empty()]
        if len(rims) != 1:
            raise SubstrateError(f"{path}: the deep n-well has no n-well ring over its edge")
        well, pwell = _rectangle(rims[0], dbu, "the n-well ring of the deep n-well")
        kind = "p"
    else:
        raise SubstrateError(f"{path}: the receiver window is neither n+ nor p+ tap")

    rings = []
    for polygon in looped:
        piece = db.Region(polygon)
        if not (piece & dnwell).is_empty() or not (piece & nwell).is_empty() or not (piece - psdm).is_empty():
            continue
        outer, inner = _rectangle(polygon, dbu, "a p+ ring")
        widths = {round(width, 3) for width in (inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0,
                                                 outer.y1 - inner.y1)}
        if len(widths) != 1:
            raise SubstrateError(f"{path}: a p+ ring is not equally wide on its four sides")
        rings.append((outer, inner))
    rings.sort(key=lambda ring: -(ring[0].width * ring[0].height))
    if not rings or not all(_inside(shape, rings[0][1]) for shape in (source, well)):
        raise SubstrateError(f"{path}: no p+ ring around both windows")
    return Geometry(top.name, source, receiver, kind, well, tuple(rings), dnw, pwell)


def _inside(box, outer):
    return box.x0 >= outer.x0 and box.y0 >= outer.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


# the closed form: uniform current on rectangles of a half-space's surface

def _second_integral(u, v):
    """F(u, v) whose second differences in u and v give the integral of 1/r over two rectangles."""
    u, v = np.asarray(u, float), np.asarray(v, float)
    r = np.hypot(u, v)
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.where(u == 0, 0.0, u * u * v / 2 * np.arcsinh(v / np.abs(u)))
        second = np.where(v == 0, 0.0, u * v * v / 2 * np.arcsinh(u / np.abs(v)))
    return first + second - r ** 3 / 6


def rectangle_integral(a, b):
    """The integral of 1/r over every point of rectangle a and every point of rectangle b, in um^3.

    a and b are arrays of (x0, y0, x1, y1) rows that broadcast against each other.
    """
    a, b = np.asarray(a, float), np.asarray(b, float)
    total = 0.0
    for ua, ub, su in ((2, 0, 1), (2, 2, -1), (0, 0, -1), (0, 2, 1)):
        for va, vb, sv in ((3, 1, 1), (3, 3, -1), (1, 1, -1), (1, 3, 1)):
            total = total + su * sv * _second_integral(a[..., ua] - b[..., ub], a[..., va] - b[..., vb])
    return total


def pieces(box, panel=PANEL):
    """The box cut into a grid of pieces no longer than panel on either side."""
    columns, rows = max(1, math.ceil(box.width / panel - 1e-9)), max(1, math.ceil(box.height / panel - 1e-9))
    xs, ys = np.linspace(box.x0, box.x1, columns + 1), np.linspace(box.y0, box.y1, rows + 1)
    return [(xs[i], ys[j], xs[i + 1], ys[j + 1]) for i in range(columns) for j in range(rows)]


def conductance_matrix(contacts, resistivity, panel=PANEL):
    """Conductances (S) between equipotential contacts and from each to the far substrate.

    contacts maps a node to its boxes; resistivity is in ohm cm. Returns the
    node names and the matrix G, with I = G V and the far substrate at 0 V.
    """
    if resistivity <= 0 or not math.isfinite(resistivity):
        raise SubstrateError(f"a substrate resistivity must be positive, not {resistivity!r}")
    names = list(contacts)
    rectangles, owner = [], []
    for index, name in enumerate(names):
        for box in contacts[name]:
            for piece in pieces(box, panel):
                rectangles.append(piece)
                owner.append(index)
    rectangles = np.array(rectangles)
    areas = (rectangles[:, 2] - rectangles[:, 0]) * (rectangles[:, 3] - rectangles[:, 1])
    rho = resistivity * OHM_CM
    potential = rho / (2 * math.pi) * rectangle_integral(rectangles[:, None, :], rectangles[None, :, :])
    potential /= areas[:, None] * areas[None, :]
    incidence = np.zeros((len(rectangles), len(names)))
    incidence[np.arange(len(rectangles)), owner] = 1.0
    return names, incidence.T @ np.linalg.solve(potential, incidence)


def reduced_network(contacts, resistivity, panel=PANEL):
    """Resistance (ohm) between every two contacts, with the far substrate left floating."""
    names, g = conductance_matrix(contacts, resistivity, panel)
    to_far = g.sum(axis=1)
    laplacian = g - np.outer(to_far, to_far) / to_far.sum()
    network = {}
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            conductance = -laplacian[i, j]
            if conductance <= 0:
                raise SubstrateError(f"no positive conductance between {names[i]} and {names[j]}")
            network[names[i], names[j]] = 1 / conductance
    return network


def two_terminal(first, second, resistivity, panel=PANEL):
    """Resistance (ohm) between two boxes on the substrate with nothing else on it."""
    names, g = conductance_matrix({"a": [first], "b": [second]}, resistivity, panel)
    resistance = np.linalg.inv(g)
    return float(resistance[0, 0] + resistance[1, 1] - 2 * resistance[0, 1])


def substrate_contacts(geometry):
    """The nodes of the network on the substrate's surface: the source, the receiver's well and VSS."""
    rings = [side for outer, inner in geometry.rings for side in ring_sides(inner, inner.x0 - outer.x0)]
    return {"SRC": [geometry.source], "SUB": [geometry.well], "VSS": rings}


# the second calculation: a resistor mesh

def mesh_resistance(first, second, resistivity, pitch=2.5, depth=200.0, margin=100.0, iterations=20000):
    """Resistance (ohm) between two boxes on top of a block meshed on a uniform grid.

    The block reaches margin um beyond both boxes and depth um down; every
    face but the two contacts is open. Each cell is a node joined to its six
    neighbours, and a contact joins the cells under it through half a cell.
    """
    from scipy.sparse import csr_matrix, diags
    from scipy.sparse.linalg import cg

    x0, y0 = min(first.x0, second.x0) - margin, min(first.y0, second.y0) - margin
    x1, y1 = max(first.x1, second.x1) + margin, max(first.y1, second.y1) + margin
    counts = [round((x1 - x0) / pitch), round((y1 - y0) / pitch), round(depth / pitch)]
    if min(counts) < 2:
        raise SubstrateError("the mesh has fewer than two cells along a side")
    sigma = 1 / (resistivity * OHM_CM)
    index = np.arange(math.prod(counts)).reshape(counts)
    face = sigma * pitch
    rows, columns, diagonal = [], [], np.zeros(index.size)
    for axis in range(3):
        low = [slice(None)] * 3
        high = [slice(None)] * 3
        low[axis], high[axis] = slice(0, -1), slice(1, None)
        a, b = index[tuple(low)].ravel(), index[tuple(high)].ravel()
        rows += [a, b]
        columns += [b, a]
        np.add.at(diagonal, a, face)
        np.add.at(diagonal, b, face)

    centres_x = x0 + (np.arange(counts[0]) + 0.5) * pitch
    centres_y = y0 + (np.arange(counts[1]) + 0.5) * pitch
    under = lambda box: index[:, :, 0][np.outer((centres_x > box.x0) & (centres_x < box.x1),
                                                (centres_y > box.y0) & (centres_y < box.y1))]
    contact = 2 * sigma * pitch
    driven, grounded = under(first), under(second)
    if driven.size == 0 or grounded.size == 0:
        raise SubstrateError("a contact covers no cell of the mesh")
    right = np.zeros(index.size)
    diagonal[driven] += contact
    diagonal[grounded] += contact
    right[driven] = contact
    matrix = csr_matrix((np.full(sum(map(len, rows)), -face), (np.concatenate(rows), np.concatenate(columns))),
                        shape=(index.size, index.size)) + diags(diagonal)
    potential, status = cg(matrix, right, M=diags(1 / diagonal), rtol=1e-7, maxiter=iterations)
    if status != 0:
        raise SubstrateError(f"the mesh did not converge in {iterations} iterations")
    return float(1 / np.sum(contact * (1 - potential[driven])))


# the kit's junctions

def kit_path(*parts):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_MODELS, *parts)


def junction_multipliers(nonfet, models=JUNCTIONS):
    """The corner's .param multipliers of the parasitic diode models, from its nonfet file."""
    path = Path(nonfet)
    if not path.is_file():
        raise SubstrateError(f"{path}: no such corner file")
    text = path.read_text()
    multipliers = {}
    for model in models:
        found = dict(re.findall(rf"({model}__[ap]junction_mult)\s*=\s*([-+0-9.eE]+)", text))
        if len(found) != 2:
            raise SubstrateError(f"{path}: no area and perimeter junction multipliers of {model}")
        multipliers |= {name: float(value) for name, value in found.items()}
    return multipliers


def junction_parameters(model_file, multipliers):
    """cj (F/um2), cjsw (F/um), mj, mjsw, pb and php of a diode model file, with the corner's multipliers."""
    path = Path(model_file)
    if not path.is_file():
        raise SubstrateError(f"{path}: no such model file")
    found = {}
    for key, text in re.findall(r"^\+\s*(\w+)\s*=\s*('[^']*'|\S+)", path.read_text(), re.M):
        if key in JUNCTION_KEYS:
            found[key] = text.strip("'")
    missing = [key for key in JUNCTION_KEYS if key not in found]
    if missing:
        raise SubstrateError(f"{path}: no junction parameters {', '.join(missing)}")
    parameters = {}
    for key, text in found.items():
        words = text
        for name, value in multipliers.items():
            words = words.replace(name, repr(value))
        if not re.fullmatch(r"[-+0-9.eE*/() ]+", words):
            raise SubstrateError(f"{path}: {key} = {text} holds a name that is not a junction multiplier")
        parameters[key] = float(eval(words, {"__builtins__": {}}))
    return parameters


def junction_capacitance(parameters, area, perimeter, reverse):
    """Small-signal capacitance (F) of a junction of area um2 and perimeter um at a reverse bias (V)."""
    p = parameters
    return (p["cj"] * area / (1 + reverse / p["pb"]) ** p["mj"]
            + p["cjsw"] * perimeter / (1 + reverse / p["php"]) ** p["mjsw"])


def area_perimeter(box, hole=None):
    area = box.width * box.height - (hole.width * hole.height if hole else 0.0)
    return area, 2 * (box.width + box.height)


# netlists and decks

def junction_lines(geometry):
    """The receiver's junctions: n-well to substrate, or the deep n-well's to the substrate and to its p-well."""
    if geometry.receiver_kind == "n":
        area, perimeter = area_perimeter(geometry.well)
        return [f"dwell SUB RCV {PS2NW} area={area:.6g} pj={perimeter:.6g}"]
    area, perimeter = area_perimeter(geometry.dnwell)
    rim_area = geometry.well.width * geometry.well.height - area
    rim_perimeter = area_perimeter(geometry.well)[1]
    inside, inside_perimeter = area_perimeter(geometry.pwell)
    return [f"ddnw SUB DNW {PS2DN} area={area:.6g} pj={perimeter:.6g}",
            f"drim SUB DNW {PS2NW} area={rim_area:.6g} pj={rim_perimeter:.6g}",
            f"dpwell RCV DNW {PW2DN} area={inside:.6g} pj={inside_perimeter:.6g}"]


def network_lines(geometry, resistivity):
    """The substrate and junctions of a key between SRC, RCV, VSS (and DNW) as SPICE lines."""
    network = reduced_network(substrate_contacts(geometry), resistivity)
    lines = [f"* substrate of {geometry.cell} at {resistivity:g} ohm cm, written by slant.analysis.substrate"]
    for (first, second), resistance in network.items():
        name = f"{first}_{second}".lower()
        lines += [f"rsub_{name} {first} {second} {resistance:.6g}",
                  f"csub_{name} {first} {second} {EPSILON_SI * resistivity * OHM_CM / resistance:.6g}"]
    return lines + junction_lines(geometry)


def kit_lines(multipliers):
    """The corner's junction multipliers and the kit's parasitic diode models.

    The combined library lacks ps2nw. Its ps2dn and pw2dn carry a series
    resistance of about 1e-8 ohm, which leaves a floating deep n-well so
    ill-conditioned that ngspice's S21 steps by up to 0.25 dB between sweep
    points, so the parasitic models of all three are taken; their junction
    capacitance is the library's at tt.
    """
    return [".param " + " ".join(f"{name}={value!r}" for name, value in multipliers.items())] + [
        f".include {kit_path('parasitics', model + '.model.spice')}" for model in JUNCTIONS]


def junction_deck(header, geometry, biases, multipliers):
    """The capacitance that the receiver's junctions put between SUB and the well, at each reverse bias."""
    well = "RCV" if geometry.receiver_kind == "n" else "DNW"
    lines = [f"* {geometry.cell}: junction capacitance from the substrate to the receiver's well", header,
             *kit_lines(multipliers), *junction_lines(geometry), "vsub SUB 0 dc 0", f"vwell {well} 0 dc 0 ac 1"]
    if geometry.receiver_kind == "p":
        lines.append("vpwell RCV 0 dc 0")
    lines += [".control"]
    for index, bias in enumerate(biases):
        lines += [f"alter vwell dc = {bias:g}", "ac lin 1 1e6 1e6",
                  f"let junction{index} = imag(i(vsub)) / (2 * pi * 1e6)", f"print junction{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def junction_capacitances(geometry, folder, biases=(0.0, 1.2), multipliers=None):
    """{bias: capacitance in F} of the junctions that face the substrate, from ngspice at tt."""
    multipliers = multipliers or junction_multipliers(kit_path("corners", "tt", "nonfet.spice"))
    log = kit.run(junction_deck(kit.header("tt", "typ", 27), geometry, biases, multipliers), folder)
    found = {}
    for index, bias in enumerate(biases):
        value = re.findall(rf"^junction{index}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if len(value) != 1 or not float(value[0]) > 0:
            raise SubstrateError(f"{geometry.cell}: the junction run printed no capacitance at {bias:g} V")
        found[bias] = float(value[0])
    return found


@dataclass(frozen=True)
class Case:
    cell: str
    resistivity: float
    bias: float = None           # None: the deep n-well floats
    decoupled: bool = False      # the deep n-well tied to its bias with DECOUPLING to VSS

    @property
    def name(self):
        bias = "floating" if self.bias is None else f"{round(self.bias * 1000):04d}mv"
        return f"{self.cell}/rho{self.resistivity:g}/{bias}"

    @property
    def label(self):
        if self.bias is None:
            return "deep n-well floating"
        where = "deep n-well" if self.decoupled else "well"
        extra = f", {DECOUPLING * 1e12:g} pF to VSS" if self.decoupled else ""
        return f"{where} at {self.bias:g} V{extra}"


def cases(resistivities=RESISTIVITIES, biases=BIASES):
    found = []
    for resistivity in resistivities:
        for cell in KEYS:
            if cell == "slant_iso_dnw_tk":
                found.append(Case(cell, resistivity))
                found += [Case(cell, resistivity, bias, True) for bias in biases]
            else:
                found += [Case(cell, resistivity, bias) for bias in biases]
    return found


def deck(header, geometry, case, multipliers):
    """The sp bench of one case: 50 ohm ports on the source and the receiver, the well's bias at its DC."""
    dnw = geometry.receiver_kind == "p"
    receiver_bias = 0.0 if dnw or case.bias is None else case.bias
    start, stop, per_decade = SWEEP
    lines = [f"* {geometry.cell}: S21 from the source window to the receiver, {case.label}, "
             f"{case.resistivity:g} ohm cm",
             header,
             *kit_lines(multipliers),
             *network_lines(geometry, case.resistivity),
             f"vsrc SRC 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
             f"vrcv RCV 0 dc {receiver_bias:g} ac 1 portnum 2 z0 {Z0:g}",
             "vvss VSS 0 dc 0"]
    watched = "RCV"
    if dnw:
        watched = "DNW"
        if case.bias is not None:
            lines += [f"vbias BIAS 0 dc {case.bias:g}", f"lchoke BIAS DNW {CHOKE:g}"]
            if case.decoupled:
                lines.append(f"cdecouple DNW 0 {DECOUPLING:g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let well_v = v({watched})", "print well_v",
              f"sp dec {per_decade} {start:g} {stop:g}", "wrdata sweep.txt s_2_1"]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"sp lin 1 {frequency:g} {frequency:g}", f"wrdata point{index}.txt s_2_1"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_s21(path):
    """(frequencies, S21 in dB) of a wrdata file holding frequency and s_2_1."""
    path = Path(path)
    if not path.is_file():
        raise SubstrateError(f"{path}: no such data file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", "s_2_1", "s_2_1"]:
        raise SubstrateError(f"{path}: no header naming frequency and s_2_1")
    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise SubstrateError(f"{path}: line {number} is not numbers") from None
        if len(values[-1]) != 3 or not all(map(math.isfinite, values[-1])):
            raise SubstrateError(f"{path}: line {number} does not hold three finite numbers")
    if not values:
        raise SubstrateError(f"{path}: no data")
    data = np.array(values)
    magnitude = np.hypot(data[:, 1], data[:, 2])
    if np.any(magnitude <= 0):
        raise SubstrateError(f"{path}: S21 is zero, so it has no value in dB")
    return data[:, 0], 20 * np.log10(magnitude)


def well_voltage(log, case, strict=True):
    """The operating point of the biased well or deep n-well, which must equal its bias where strict."""
    found = re.findall(r"^well_v\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise SubstrateError(f"{case.name}: the run printed no operating point of the well")
    value = float(found[0])
    if strict and case.bias is not None and abs(value - case.bias) > WELL_TOLERANCE:
        raise SubstrateError(f"{case.name}: the well sits at {value:.4g} V, not at its bias of {case.bias:g} V, "
                             "so the bench's bias network sets the result")
    return value


def run_case(case, geometry, folder, header=None, process="tt", strict=True):
    """Run one case in its own folder; returns the well's operating point, S21 at FREQUENCIES and the sweep."""
    multipliers = junction_multipliers(kit_path("corners", process, "nonfet.spice"))
    header = header or kit.header("tt", "typ", 27)
    log = kit.run(deck(header, geometry, case, multipliers), folder)
    well = well_voltage(log, case, strict)
    points = []
    for index, frequency in enumerate(FREQUENCIES):
        found, s21 = read_s21(Path(folder) / f"point{index}.txt")
        if len(found) != 1 or abs(found[0] - frequency) > 1e-6 * frequency:
            raise SubstrateError(f"{case.name}: point{index}.txt is not at {frequency / 1e9:g} GHz")
        points.append(float(s21[0]))
    return well, points, read_s21(Path(folder) / "sweep.txt")


# the study

RESULTS = ["cell", "resistivity_ohm_cm", "bias_v", "deep_nwell", "well_v"] + [f"s21_db_{f / 1e9:g}ghz"
                                                                               for f in FREQUENCIES]


def commit():
    from slant.analysis.crossings import commit as working_tree
    return working_tree()


def run_all(layouts, folder, workers):
    """Every case of every key, each in a folder of its own; writes results.csv and the run's record."""
    import time
    folder = Path(folder)
    geometries = {cell: read_geometry(Path(layouts) / f"{cell}.gds") for cell in KEYS}
    chosen = cases()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda case: run_case(case, geometries[case.cell], folder / case.name), chosen))
    seconds = time.monotonic() - started
    with open(folder / "results.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(RESULTS)
        for case, (well, points, _) in zip(chosen, done):
            state = "floating" if case.bias is None else ("decoupled" if case.decoupled else "")
            writer.writerow([case.cell, f"{case.resistivity:g}", "" if case.bias is None else f"{case.bias:g}",
                             state, f"{well:.6g}"] + [f"{value:.4f}" for value in points])
    with open(folder / "network.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "resistivity_ohm_cm", "first", "second", "resistance_ohm"])
        for cell, geometry in geometries.items():
            for resistivity in RESISTIVITIES:
                network = reduced_network(substrate_contacts(geometry), resistivity)
                writer.writerows([cell, f"{resistivity:g}", first, second, f"{resistance:.6g}"]
                                 for (first, second), resistance in network.items())
    with open(folder / "junctions.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "bias_v", "capacitance_ff"])
        for cell, geometry in geometries.items():
            found = junction_capacitances(geometry, folder / cell / "junctions", BIASES)
            writer.writerows([cell, f"{bias:g}", f"{value * 1e15:.6g}"] for bias, value in found.items())
    (folder / "run.txt").write_text(f"commit {commit()}\nseconds {seconds:.0f}\nworkers {workers}\n")
    return chosen, done


BENCH_RESISTIVITY = 10.0


def extracted_ports(netlist, cell):
    """The ports of the key's subcircuit in signoff's extraction, which must be the network's."""
    path = Path(netlist)
    if not path.is_file():
        raise SubstrateError(f"{path}: no such netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SubstrateError(f"{path}: no subcircuit {cell}")


def bench(cell):
    """signoff's command bench: every case of one key at 10 ohm cm at signoff's corner, figures printed."""
    try:
        header, netlist, folder, process = (os.environ[name] for name in
                                            ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS"))
    except KeyError as missing:
        print(f"substrate: {missing} is not set; --bench runs as a signoff command bench", file=sys.stderr)
        return 2
    try:
        geometry = read_geometry(Path("build/gds") / f"{cell}.gds")
        wanted = ["SRC", "RCV", "DNW", "VSS"] if geometry.receiver_kind == "p" else ["SRC", "RCV", "VSS"]
        ports = extracted_ports(netlist, cell)
        if ports != wanted:
            raise SubstrateError(f"the extraction of {cell} has ports {' '.join(ports)}, not {' '.join(wanted)}")
        chosen = [case for case in cases((BENCH_RESISTIVITY,)) if case.cell == cell]
        errors, top = [], None
        for case in chosen:
            well, points, _ = run_case(case, geometry, Path(folder) / case.name, f".include {header}", process,
                                       strict=False)
            if case.bias is not None:
                errors.append(abs(well - case.bias))
            if case.bias == BIASES[-1]:
                top = points
    except (SubstrateError, kit.KitError, OSError) as error:
        print(f"substrate: {error}", file=sys.stderr)
        return 1
    print(f"well_error_mv = {max(errors) * 1e3:.6g}")
    for frequency, value in zip(FREQUENCIES, top):
        print(f"s21_{round(frequency / 1e6)}mhz_db = {value:.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the sp bench of every isolation key, case and resistivity")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("-j", "--workers", type=int, default=4)
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench on one key")
    options = parser.parse_args(arguments)
    if options.bench:
        return bench(options.bench)
    if not options.folder:
        parser.error("a folder for the run is needed")
    try:
        chosen, _ = run_all(options.layouts, options.folder, options.workers)
    except (SubstrateError, kit.KitError, OSError) as error:
        print(f"substrate: {error}", file=sys.stderr)
        return 1
    print(f"substrate: {len(chosen)} cases in {options.folder}/results.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
