from kasp import draw, tech
from kasp.draw import rect
from kasp.primitives.guard import guard_around
from kasp.params import ParameterError, nm
from kasp.primitives.mos import check_device, draw_row

PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
RING_GAP = {1: 1000, 2: 1500}
GATE_STRAP = 400
DRAIN_STRAP = 950
RING_CLEARANCE = 300


def unit_pattern(units, rows):
    """Device of each two-finger unit, row by row: ABBA in one row, or ABBA
    over its complement in two rows, so that both centroids coincide."""
    per_row = units // rows
    first = ["ABBA"[index % 4] for index in range(per_row)]
    if rows == 1:
        return [first]
    return [first, ["B" if unit == "A" else "A" for unit in first]]


def check(finger_width, length, fingers, dummies, rows, device="nfet_01v8"):
    width = nm(finger_width, "finger_width")
    gate_length = nm(length, "length")
    check_device(device, gate_length, width)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise ParameterError(
            f"fingers = {fingers!r} per device cannot be drawn as an exact common centroid; "
            "it must be a multiple of 4 (two-finger units in ABBA order)")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise ParameterError(f"dummies = {dummies!r} must be at least 1 at each end")
    if rows not in (1, 2):
        raise ParameterError(f"rows = {rows!r} must be 1 (ABBA) or 2 (ABBA over BAAB)")
    return width, gate_length


def cell_name(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=1):
    width, gate_length = check(finger_width, length, fingers, dummies, rows)
    return f"cc_pair_w{width}_l{gate_length}_f{fingers}_d{dummies}_r{rows}"


def row_nets(units, dummies):
    gates = ["VSS"] * dummies
    for unit in units:
        gates += ["G" + unit] * 2
    gates += ["VSS"] * dummies
    stripes = ["S"] * (dummies + 1)
    for unit in units:
        stripes += ["D" + unit, "S"]
    stripes += ["S"] * dummies
    return gates, stripes


def cc_pair(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=1, kit=tech.KIT):
    """Common-centroid nfet_01v8 pair with dummies, inside a p+ guard ring."""
    tech.kit_root(kit)
    width, gate_length = check(finger_width, length, fingers, dummies, rows)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name(finger_width, length, fingers, dummies, rows))

    # rows
    patterns = unit_pattern(fingers, rows)
    placed = []
    offset = 0
    for pattern in patterns:
        row_cell = layout.create_cell(f"{cell.name}_row{len(placed)}")
        gates, stripes = row_nets(pattern, dummies)
        row = draw_row(row_cell, gate_length, width, gates, stripes,
                       {"GA": ("top",), "GB": ("bottom",)},
                       {"DA": ("top",), "DB": ("bottom",), "S": ("top", "bottom")},
                       {"top": ["DA", "S"], "bottom": ["DB", "S"]},
                       dummy="VSS", reach=RING_GAP[rows])
        cell.insert(draw.kdb.CellInstArray(row_cell.cell_index(), draw.kdb.Trans(0, offset)))
        placed.append((row, offset))

        # the next row shares the outer source bus of this one
        offset -= row.width + 2 * _outer_bus_centre(row)

    first, first_y = placed[0]
    last, last_y = placed[-1]

    # straps joining the rows
    if rows == 2:
        _strap(cell, placed, "GA", "top", -GATE_STRAP, "met2")
        _strap(cell, placed, "DA", "top", -DRAIN_STRAP, "met3")
        _strap(cell, placed, "GB", "bottom", first.right + GATE_STRAP, "met2")
        _strap(cell, placed, "DB", "bottom", first.right + DRAIN_STRAP, "met3")

    # ring
    gap = RING_GAP[rows]
    ring = guard_around(cell, -gap, last_y + last.bottom - RING_CLEARANCE, first.right + gap,
                        first_y + first.top + RING_CLEARANCE)

    # pins
    draw.pin(cell, "met3", "DA", first.buses[("top", "DA")].moved(0, first_y))
    draw.pin(cell, "met3", "DB", last.buses[("bottom", "DB")].moved(0, last_y))
    draw.pin(cell, "met1", "GA", first.gate_buses[("top", "GA")].moved(0, first_y))
    draw.pin(cell, "met1", "GB", last.gate_buses[("bottom", "GB")].moved(0, last_y))
    draw.pin(cell, "met3", "S", first.buses[("top", "S")].moved(0, first_y))
    draw.pin(cell, "met1", "VSS", ring)
    cell.flatten(True)
    return cell


def _outer_bus_centre(row):
    box = row.buses[("bottom", "S")]
    return -(box.bottom + box.top) // 2


def _strap(cell, placed, net, side, x, metal):
    """Vertical strap at x joining the bus of a net in every row, with the
    buses extended out to it."""
    rule = tech.rule
    ys = []
    for row, offset in placed:
        if metal == "met2":
            bus = row.gate_buses[(side, net)].moved(0, offset)
        else:
            bus = row.buses[(side, net)].moved(0, offset)
        y = bus.center().y
        ys.append(y)
        lower = "met1" if metal == "met2" else "met3"
        rect(cell, lower, min(x, bus.left), bus.bottom, max(x, bus.right), bus.top)
        if metal == "met2":
            half = rule("via_size") // 2
            pad_x = half + rule("met1_via_end")
            pad_y = half + rule("met1_via_enclosure")
            rect(cell, "met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            rect(cell, "via", x - half, y - half, x + half, y + half)
    if metal == "met2":
        width = rule("via_size") + 2 * rule("met2_via_enclosure")
        end = rule("via_size") // 2 + rule("met2_via_end")
    else:
        width = rule("met3_width")
        end = placed[0][0].buses[(side, net)].height() // 2
    draw.strap(cell, metal, (x, min(ys) - end), (x, max(ys) + end), width)
