import functools
from pathlib import Path

import hdl21 as h

from kasp import tech
from kasp.blocks import rom_array as layout
from kasp.blocks.romcol import CELL_LENGTH, CELL_WIDTH, ROW_PITCH
from kasp.romcode import CODE
from kasp.schematics.devices import nfet


def rom_array(bit=0, code=CODE, row_pitch=ROW_PITCH, kit=tech.KIT):
    return _twin(bit, str(Path(code).resolve()), row_pitch, kit)


@functools.cache
def _twin(bit, code, row_pitch, kit):
    """The array's cells as the layout extracts them: a stored 1 keeps its drain
    as a floating net of its own."""
    tech.kit_root(kit)
    module = h.Module(name=layout.cell_name(bit, code, row_pitch))
    for port in layout.PORTS:
        module.add(h.Inout(name=port))
    cell = nfet(CELL_WIDTH, CELL_LENGTH, layout.cell_junction())
    for word, value in enumerate(layout.stored(bit, code)):
        row = getattr(module, f"R{word}")
        drain = module.add(h.Signal(name=f"open{word}")) if value else module.BL
        module.add(cell(d=drain, g=row, s=module.VSS, b=module.VSS), name=f"cell{word}")
        module.add(cell(d=module.REF, g=row, s=module.VSS, b=module.VSS), name=f"refcell{word}")
    return module
