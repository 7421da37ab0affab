"""Hdl21 modules of the primitives, at the same sizes as their layouts."""

import hdl21 as h
from vlsirtools import SpiceType

from slant.sizes import BankSizes, MimSizes, MirrorSizes, PairSizes


@h.paramclass
class DeviceSize:
    w = h.Param(dtype=float, desc="width of one finger in um")
    l = h.Param(dtype=float, desc="length in um")


def kit_device(name, ports, desc):
    return h.ExternalModule(
        domain="sky130",
        name=f"sky130_fd_pr__{name}",
        desc=desc,
        port_list=[h.Port(name=port) for port in ports],
        paramtype=DeviceSize,
        spicetype=SpiceType.SUBCKT,
    )


nfet_01v8_lvt = kit_device("nfet_01v8_lvt", ("d", "g", "s", "b"), "kit nfet_01v8_lvt")
pfet_01v8_lvt = kit_device("pfet_01v8_lvt", ("d", "g", "s", "b"), "kit pfet_01v8_lvt")
cap_mim_m3_1 = kit_device("cap_mim_m3_1", ("c0", "c1"), "kit cap_mim_m3_1, top plate c0, met3 bottom plate c1")
cap_var_lvt = kit_device("cap_var_lvt", ("c0", "c1", "b"), "kit cap_var_lvt, gate c0, well c1, substrate b")
cap_var_hvt = kit_device("cap_var_hvt", ("c0", "c1", "b"), "kit cap_var_hvt, gate c0, well c1, substrate b")
VARACTORS = {"lvt": cap_var_lvt, "hvt": cap_var_hvt}


def cross_coupled_pair(sizes: PairSizes, name="slant_pair"):
    """Device A drains to OUTP with its gate on OUTN, device B the reverse.

    Each finger is its own instance, as the layout draws it. The shorted
    dummies carry no current and are left out. The NMOS pair has its sources
    and bodies on VSS. The PMOS pair has its sources on VS and its well on VDD.
    """
    module = h.Module(name=name)
    module.OUTP = h.Port()
    module.OUTN = h.Port()
    if sizes.kind == "p":
        module.VS = h.Port()
        module.VDD = h.Port()
        device, source, body = pfet_01v8_lvt, module.VS, module.VDD
    else:
        module.VSS = h.Port()
        device, source, body = nfet_01v8_lvt, module.VSS, module.VSS
    finger = device(DeviceSize(w=sizes.finger_width, l=sizes.length))
    module.a = sizes.fingers * finger(d=module.OUTP, g=module.OUTN, s=source, b=body)
    module.b = sizes.fingers * finger(d=module.OUTN, g=module.OUTP, s=source, b=body)
    return module


def varactor_bank(sizes: BankSizes, name="slant_varbank"):
    """Every gate on C0, the well on C1, the well's substrate on VSS."""
    module = h.Module(name=name)
    module.C0 = h.Port()
    module.C1 = h.Port()
    module.VSS = h.Port()
    finger = VARACTORS[sizes.flavour](DeviceSize(w=sizes.finger_width, l=sizes.length))
    module.v = sizes.fingers * finger(c0=module.C0, c1=module.C1, b=module.VSS)
    return module


def current_mirror(sizes: MirrorSizes, name="slant_mirror"):
    """The diode on IREF and the source on OUT, both with sources and wells on VDD.

    The shorted dummies at the row ends carry no current and are left out.
    """
    module = h.Module(name=name)
    module.VDD = h.Port()
    module.IREF = h.Port()
    module.OUT = h.Port()
    finger = pfet_01v8_lvt(DeviceSize(w=sizes.finger_width, l=sizes.length))
    module.d = sizes.diode_fingers * finger(d=module.IREF, g=module.IREF, s=module.VDD, b=module.VDD)
    module.s = sizes.diode_fingers * sizes.ratio * finger(d=module.OUT, g=module.IREF, s=module.VDD, b=module.VDD)
    return module


def mim_capacitor(sizes: MimSizes, name="slant_mim"):
    module = h.Module(name=name)
    module.TOP = h.Port()
    module.BOT = h.Port()
    module.c = cap_mim_m3_1(DeviceSize(w=sizes.width, l=sizes.length))(c0=module.TOP, c1=module.BOT)
    return module
