from dataclasses import replace
from functools import lru_cache

from kasp import tech
from kasp.blocks.column import romcol
from kasp.blocks.preamp import preamp
from kasp.draw import DrawError
from kasp.params import ParameterError
from kasp.primitives.mirror import unit_counts
from kasp.sizing import Infeasible


def row_counts(sizes):
    """Row counts that hold the tail mirror's two-finger units in equal rows."""
    units = sum(unit_counts(sizes.tail_fingers, sizes.ratio, 1).values())
    return [rows for rows in range(1, units + 1) if units % rows == 0]


@lru_cache
def tail_rows(sizes, kit=tech.KIT):
    """Rows of the tail mirror that give the smallest preamplifier whose block
    and column both draw. Every row count keeps each device's centroid at the
    array's centre, so area alone decides."""
    tech.kit_root(kit)
    refusals = {}

    def refuse(rows, error):
        refusals.setdefault(str(error), []).append(rows)

    areas = []
    for rows in row_counts(sizes):
        try:
            box = preamp(replace(sizes, tail_rows=rows), kit).bbox()
        except (ParameterError, DrawError) as error:
            refuse(rows, error)
            continue
        areas.append((box.width() * box.height(), rows))
    for _, rows in sorted(areas):
        try:
            romcol(sizing=replace(sizes, tail_rows=rows), kit=kit)
        except (ParameterError, DrawError) as error:
            refuse(rows, f"the column: {error}")
            continue
        return rows
    reasons = "; ".join(f"{reason} (rows {', '.join(map(str, rows))})" for reason, rows in refusals.items())
    raise Infeasible(f"cannot be drawn: the preamplifier of {sizes.fingers} fingers with a {sizes.load_length:g} um "
                     f"load and a 1:{sizes.ratio} tail draws in no row count of its tail: {reasons}")
