import hdl21 as h

from kasp import tech
from kasp.primitives import mirror as layout
from kasp.primitives.mos import finger_junction
from kasp.schematics.devices import fet


def mirror(device="nfet_01v8", finger_width=2.0, length=1.0, fingers=2, ratio=10, outputs=1,
           dummies=2, rows=1, kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(device, finger_width, length, fingers, ratio, outputs, dummies, rows)
    module = h.Module(name=name)
    ports = layout.ports(device, outputs)
    for port in ports:
        module.add(h.Inout(name=port))
    rail = getattr(module, ports[-1])
    junction = finger_junction(finger_width, length)
    for drain, units in layout.unit_counts(fingers, ratio, outputs).items():
        unit = fet(device, finger_width, length, junction, 2 * units)
        module.add(unit(d=getattr(module, drain), g=module.IN, s=rail, b=rail), name=f"m{drain.lower()}")
    unit = fet(device, finger_width, length, junction, 2 * dummies * rows)
    module.add(unit(d=rail, g=rail, s=rail, b=rail), name="mdummy")
    return module
