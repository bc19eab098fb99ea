import hdl21 as h

from kasp import tech
from kasp.primitives import mos as layout
from kasp.schematics.pair import nfet

PORTS = ["D", "G", "S", "VSS"]


def mos(finger_width=1.0, length=0.5, fingers=4, device="nfet_01v8", kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(finger_width, length, fingers, device)
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Inout(name=port))
    device = nfet(finger_width, length, layout.finger_junction(finger_width, length))
    for index in range(fingers):
        module.add(device(d=module.D, g=module.G, s=module.S, b=module.VSS), name=f"m{index}")
    return module
