import hdl21 as h

from kasp import tech
from kasp.primitives import pair as layout
from kasp.primitives.mos import finger_junction
from kasp.schematics.devices import fet


def cc_pair(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=1, kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(finger_width, length, fingers, dummies, rows)
    module = h.Module(name=name)
    for port in layout.PORTS:
        module.add(h.Inout(name=port))
    junction = finger_junction(finger_width, length)
    device = fet("nfet_01v8", finger_width, length, junction, fingers)
    for side in "AB":
        module.add(device(d=getattr(module, "D" + side), g=getattr(module, "G" + side),
                          s=module.S, b=module.VSS), name=f"m{side.lower()}")
    dummy = fet("nfet_01v8", finger_width, length, junction, 2 * dummies * rows)
    module.add(dummy(d=module.S, g=module.VSS, s=module.S, b=module.VSS), name="mdummy")
    return module
