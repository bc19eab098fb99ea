import hdl21 as h

from kasp import tech
from kasp.primitives import guard as layout


def guard(inner_width=10.0, inner_height=10.0, kind="p", kit=tech.KIT):
    """The ring alone holds no device: one port, its tap net."""
    tech.kit_root(kit)
    module = h.Module(name=layout.cell_name(inner_width, inner_height, kind))
    module.add(h.Inout(name=layout.KINDS[kind][1]))
    return module
