import hdl21 as h

from kasp import tech
from kasp.primitives import resistors as layout
from kasp.schematics.devices import precision_resistor


def res_array(width=1.41, length=6.8, units=2, dummies=1, kit=tech.KIT, ratio=1):
    tech.kit_root(kit)
    name = layout.cell_name(width, length, units, dummies, ratio)
    module = h.Module(name=name)
    for port in layout.PORTS:
        module.add(h.Inout(name=port))
    unit = precision_resistor(width, length)
    nets = layout.unit_nets(layout.unit_pattern(units, ratio))
    for net in sorted({net for _, top, bottom in nets for net in (top, bottom)} - set(layout.PORTS)):
        module.add(h.Signal(name=net))
    counters = {"A": 0, "B": 0, "C": 0}
    for device, top, bottom in nets:
        index = counters[device]
        counters[device] += 1
        module.add(unit(p=getattr(module, top), n=getattr(module, bottom), b=module.VSS),
                   name=f"r{device.lower()}{index}")
    for index in range(2 * dummies):
        module.add(unit(p=module.VSS, n=module.VSS, b=module.VSS), name=f"rdummy{index}")
    return module
