import hdl21 as h

from kasp import tech
from kasp.primitives import mos as layout
from kasp.schematics.devices import fet


def ports(device="nfet_01v8"):
    return ["D", "G", "S", layout.FLAVOUR[device][2]]


def mos(finger_width=1.0, length=0.5, fingers=4, device="nfet_01v8", kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(finger_width, length, fingers, device)
    module = h.Module(name=name)
    for port in ports(device):
        module.add(h.Inout(name=port))
    rail = getattr(module, ports(device)[-1])
    unit = fet(device, finger_width, length, layout.finger_junction(finger_width, length), fingers)
    module.add(unit(d=module.D, g=module.G, s=module.S, b=rail), name="m0")
    return module
