import functools

from kasp import tech
from kasp.schematics.latch import inverter, ports, signals

# sizes are (finger width um, length um, fingers)
FIRST_N = (1.0, 0.15, 2)
FIRST_P = (2.0, 0.15, 2)
SECOND_N = (2.0, 0.15, 4)
SECOND_P = (4.0, 0.15, 4)


@functools.cache
def wl_driver(first_n=FIRST_N, first_p=FIRST_P, second_n=SECOND_N, second_p=SECOND_P, kit=tech.KIT):
    tech.kit_root(kit)
    module = ports("wl_driver", ["IN", "OUT", "VDD", "VSS"])
    signals(module, "mid")
    inverter(module, "first", first_n, first_p, module.IN, module.mid, kit)
    inverter(module, "second", second_n, second_p, module.mid, module.OUT, kit)
    return module
