"""The substrate network of an isolation key, written from its GDS, and its S21 from ngspice.

    python -m slant.analysis.substrate build/isolation [--layouts build/gds] [-j 4] [--pitch 1]
    python -m slant.analysis.substrate --bench CELL      (as signoff's command bench)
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
from slant.analysis.wells import PITCH, Junction, Mesh, MeshError, Plate, sheets
from slant.checks.gds import read_top
from slant.checks.inputs import CheckError
from slant.checks.key_geometry import read_geometry
from slant.layout.draw import Box
from slant.layout.guard_ring import ring_sides
from slant.tech import EPSILON_0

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


def read_key(path):
    """The layout and top cell of a key's GDS, with the layout checks' reader and this module's error."""
    try:
        return read_top(path)
    except CheckError as error:
        raise SubstrateError(str(error)) from None


def key_geometry(path):
    """The geometry of a key's GDS, with this module's error."""
    try:
        return read_geometry(path)
    except CheckError as error:
        raise SubstrateError(str(error)) from None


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


def _frame(outer, inner):
    """The four sides of a rectangular ring: bottom and top the full width, left and right between them."""
    return (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1))


def well_mesh(geometry, pitch=PITCH, sheet=None):
    """The receiver's wells as plates on one mesh, tied where the layout ties them, and their junctions.

    The n-well key's well is tied by its n+ window. In the deep n-well key the
    n-well ring lies on the deep n-well's rim and is tied down its middle by
    the n+ tap ring, and the p-well is tied by its p+ tap ring and the window.
    """
    sheet = sheets() if sheet is None else sheet
    if geometry.receiver_kind == "n":
        mesh = Mesh([Plate("nw", (geometry.well,), sheet["nwell"])], pitch, extra=(geometry.receiver,))
        mesh.tie("nw", "RCV", (geometry.receiver,))
        return mesh, [Junction("well", PS2NW, "SUB", "nw", (geometry.well,), (geometry.well,))]
    if geometry.ntap is None or geometry.ptap is None:
        raise SubstrateError(f"{geometry.cell}: the deep n-well key's tap rings were not read")
    ring = _frame(geometry.well, geometry.pwell)
    ntap, ptap = _frame(*geometry.ntap), _frame(*geometry.ptap)
    mesh = Mesh([Plate("dnw", (geometry.dnwell,), sheet["dnwell"]), Plate("nr", ring, sheet["nwell"]),
                 Plate("pw", (geometry.pwell,), sheet["pwell"])], pitch, extra=ntap + ptap + (geometry.receiver,))
    mesh.join("nr", "dnw", (geometry.dnwell,))
    mesh.tie("nr", "DNW", ntap)
    mesh.tie("pw", "RCV", ptap + (geometry.receiver,))
    return mesh, [Junction("dnw", PS2DN, "SUB", "dnw", (geometry.dnwell,), (geometry.dnwell,)),
                  Junction("rim", PS2NW, "SUB", "nr", _frame(geometry.well, geometry.dnwell), (geometry.well,)),
                  Junction("pwell", PW2DN, "pw", "dnw", (geometry.pwell,), (geometry.pwell,))]


def densities(multipliers):
    """{model: (F/um2, F/um)} of the junctions at zero bias, with the corner's multipliers."""
    found = {}
    for model in JUNCTIONS:
        parameters = junction_parameters(kit_path("parasitics", model + ".model.spice"), multipliers)
        found[model] = (parameters["cj"], parameters["cjsw"])
    return found


def network_lines(geometry, resistivity, multipliers, pitch=PITCH, sheet=None):
    """The substrate, the wells and their junctions between SRC, RCV, VSS (and DNW) as SPICE lines."""
    network = reduced_network(substrate_contacts(geometry), resistivity)
    lines = [f"* substrate of {geometry.cell} at {resistivity:g} ohm cm, written by slant.analysis.substrate"]
    for (first, second), resistance in network.items():
        name = f"{first}_{second}".lower()
        lines += [f"rsub_{name} {first} {second} {resistance:.6g}",
                  f"csub_{name} {first} {second} {EPSILON_SI * resistivity * OHM_CM / resistance:.6g}"]
    try:
        mesh, junctions = well_mesh(geometry, pitch, sheet)
        return lines + mesh.lines(junctions, densities(multipliers))
    except MeshError as error:
        raise SubstrateError(f"{geometry.cell}: {error}") from None


def seen_resistance(geometry, resistivity, pitch=PITCH, sheet=None):
    """(substrate side, well side) of the resistance in series with the junction that faces the substrate.

    The substrate side is the network's Thevenin resistance at SUB with both
    ports' 50 ohm and VSS at 0 V. The well side is the receiver port and the
    n-well to its window, or the deep n-well to its tie, which the decoupled
    case holds at AC ground.
    """
    network = reduced_network(substrate_contacts(geometry), resistivity)
    conductance = lambda first, second: 1 / network.get((first, second), network.get((second, first)))
    admittance = np.array([[1 / Z0 + conductance("SRC", "VSS") + conductance("SRC", "SUB"), -conductance("SRC", "SUB")],
                           [-conductance("SRC", "SUB"), conductance("SUB", "VSS") + conductance("SRC", "SUB")]])
    substrate = float(np.linalg.inv(admittance)[1, 1])
    try:
        mesh, _ = well_mesh(geometry, pitch, sheet)
        if geometry.receiver_kind == "n":
            return substrate, Z0 + mesh.resistance([("nw", (geometry.well,))], {"RCV"})
        return substrate, mesh.resistance([("dnw", (geometry.dnwell,)),
                                           ("nr", _frame(geometry.well, geometry.dnwell))], {"DNW"})
    except MeshError as error:
        raise SubstrateError(f"{geometry.cell}: {error}") from None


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


def wire_inductance(length, radius):
    """Self-inductance (H) of a straight round wire, 2 l (ln(2 l / r) - 3/4) nH with l and r in cm."""
    return 2 * length * (math.log(2 * length / radius) - 0.75) * 1e-9


# a DC probe's needle of 10 mm and 0.25 mm diameter beyond its coaxial shield; the pad's own inductance and
# capacitance are left out
PROBE = wire_inductance(1.0, 0.0125)
TIES = ("floating", "decoupled", "probe", "choke")


@dataclass(frozen=True)
class Case:
    cell: str
    resistivity: float
    bias: float = None           # None: the deep n-well floats
    tie: str = ""                # the deep n-well's: one of TIES

    def __post_init__(self):
        dnw = self.cell == "slant_iso_dnw_tk"
        if (self.tie in TIES) != dnw or (self.tie == "floating") != (self.bias is None):
            raise SubstrateError(f"{self.cell} has no case of tie {self.tie or 'none'} at bias {self.bias}")

    @property
    def name(self):
        bias = "" if self.bias is None else f"{round(self.bias * 1000):04d}mv"
        return "/".join(part for part in (self.cell, f"rho{self.resistivity:g}", self.tie, bias) if part)

    @property
    def label(self):
        if self.tie == "floating":
            return "deep n-well floating"
        if not self.tie:
            return f"well at {self.bias:g} V"
        return f"deep n-well at {self.bias:g} V, " + {
            "decoupled": f"{DECOUPLING * 1e12:g} pF to VSS",
            "probe": f"{DECOUPLING * 1e12:g} pF to VSS through {PROBE * 1e9:.3g} nH",
            "choke": "through the choke alone"}[self.tie]


def cases(resistivities=RESISTIVITIES, biases=BIASES):
    found = []
    for resistivity in resistivities:
        for cell in KEYS:
            if cell == "slant_iso_dnw_tk":
                found.append(Case(cell, resistivity, None, "floating"))
                found += [Case(cell, resistivity, bias, tie) for tie in TIES[1:] for bias in biases]
            else:
                found += [Case(cell, resistivity, bias) for bias in biases]
    return found


def deck(header, geometry, case, multipliers, pitch=PITCH, sheet=None, sweep=SWEEP, points=FREQUENCIES,
         shorted=False):
    """The sp bench of one case: 50 ohm ports on the source and the receiver, the well's bias at its DC.

    With shorted, every junction that faces the substrate is replaced by 1 F.
    """
    dnw = geometry.receiver_kind == "p"
    receiver_bias = 0.0 if dnw or case.bias is None else case.bias
    start, stop, per_decade = sweep
    network = network_lines(geometry, case.resistivity, multipliers, pitch, sheet)
    if shorted:
        network = [f"c{words[0][1:]} {words[1]} {words[2]} 1" if words[0].startswith("d") and words[1] == "SUB"
                   else line for line, words in ((line, line.split()) for line in network)]
    lines = [f"* {geometry.cell}: S21 from the source window to the receiver, {case.label}, "
             f"{case.resistivity:g} ohm cm" + (", the junction to the substrate shorted" if shorted else ""),
             header,
             *kit_lines(multipliers),
             *network,
             f"vsrc SRC 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
             f"vrcv RCV 0 dc {receiver_bias:g} ac 1 portnum 2 z0 {Z0:g}",
             "vvss VSS 0 dc 0"]
    watched = "RCV"
    if dnw:
        watched = "DNW"
        if case.bias is not None:
            lines += [f"vbias BIAS 0 dc {case.bias:g}", f"lchoke BIAS DNW {CHOKE:g}"]
            if case.tie == "decoupled":
                lines.append(f"cdecouple DNW 0 {DECOUPLING:g}")
            elif case.tie == "probe":
                lines += [f"lprobe DNW PAD {PROBE:.6g}", f"cdecouple PAD 0 {DECOUPLING:g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let well_v = v({watched})", "print well_v",
              f"sp dec {per_decade} {start:g} {stop:g}", "wrdata sweep.txt s_2_1"]
    for index, frequency in enumerate(points):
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


def run_case(case, geometry, folder, header=None, process="tt", strict=True, pitch=PITCH, sheet=None):
    """Run one case in its own folder; returns the well's operating point, S21 at FREQUENCIES and the sweep."""
    multipliers = junction_multipliers(kit_path("corners", process, "nonfet.spice"))
    header = header or kit.header("tt", "typ", 27)
    log = kit.run(deck(header, geometry, case, multipliers, pitch, sheet), folder)
    well = well_voltage(log, case, strict)
    points = []
    for index, frequency in enumerate(FREQUENCIES):
        found, s21 = read_s21(Path(folder) / f"point{index}.txt")
        if len(found) != 1 or abs(found[0] - frequency) > 1e-6 * frequency:
            raise SubstrateError(f"{case.name}: point{index}.txt is not at {frequency / 1e9:g} GHz")
        points.append(float(s21[0]))
    return well, points, read_s21(Path(folder) / "sweep.txt")


# the junction corner

CORNER_SWEEP = (1e6, 20e9, 100)          # points per decade
CORNER_DROP = 3.0                        # dB


def corner_of(frequency, ratio):
    """The frequency at which a rising ratio (dB) of S21 with the junction to S21 without it first reaches
    -CORNER_DROP, interpolated in log frequency."""
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, float)
    if frequency.size < 2 or frequency.shape != ratio.shape or not np.all(np.diff(frequency) > 0):
        raise SubstrateError("a corner needs a rising frequency sweep with one ratio at each point")
    if ratio[0] >= -CORNER_DROP:
        raise SubstrateError(f"the ratio starts at {ratio[0]:.2f} dB, within {CORNER_DROP:g} dB, so the corner "
                             "lies below the sweep")
    above = np.nonzero(ratio >= -CORNER_DROP)[0]
    if above.size == 0:
        raise SubstrateError(f"the ratio stays under -{CORNER_DROP:g} dB, so the corner lies above the sweep")
    high = above[0]
    low = high - 1
    share = (-CORNER_DROP - ratio[low]) / (ratio[high] - ratio[low])
    return float(10 ** (math.log10(frequency[low]) + share * math.log10(frequency[high] / frequency[low])))


def sweep_corner(case, geometry, folder, pitch=PITCH, sheet=None):
    """The junction corner (Hz) of a case from two sp sweeps, with the junctions that face the substrate and
    with them shorted by 1 F."""
    multipliers = junction_multipliers(kit_path("corners", "tt", "nonfet.spice"))
    header = kit.header("tt", "typ", 27)
    sweeps = []
    for shorted in (False, True):
        place = Path(folder) / ("shorted" if shorted else "junction")
        kit.run(deck(header, geometry, case, multipliers, pitch, sheet, CORNER_SWEEP, (), shorted), place)
        sweeps.append(read_s21(place / "sweep.txt"))
    (frequency, with_junction), (other, without) = sweeps
    if list(frequency) != list(other):
        raise SubstrateError(f"{case.name}: the two corner sweeps are not at the same frequencies")
    return corner_of(frequency, with_junction - without)


def junction_corner(geometry, resistivity, capacitance, pitch=PITCH, sheet=None):
    """1 / (2 pi R C), with R the resistance in series with the junction that faces the substrate."""
    return 1 / (2 * math.pi * sum(seen_resistance(geometry, resistivity, pitch, sheet)) * capacitance)


# the study

RESULTS = ["cell", "resistivity_ohm_cm", "bias_v", "deep_nwell", "well_v"] + [f"s21_db_{f / 1e9:g}ghz"
                                                                               for f in FREQUENCIES]


def commit():
    from slant.analysis.crossings import commit as working_tree
    return working_tree()


CORNER_TIE = {"slant_iso_nwell_tk": "", "slant_iso_ring_tk": "", "slant_iso_dnw_tk": "decoupled"}
CORNER_BIASES = (BIASES[0], BIASES[-1])


def _write(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def result_rows(chosen, done):
    return [[case.cell, f"{case.resistivity:g}", "" if case.bias is None else f"{case.bias:g}", case.tie,
             f"{well:.6g}"] + [f"{value:.4f}" for value in points] for case, (well, points, _) in zip(chosen, done)]


def run_all(layouts, folder, workers, pitch=PITCH, refine=False):
    """Every case of every key, each in a folder of its own, with the junction corners; writes results.csv,
    the network, junction and corner tables and the run's record. With refine, every case again at
    half the pitch into refined/."""
    import time
    folder = Path(folder)
    geometries = {cell: key_geometry(Path(layouts) / f"{cell}.gds") for cell in KEYS}
    chosen = cases()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda case: run_case(case, geometries[case.cell], folder / case.name, pitch=pitch),
                             chosen))
        junctions = {cell: junction_capacitances(geometry, folder / cell / "junctions", BIASES)
                     for cell, geometry in geometries.items()}
        corner_cases = [Case(cell, resistivity, bias, CORNER_TIE[cell]) for resistivity in RESISTIVITIES
                        for cell in KEYS for bias in CORNER_BIASES]
        swept = list(pool.map(lambda case: sweep_corner(case, geometries[case.cell], folder / "corners" / case.name,
                                                        pitch), corner_cases))
        refined = []
        if refine:
            refined = list(pool.map(lambda case: run_case(case, geometries[case.cell], folder / "refined" / case.name,
                                                          pitch=pitch / 2), chosen))
    seconds = time.monotonic() - started
    _write(folder / "results.csv", RESULTS, result_rows(chosen, done))
    if refine:
        _write(folder / "refined.csv", RESULTS, result_rows(chosen, refined))
    _write(folder / "network.csv", ["cell", "resistivity_ohm_cm", "first", "second", "resistance_ohm"],
           [[cell, f"{resistivity:g}", first, second, f"{resistance:.6g}"] for cell, geometry in geometries.items()
            for resistivity in RESISTIVITIES
            for (first, second), resistance in reduced_network(substrate_contacts(geometry), resistivity).items()])
    _write(folder / "junctions.csv", ["cell", "bias_v", "capacitance_ff"],
           [[cell, f"{bias:g}", f"{value * 1e15:.6g}"] for cell, found in junctions.items()
            for bias, value in found.items()])
    rows = []
    for case, corner in zip(corner_cases, swept):
        geometry, capacitance = geometries[case.cell], junctions[case.cell][case.bias]
        substrate, well = seen_resistance(geometry, case.resistivity, pitch)
        estimate = junction_corner(geometry, case.resistivity, capacitance, pitch)
        rows.append([case.cell, f"{case.resistivity:g}", f"{case.bias:g}", case.tie, f"{substrate:.6g}",
                     f"{well:.6g}", f"{estimate:.6g}", f"{corner:.6g}"])
    _write(folder / "corners.csv", CORNERS, rows)
    (folder / "run.txt").write_text(f"commit {commit()}\nseconds {seconds:.0f}\nworkers {workers}\npitch {pitch:g}\n"
                                    f"refined {'yes' if refine else 'no'}\n")
    return chosen, done


CORNERS = ["cell", "resistivity_ohm_cm", "bias_v", "deep_nwell", "substrate_side_ohm", "well_side_ohm",
           "corner_hz", "sweep_corner_hz"]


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
        geometry = key_geometry(Path("build/gds") / f"{cell}.gds")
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
            if case.bias == BIASES[-1] and case.tie in ("", "decoupled"):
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
    parser.add_argument("--pitch", type=float, default=PITCH, help="the wells' mesh pitch, um")
    parser.add_argument("--refine", action="store_true", help="run every case again at half the pitch")
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench on one key")
    options = parser.parse_args(arguments)
    if options.bench:
        return bench(options.bench)
    if not options.folder:
        parser.error("a folder for the run is needed")
    try:
        chosen, _ = run_all(options.layouts, options.folder, options.workers, options.pitch, options.refine)
    except (SubstrateError, kit.KitError, OSError) as error:
        print(f"substrate: {error}", file=sys.stderr)
        return 1
    print(f"substrate: {len(chosen)} cases in {options.folder}/results.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
