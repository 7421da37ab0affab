"""Resistance of the tank straps of slant_vco_core, taken from the drawn layout.

Magic's resistance extraction stops on the varactors, so these resistors
stand in for it in the merged netlist. The spiral lead lands on the tank
capacitor's top plate, so only the bank's and the pair's currents cross a
strap. Every value is at the kit's high sheet and via resistance, the
corner that costs the most swing.
"""

import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from slant.layout.core import vco_core
from slant.layout.draw import new_layout
from slant.layout.spiral import box_region
from slant.tech import LAYERS

TANK_NETS = ("OUTP", "OUTN")
METAL = {"met1": "sky130_fd_pr__res_generic_m1", "met2": "sky130_fd_pr__res_generic_m2",
         "met3": "sky130_fd_pr__res_generic_m3", "met4": "sky130_fd_pr__res_generic_m4"}
VIA = {"via1": ("rcvia", "rvia"), "via2": ("rcvia2", "rvia2"), "via3": ("rcvia3", "rvia3")}
VIA_BELOW = {"met2": "via1", "met3": "via2", "met4": "via3"}
STACK_METALS = ("met1", "met2", "met3", "met4")


class WiringError(RuntimeError):
    """The kit's resistor values or the core's layout could not be read."""


@dataclass(frozen=True)
class Resistor:
    name: str
    start: str
    end: str
    ohms: float
    tc1: float
    tc2: float

    def line(self):
        return f"{self.name} {self.start} {self.end} {self.ohms:.6g} tc1={self.tc1:.6g} tc2={self.tc2:.6g}"


@dataclass(frozen=True)
class Material:
    ohms: float           # per square, or per cut
    tc1: float
    tc2: float
    narrowing: float = 0.0    # um taken off a drawn width


def _parameters(path):
    text = Path(path).read_text()
    return {name: expression.strip("{}\"'") for name, expression in
            re.findall(r"^[.+]\s*(?:param\s+)?(\w+)\s*=\s*(\{[^}]*\}|\S+)", text, re.M)}


def _value(expression):
    """A kit parameter expression at corner_factor = 1, without its Monte Carlo term."""
    base = expression.split("+ process_mc_factor")[0].replace("corner_factor", "1").replace("u", "e-6")
    if not re.fullmatch(r"[-+*/().\deE\s]+", base):
        raise WiringError(f"cannot read the kit expression {expression!r}")
    return float(eval(base, {"__builtins__": {}}))


def materials(root=None):
    """Sheet and via resistance of each layer at the kit's high corner, with its coefficients."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    high, models = root / "parameters_res_high.spice", root / "models_resistors.spice"
    for path in (high, models):
        if not path.is_file():
            raise WiringError(f"no kit file {path}")
    values, coefficients = _parameters(high), _parameters(models)
    found = {}
    try:
        for layer, model in METAL.items():
            # the kit's dw is -sw_mN_dw/2 - mN_dw/2 on each side
            short = f"m{layer[-1]}_dw"
            side = -_value(values[f"sw_{short}"]) / 2 - _value(coefficients[short]) / 2
            found[layer] = Material(_value(values[f"sw_{model}_rs"]), _value(coefficients[f"tc1{model}"]),
                                    _value(coefficients[f"tc2{model}"]), 2 * side * 1e6)
        for layer, (name, tc) in VIA.items():
            found[layer] = Material(_value(values[f"sw_{name}"]), _value(coefficients[f"tc1{tc}"]),
                                    _value(coefficients[f"tc2{tc}"]))
    except KeyError as error:
        raise WiringError(f"the kit defines no {error.args[0]}") from None
    return found


def _cuts(cell, layer, box):
    index = cell.layout().layer(*LAYERS[layer])
    return (db.Region(cell.begin_shapes_rec(index)) & box_region(box)).count()


class Chain:
    """Resistors in series from one node to the next, named after the net."""

    def __init__(self, net, kind, materials, start):
        self.net, self.kind, self.materials = net, kind, materials
        self.node = start
        self.resistors = []

    def _add(self, ohms, tc1, tc2, last):
        index = len(self.resistors) + 1
        end = f"{self.net}__{self.kind}" if last else f"{self.net}__{self.kind}{index}"
        self.resistors.append(Resistor(f"Rw{self.net.lower()}_{self.kind}{index}", self.node, end, ohms, tc1, tc2))
        self.node = end

    def metal(self, layers, length, width, last=False):
        """A run of length um and drawn width um on the given metals in parallel."""
        conductance = 0.0
        for layer in layers:
            material = self.materials[layer]
            conductance += (width - material.narrowing) / material.ohms
        top = self.materials[layers[-1]]
        self._add(abs(length) / conductance, top.tc1, top.tc2, last)

    def stack(self, cell, box, top, bottom):
        """The cuts of a via stack from `top` down to `bottom` over box, each level's cuts in parallel."""
        for metal in reversed(STACK_METALS[STACK_METALS.index(bottom) + 1:STACK_METALS.index(top) + 1]):
            via = VIA_BELOW[metal]
            cuts = _cuts(cell, via, box)
            if not cuts:
                raise WiringError(f"{self.net}: no {via} cut in the stack at {box}")
            material = self.materials[via]
            self._add(material.ohms / cuts, material.tc1, material.tc2, False)


def tank_resistors(materials_by_layer=None):
    """The resistors of both tank nodes: pin to junction, junction to bank, junction to pair."""
    materials_by_layer = materials_by_layer or materials()
    top, plan = vco_core(new_layout())
    resistors = []
    for net in TANK_NETS:
        if net not in plan.tank:
            raise WiringError(f"the core's plan has no strap for {net}")
        parts = plan.tank[net]
        plate, strap, spine, stack, reach, bus = (parts[name] for name in
                                                  ("plate", "strap", "spine", "stack", "reach", "bus"))
        width = strap.x1 - strap.x0
        band_top = plate.y1 - width / 2
        band_spine = spine.y0 + width / 2
        near_spine = spine.x1 if spine.x1 < strap.x0 else spine.x0
        far = reach.x0 if reach.x0 < bus.x0 else reach.x1
        near_bus = bus.x0 if bus.x0 > strap.x1 else bus.x1

        # pin on the plate to the strap, and down to the bank's junction
        trunk = Chain(net, "strap", materials_by_layer, net)
        trunk.metal(["met4"], plate.y1 - width - plate.cy, plate.x1 - plate.x0)
        trunk.metal(["met4"], strap.cx - plate.cx, width)
        trunk.metal(["met4"], band_top - band_spine, width, last=True)

        # junction to the bank's spine, its stack down to met1, and the spine as a line loaded along its length
        bank = Chain(net, "bank", materials_by_layer, trunk.node)
        bank.metal(["met4"], strap.cx - near_spine, width)
        bank.stack(top.cell, spine, "met4", "met1")
        bank.metal(STACK_METALS, (spine.y1 - spine.y0) / 3, spine.x1 - spine.x0, last=True)

        # junction down to the pair's band, its stack to met2, and the stacked band and reach to the drain bus
        pair = Chain(net, "pair", materials_by_layer, trunk.node)
        pair.metal(["met4"], band_spine - stack.cy, width)
        pair.stack(top.cell, stack, "met4", "met2")
        pair.metal(STACK_METALS[1:], strap.cx - far, stack.y1 - stack.y0)
        pair.metal(parts["reach_metals"], far - near_bus, reach.y1 - reach.y0, last=True)

        resistors += trunk.resistors + bank.resistors + pair.resistors
    return resistors


def placed(instances, resistors):
    """The merged instances with each bank's gates and the pair's terminals moved to the ends of their straps."""
    ends = {resistor.end for resistor in resistors}
    moved = []
    for instance in instances:
        if instance.model.endswith("cap_var_lvt"):
            nets = list(instance.nets)
            nets[0] = f"{nets[0]}__bank" if nets[0] in TANK_NETS else nets[0]
        elif instance.model.endswith("nfet_01v8_lvt"):
            nets = [f"{net}__pair" if net in TANK_NETS else net for net in instance.nets]
        else:
            nets = list(instance.nets)
        missing = [net for net in nets if "__" in net and net not in ends]
        if missing:
            raise WiringError(f"{instance.name}: no strap ends at {', '.join(missing)}")
        moved.append(replace(instance, nets=tuple(nets)))
    return moved


def path_ohms(resistors, start, end, temperature=27.0):
    """Series resistance from node start to node end along the chain, at temperature in C (ngspice's 27 C base)."""
    following = {resistor.start: [] for resistor in resistors}
    for resistor in resistors:
        following[resistor.start].append(resistor)
    step = temperature - 27.0

    def walk(node):
        if node == end:
            return 0.0
        for resistor in following.get(node, []):
            rest = walk(resistor.end)
            if rest is not None:
                return resistor.ohms * (1 + resistor.tc1 * step + resistor.tc2 * step ** 2) + rest
        return None

    found = walk(start)
    if found is None:
        raise WiringError(f"no strap runs from {start} to {end}")
    return found


def main():
    resistors = tank_resistors()
    print("net   path         27 C     125 C   (ohm, at the kit's high sheet and via resistance)")
    for net in TANK_NETS:
        for kind in ("bank", "pair"):
            cold, hot = (path_ohms(resistors, net, f"{net}__{kind}", temperature) for temperature in (27, 125))
            print(f"{net}  pin to {kind}  {cold:7.3f}  {hot:7.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
