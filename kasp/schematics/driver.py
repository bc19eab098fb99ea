import functools

from kasp import tech
from kasp.blocks.romcol import FIRST_N, FIRST_P, SECOND_N, SECOND_P
from kasp.schematics.latch import inverter, ports, signals


@functools.cache
def wl_driver(first_n=FIRST_N, first_p=FIRST_P, second_n=SECOND_N, second_p=SECOND_P, kit=tech.KIT):
    tech.kit_root(kit)
    module = ports("wl_driver", ["IN", "OUT", "VDD", "VSS"])
    signals(module, "mid")
    inverter(module, "first", first_n, first_p, module.IN, module.mid, kit)
    inverter(module, "second", second_n, second_p, module.mid, module.OUT, kit)
    return module
