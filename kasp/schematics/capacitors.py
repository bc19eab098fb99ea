import hdl21 as h

from kasp import tech
from kasp.primitives import capacitors as layout
from kasp.primitives.resistors import unit_pattern
from kasp.schematics.devices import mim


def cap_array(size=5.0, units=4, rows=2, kit=tech.KIT):
    tech.kit_root(kit)
    name = layout.cell_name(size, units, rows)
    module = h.Module(name=name)
    for port in layout.PORTS:
        module.add(h.Inout(name=port))
    unit = mim(size)
    columns = unit_pattern(units // rows)
    for device in "AB":
        for index in range(units):
            module.add(unit(p=getattr(module, "C" + device), n=module.BOT), name=f"c{device.lower()}{index}")
    dummies = 2 * (len(columns) + 2) + 2 * rows
    for index in range(dummies):
        module.add(unit(p=module.BOT, n=module.BOT), name=f"cdummy{index}")
    return module
