from kasp import draw, tech
from kasp.draw import rect
from kasp.params import ParameterError, count, nm
from kasp.primitives.resistors import unit_pattern

PORTS = ["CA", "CB", "BOT"]
BUS_WIDTH = 500
TIE_BAND = 1000


def check(size, units, rows):
    side = nm(size, "size")
    if side < tech.rule("capm_width"):
        raise ParameterError(f"size = {size} um is below the kit's narrowest MIM of "
                             f"{tech.rule('capm_width') / 1000} um")
    count(units, "units", 2)
    count(rows, "rows", 1)
    if units % rows or (units // rows) % 2:
        raise ParameterError(f"units = {units} in rows = {rows} cannot be drawn as a common centroid; "
                             "the columns of each capacitor (units / rows) must be an even count")
    return side


def cell_name(size=5.0, units=4, rows=2):
    side = check(size, units, rows)
    return f"cap_array_s{side}_u{units}_r{rows}"


def plate_inset():
    """Distance from a MIM's edge in to the edge of its met4 top plate."""
    return tech.rule("capm_via3_enclosure") - tech.rule("met4_via3_enclosure")


def unit_gap():
    """Gap between MIM units, wide enough for a met4 bus between two plates."""
    gap = BUS_WIDTH + 2 * tech.rule("met4_huge_space") - 2 * plate_inset()
    return tech.snap(max(gap, tech.rule("capm_space")))


def _unit(cell, x, y, side, tie=None):
    """MIM of one unit with its via3 array; returns the met4 top plate.

    A dummy gets its via3 and met4 only in a band along the edge where it is
    tied, so that no met4 on the bottom-plate net runs beside the straps of
    the outer columns and the buses, which would add to one capacitor only."""
    rule = tech.rule
    rect(cell, "capm", x, y, x + side, y + side)
    inset = rule("capm_via3_enclosure")
    x1, y1, x2, y2 = x + inset, y + inset, x + side - inset, y + side - inset
    band = min(TIE_BAND, side - 2 * inset)
    if tie == "up":
        y1 = y2 - band
    elif tie == "down":
        y2 = y1 + band
    elif tie == "right":
        x1 = x2 - band
    elif tie == "left":
        x2 = x1 + band
    draw.cuts(cell, "via3", x1, y1, x2, y2, rule("via3_size"), rule("via3_space"))
    edge = rule("met4_via3_enclosure")
    return rect(cell, "met4", x1 - edge, y1 - edge, x2 + edge, y2 + edge)


def _tie(cell, plate, unit, direction):
    """Top plate of a dummy tied to the bottom plate through via3 just outside its MIM."""
    rule = tech.rule
    size = rule("via3_size")
    start = rule("capm_via3_space")
    if direction in ("up", "down"):
        sign = 1 if direction == "up" else -1
        base = unit.top if sign > 0 else unit.bottom
        y1, y2 = base + sign * start, base + sign * (start + size)
        inset = rule("met4_via3_enclosure")
        draw.cuts(cell, "via3", plate.left + inset, min(y1, y2), plate.right - inset, max(y1, y2), size,
                  rule("via3_space"))
        reach = base + sign * (start + size + rule("met4_via3_enclosure"))
        rect(cell, "met4", plate.left, plate.top if sign > 0 else plate.bottom, plate.right, reach)
    else:
        sign = 1 if direction == "right" else -1
        base = unit.right if sign > 0 else unit.left
        x1, x2 = base + sign * start, base + sign * (start + size)
        inset = rule("met4_via3_enclosure")
        draw.cuts(cell, "via3", min(x1, x2), plate.bottom + inset, max(x1, x2), plate.top - inset, size,
                  rule("via3_space"))
        reach = base + sign * (start + size + rule("met4_via3_enclosure"))
        rect(cell, "met4", plate.right if sign > 0 else plate.left, plate.bottom, reach, plate.top)


def cap_array(size=5.0, units=4, rows=2, kit=tech.KIT):
    """Two matched cap_mim_m3_1 capacitors on a shared bottom plate, their
    units in a common-centroid grid of columns inside a ring of dummy units
    whose top plates are tied to the bottom plate."""
    tech.kit_root(kit)
    side = check(size, units, rows)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name(size, units, rows))
    rule = tech.rule
    columns = ["D"] + unit_pattern(units // rows) + ["D"]
    pitch = side + unit_gap()
    height = rows + 2
    plates = {}

    # units
    for column, device in enumerate(columns):
        for row in range(height):
            x, y = column * pitch, row * pitch
            direction = None
            if row == height - 1:
                direction = "up"
            elif row == 0:
                direction = "down"
            elif device == "D":
                direction = "left" if column == 0 else "right"
            plate = _unit(cell, x, y, side, direction)
            plates[(column, row)] = (plate, draw.kdb.Box(x, y, x + side, y + side))
            if direction:
                _tie(cell, plate, plates[(column, row)][1], direction)

    # column straps and the buses between the active units and the dummy rows
    buses = {}
    for device, row in (("A", height - 1), ("B", 1)):
        centre = row * pitch - unit_gap() // 2
        left = plates[(0, 1)][1].left + plate_inset()
        right = plates[(len(columns) - 1, 1)][1].right - plate_inset()
        buses[device] = rect(cell, "met4", left, centre - BUS_WIDTH // 2, right, centre + BUS_WIDTH // 2)
    for column, device in enumerate(columns):
        if device == "D":
            continue
        low = plates[(column, 1)][0]
        high = plates[(column, height - 2)][0]
        bus = buses[device]
        bottom = min(low.bottom, bus.bottom)
        top = max(high.top, bus.top)
        rect(cell, "met4", low.left, bottom, low.right, top)

    # shared bottom plate
    grow = rule("capm_via3_space") + rule("via3_size") + rule("met3_via3_end")
    corner = plates[(len(columns) - 1, height - 1)][1]
    plate = rect(cell, "met3", -grow, -grow, corner.right + grow, corner.top + grow)

    # pins
    draw.pin(cell, "met4", "CA", buses["A"])
    draw.pin(cell, "met4", "CB", buses["B"])
    draw.pin(cell, "met3", "BOT", draw.kdb.Box(plate.left, plate.bottom, plate.left + side, plate.bottom + grow))
    return cell
