"""SKY130 layers and the design rules that the generators draw to.

Every rule value is in micrometres and carries the name that the SKY130
periphery rules give it, so that an error can say which rule a size breaks.
"""

from dataclasses import dataclass
from math import floor

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
    "capm": (89, 44),
    "inductor": (82, 24),
    "inductor.term1": (82, 26),
    "inductor.term2": (82, 27),
    "inductor.term3": (82, 28),
    "substratecut": (81, 53),
    "boundary": (235, 4),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str

    def __float__(self):
        return self.value

    def describe(self):
        return f"{self.name} ({self.text}, {self.value:g} um)"


class RuleError(ValueError):
    """A size that breaks a kit rule or a limit of a primitive."""

    def __init__(self, rule, what, value):
        self.rule = rule
        super().__init__(f"{what} = {value!r} breaks {rule.describe()}")


def _rules(*rows):
    return {name: Rule(name, value, text) for name, value, text in rows}


RULES = _rules(
    # wells
    ("nwell.1", 0.84, "minimum n-well width"),
    ("nwell.2a", 1.27, "minimum n-well spacing"),
    ("nwell.5a", 0.4, "minimum n-well enclosure of the deep n-well edge outside it"),
    ("nwell.6", 1.03, "minimum n-well overlap inside the deep n-well edge"),
    ("nwell.7", 4.5, "minimum spacing of the deep n-well to n-well not over its edge"),
    ("dnwell.1", 3.0, "minimum deep n-well width"),
    ("dnwell.3", 6.3, "minimum deep n-well spacing"),

    # diffusion and tap
    ("difftap.1", 0.15, "minimum diffusion or tap width"),
    ("difftap.2", 0.42, "minimum width of diffusion under a transistor gate"),
    ("difftap.3", 0.27, "minimum diffusion and tap spacing"),
    ("difftap.8", 0.18, "minimum n-well enclosure of p+ diffusion"),
    ("difftap.9", 0.34, "minimum n+ diffusion spacing to n-well"),
    ("difftap.10", 0.18, "minimum n-well enclosure of n+ tap"),
    ("difftap.11", 0.13, "minimum p+ tap spacing to n-well"),

    # implants and threshold adjust
    ("nsd.1", 0.38, "minimum nsdm width"),
    ("nsd.2", 0.38, "minimum nsdm spacing"),
    ("nsd.5a", 0.125, "minimum nsdm enclosure of diffusion"),
    ("nsd.5b", 0.125, "minimum nsdm enclosure of tap"),
    ("psd.1", 0.38, "minimum psdm width"),
    ("psd.2", 0.38, "minimum psdm spacing"),
    ("psd.5a", 0.125, "minimum psdm enclosure of diffusion"),
    ("psd.5b", 0.125, "minimum psdm enclosure of tap"),
    ("lvtn.1a", 0.38, "minimum lvtn width"),
    ("lvtn.4b", 0.18, "minimum lvtn enclosure of a gate"),
    ("hvtp.1", 0.38, "minimum hvtp width"),
    ("npc.1", 0.27, "minimum npc width"),

    # poly
    ("poly.1a", 0.15, "minimum poly width"),
    ("poly.2", 0.21, "minimum poly spacing"),
    ("poly.4", 0.075, "minimum poly spacing to diffusion"),
    ("poly.7", 0.25, "minimum diffusion extension beyond a gate"),
    ("poly.8", 0.13, "minimum poly extension beyond diffusion"),

    # varactor
    ("var.1", 0.18, "minimum varactor length"),
    ("var.2", 1.0, "minimum varactor width"),
    ("var.4", 0.25, "minimum n+ tap extension beyond a varactor gate"),
    ("var.5", 0.15, "minimum n-well enclosure of varactor poly"),
    # Magic writes hvtp 0.18 um around a cap_var_hvt channel and neither deck checks the enclosure,
    # so the hvt bank draws to the larger value of the periphery rules
    ("varac.8", 0.255, "minimum hvtp enclosure of a varactor channel"),

    # local interconnect contacts
    ("licon.1", 0.17, "licon size"),
    ("licon.2", 0.17, "minimum licon spacing"),
    ("licon.5a", 0.04, "minimum diffusion enclosure of licon"),
    ("licon.5c", 0.06, "minimum diffusion enclosure of licon across the gate"),
    ("licon.7", 0.12, "minimum tap enclosure of licon in one direction"),
    ("licon.8", 0.05, "minimum poly enclosure of licon"),
    ("licon.8a", 0.08, "minimum poly enclosure of licon in one direction"),
    ("licon.10", 0.25, "minimum tap contact spacing to a varactor gate"),
    ("licon.11", 0.055, "minimum diffusion contact spacing to a gate"),
    ("licon.14", 0.19, "minimum poly contact spacing to diffusion"),
    ("licon.15", 0.1, "minimum npc enclosure of a poly contact"),

    # local interconnect
    ("li.1", 0.17, "minimum li width"),
    ("li.3", 0.17, "minimum li spacing"),
    ("li.5", 0.08, "minimum li enclosure of licon on two opposite sides"),
    ("li.6", 0.0561, "minimum li area in um2"),
    ("ct.1", 0.17, "mcon size"),
    ("ct.2", 0.19, "minimum mcon spacing"),

    # metal 1 and via 1
    ("m1.1", 0.14, "minimum met1 width"),
    ("m1.2", 0.14, "minimum met1 spacing"),
    ("m1.4", 0.03, "minimum met1 enclosure of mcon"),
    ("m1.5", 0.06, "minimum met1 enclosure of mcon on two adjacent sides"),
    ("m1.6", 0.083, "minimum met1 area in um2"),
    ("via.1a", 0.15, "via size"),
    ("via.2", 0.17, "minimum via spacing"),
    ("via.4a", 0.055, "minimum met1 enclosure of via"),
    ("via.5a", 0.085, "minimum met1 enclosure of via on two adjacent sides"),

    # metal 2 and via 2
    ("m2.1", 0.14, "minimum met2 width"),
    ("m2.2", 0.14, "minimum met2 spacing"),
    ("m2.3a", 0.28, "minimum spacing of met2 attached to and within 0.28 um of met2 wider than 3 um"),
    ("m2.4", 0.055, "minimum met2 enclosure of via"),
    ("m2.5", 0.085, "minimum met2 enclosure of via on two adjacent sides"),
    ("m2.6", 0.0676, "minimum met2 area in um2"),
    ("via2.1a", 0.2, "via2 size"),
    ("via2.2", 0.2, "minimum via2 spacing"),
    ("via2.4", 0.04, "minimum met2 enclosure of via2"),
    ("via2.5", 0.085, "minimum met2 enclosure of via2 on two adjacent sides"),

    # metal 3
    ("m3.1", 0.3, "minimum met3 width"),
    ("m3.2", 0.3, "minimum met3 spacing"),
    ("m3.4", 0.065, "minimum met3 enclosure of via2"),
    ("m3.6", 0.24, "minimum met3 area in um2"),
    ("m3.3d", 0.4, "minimum spacing of met3 wider than 3 um to other met3"),

    # via 3 and metal 4
    ("via3.1", 0.2, "via3 size"),
    ("via3.2", 0.2, "minimum via3 spacing"),
    ("via3.4", 0.06, "minimum met3 enclosure of via3"),
    ("via3.5", 0.09, "minimum met3 enclosure of via3 on two adjacent sides"),
    ("m4.1", 0.3, "minimum met4 width"),
    ("m4.2", 0.3, "minimum met4 spacing"),
    ("m4.3", 0.065, "minimum met4 enclosure of via3"),
    ("m4.4a", 0.24, "minimum met4 area in um2"),
    ("m4.5b", 0.4, "minimum spacing of met4 wider than 3 um to other met4"),

    # mim capacitor on metal 3; the larger of the KLayout deck's and Magic's value
    ("capm.1", 1.0, "minimum capm width"),
    ("capm.2a", 0.84, "minimum capm spacing"),
    ("capm.2b", 1.2, "minimum spacing of two bottom plates"),
    ("capm.3", 0.14, "minimum met3 enclosure of capm"),
    ("capm.4", 0.14, "minimum capm enclosure of via3"),
    ("capm.5", 0.14, "minimum capm spacing to via3"),
    ("capm.6", 40.0, "maximum capm size; only one of width and length may exceed it"),
    ("capm.8", 0.1, "minimum capm spacing to via2"),
    ("capm.11", 1.34, "minimum capm spacing to met3 of another plate"),

    # via 4 and metal 5
    ("via4.1", 0.8, "via4 size"),
    ("via4.2", 0.8, "minimum via4 spacing"),
    ("via4.4", 0.19, "minimum met4 enclosure of via4"),
    ("m5.1", 1.6, "minimum met5 width"),
    ("m5.2", 1.6, "minimum met5 spacing"),
    ("m5.3", 0.31, "minimum met5 enclosure of via4"),
    ("m5.4", 4.0, "minimum met5 area in um2"),
)


# Layer heights and thicknesses (um) from the height lines of the kit's Magic
# technology file, and the extraction values (aF/um2 over area, aF/um of edge)
# of its default ngspice extraction style. A test reads both from the kit.
STACK = {
    "poly": (0.3262, 0.18),
    "li": (0.9361, 0.10),
    "met1": (1.3761, 0.36),
    "met3": (2.7861, 0.845),
    "met4": (4.0211, 0.845),
    "met5": (5.3711, 1.26),
}

OVERLAP_CAP = {
    ("met5", "poly"): (7.21, 39.91),
    ("met5", "li"): (8.03, 41.15),
    ("met4", "poly"): (10.01, 38.11),
    ("met4", "li"): (11.67, 39.71),
    ("met3", "poly"): (16.06, 43.53),
    ("met3", "li"): (20.79, 46.71),
    ("met5", "met4"): (68.33, 82.82),
    ("met5", "met3"): (19.63, 54.15),
    ("met4", "met3"): (84.03, 70.52),
}

# met5 over field oxide, aF/um2 of area and aF/um of perimeter
MET5_FIELD = (6.32, 38.85)

# fringe from a met4 edge up to met5 over it, aF/um
MET4_UNDER_MET5 = 46.98

# sidewall coupling of two met5 edges: capacitance / (spacing + offset), aF/um
MET5_SIDEWALL = (155.0, 0.5)

# relative permittivity taken for the oxide between the layers
OXIDE_PERMITTIVITY = 3.9

# sheet resistances (ohm/sq) of the extraction style, for the shield strips
SHEET_RESISTANCE = {"poly": 48.2, "li": 12.8}

EPSILON_0 = 8.854e-18  # F/um

# well sheet resistances (ohm/sq) from the resist lines of the ngspice extraction style in
# sky130A/libs.tech/magic/sky130A.tech: lines 4970 to 4972 for the typical variants, 5018 to 5020 for
# hrhc and hrlc, 5066 to 5068 for lrhc and lrlc; the p-well inside a deep n-well takes rpw, the kit's
# isolated p-well resistor, since the pwell line carries one value at every corner
WELL_SHEETS = {
    "dnwell": {"typical": 2200.0, "high": 2575.0, "low": 1825.0},
    "nwell": {"typical": 950.0, "high": 1350.0, "low": 550.0},
    "pwell": {"typical": 3050.0, "high": 3535.0, "low": 2565.0},
}


def rule(name):
    return RULES[name]


def value(name):
    return RULES[name].value


def snap(x):
    """Round to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 6)


def snap_down(x):
    return round(floor(round(x / GRID, 6)) * GRID, 6)


def on_grid(x):
    return abs(x / GRID - round(x / GRID)) < 1e-6
