import hdl21 as h

from kasp import tech
from kasp.primitives import pair as layout
from kasp.primitives.mos import finger_junction
from kasp.schematics.devices import nfet


def cc_pair(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=1, kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(finger_width, length, fingers, dummies, rows)
    module = h.Module(name=name)
    for port in layout.PORTS:
        module.add(h.Inout(name=port))
    device = nfet(finger_width, length, finger_junction(finger_width, length))
    for side in "AB":
        for index in range(fingers):
            module.add(device(d=getattr(module, "D" + side), g=getattr(module, "G" + side),
                              s=module.S, b=module.VSS), name=f"m{side.lower()}{index}")
    for index in range(2 * dummies * rows):
        module.add(device(d=module.S, g=module.VSS, s=module.S, b=module.VSS), name=f"mdummy{index}")
    return module
