from kasp import draw, tech
from kasp.draw import rect
from kasp.params import ParameterError, count, nm
from kasp.primitives.guard import guard_around, ring_width
from kasp.primitives.mos import FLAVOUR, check_device, draw_row

MAX_RATIO = 16
RING_GAP = 1000
RING_CLEARANCE = 300
STACK_X = 600
STACK_REACH = 200
STRAP_PITCH = 600


def ports(device="nfet_01v8", outputs=1):
    return ["IN"] + output_names(outputs) + [FLAVOUR[device][2]]


def output_names(outputs):
    return ["OUT"] if outputs == 1 else [f"OUT{index}" for index in range(1, outputs + 1)]


def check(device, finger_width, length, fingers, ratio, outputs, dummies, rows=1):
    width = nm(finger_width, "finger_width")
    gate_length = nm(length, "length")
    check_device(device, gate_length, width)
    count(fingers, "fingers", 2)
    if fingers % 2:
        raise ParameterError(f"fingers = {fingers} of the reference must be even (two-finger units "
                             "that share a drain)")
    count(ratio, "ratio", 1)
    if ratio > MAX_RATIO:
        raise ParameterError(f"ratio = {ratio} is beyond the largest drawn ratio of 1:{MAX_RATIO}")
    count(outputs, "outputs", 1)
    count(dummies, "dummies", 1)
    odd = [name for name, units in unit_counts(fingers, ratio, outputs).items() if units % 2]
    if len(odd) > 1:
        raise ParameterError(f"fingers = {fingers} at ratio = {ratio} leaves {len(odd)} devices with an odd "
                             "count of units, so they cannot share one centroid; double the fingers")
    count(rows, "rows", 1)
    units = sum(unit_counts(fingers, ratio, outputs).values())
    if units % rows:
        raise ParameterError(f"rows = {rows} cannot hold the {units} two-finger units of fingers = {fingers} "
                             f"at ratio = {ratio} and outputs = {outputs} in equal rows; choose a divisor of "
                             f"{units}")
    return width, gate_length


def unit_counts(fingers, ratio, outputs):
    counts = {"IN": fingers // 2}
    for name in output_names(outputs):
        counts[name] = ratio * fingers // 2
    return counts


def spread(shares):
    """Names in an order that spreads each one evenly, given how many places each takes."""
    size = sum(shares.values())
    places = []
    for rank, (name, share) in enumerate(shares.items()):
        places += [((index + 0.5) * size / share, rank, name) for index in range(share)]
    return [name for _, _, name in sorted(places)]


def unit_order(fingers, ratio, outputs):
    """Device of each two-finger unit along the row: one half with every
    device spread evenly, the odd unit (if any) in the middle, then the half
    mirrored, so that every centroid sits at the middle of the row."""
    counts = unit_counts(fingers, ratio, outputs)
    half = spread({name: units // 2 for name, units in counts.items()})
    middle = [name for name in counts if counts[name] % 2]
    return half + middle + half[::-1]


def unit_grid(fingers, ratio, outputs, rows):
    """Device of each two-finger unit, row by row from the top. Every unit
    has its twin at the point image through the centre of the array, so
    every centroid sits at the centre; the reference takes the places
    nearest the centre and the outputs share the rest evenly."""
    counts = unit_counts(fingers, ratio, outputs)
    total = sum(counts.values())
    columns = total // rows
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(index):
        row, column = divmod(index, columns)
        return (row - middle[0]) ** 2 + (column - middle[1]) ** 2

    # the index i and total - 1 - i are point images of each other
    places = [None] * total
    for name in counts:
        if counts[name] % 2:
            places[total // 2] = name
    free = sorted(range(total // 2), key=lambda index: (distance(index), index))
    reference = free[:counts["IN"] // 2]
    rest = sorted(free[counts["IN"] // 2:])
    names = ["IN"] * len(reference) + spread({name: counts[name] // 2 for name in output_names(outputs)})
    for index, name in zip(reference + rest, names):
        places[index] = places[total - 1 - index] = name
    return [places[row * columns:(row + 1) * columns] for row in range(rows)]


def cell_name(device="nfet_01v8", finger_width=2.0, length=1.0, fingers=2, ratio=10, outputs=1,
              dummies=2, rows=1):
    width, gate_length = check(device, finger_width, length, fingers, ratio, outputs, dummies, rows)
    name = (f"mirror_{device.split('_')[0]}_w{width}_l{gate_length}_f{fingers}_n{ratio}"
            f"_o{outputs}_d{dummies}")
    return name if rows == 1 else f"{name}_r{rows}"


def row_nets(order, dummies, rail):
    gates = [rail] * dummies
    stripes = [rail] * (dummies + 1)
    for name in order:
        gates += ["IN"] * 2
        stripes += [name, rail]
    gates += [rail] * dummies
    stripes += [rail] * dummies
    return gates, stripes


def _stack(cell, x, y, lower, upper):
    """Vias from one metal to another, centred on a point."""
    rule = tech.rule
    steps = [("met1", "via", "met2"), ("met2", "via2", "met3")]
    metals = ["met1", "met2", "met3"]
    for below, cut, above in steps[metals.index(lower):metals.index(upper)]:
        size = rule(cut + "_size")
        half = size // 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        for metal in (below, above):
            if metal == "met3":
                edge, end = rule("met3_via2_enclosure"), rule("met3_via2_enclosure")
            elif metal == "met2" and cut == "via2":
                edge, end = rule("met2_via2_enclosure"), rule("met2_via2_end")
            elif metal == "met2":
                edge, end = rule("met2_via_enclosure"), rule("met2_via_end")
            else:
                edge, end = rule("met1_via_enclosure"), rule("met1_via_end")
            grow = tech.snap(max(edge, end))
            rect(cell, metal, x - half - grow, y - half - grow, x + half + grow, y + half + grow)


def mirror(device="nfet_01v8", finger_width=2.0, length=1.0, fingers=2, ratio=10, outputs=1,
           dummies=2, rows=1, kit=tech.KIT):
    """Current mirror 1:ratio with a diode-connected reference and interleaved
    outputs on shared diffusion, in one row or in rows of equal length with
    dummies at both ends of each, sources on the rail and the whole inside
    the guard ring of the device type."""
    tech.kit_root(kit)
    width, gate_length = check(device, finger_width, length, fingers, ratio, outputs, dummies, rows)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name(device, finger_width, length, fingers, ratio, outputs, dummies,
                                        rows))
    if rows == 1:
        _one_row(cell, device, width, gate_length, fingers, ratio, outputs, dummies)
    else:
        _rows(cell, device, width, gate_length, fingers, ratio, outputs, dummies, rows)
    return cell


def _one_row(cell, device, width, gate_length, fingers, ratio, outputs, dummies):
    implant, kind, rail = FLAVOUR[device]
    outs = output_names(outputs)

    # row
    order = unit_order(fingers, ratio, outputs)
    gates, stripes = row_nets(order, dummies, rail)
    split = (len(outs) + 1) // 2
    bus_order = {"top": ["IN"] + outs[:split], "bottom": [rail] + outs[split:]}
    sides = {net: (side,) for side, nets in bus_order.items() for net in nets}
    row = draw_row(cell, gate_length, width, gates, stripes, {"IN": ("top",)}, sides, bus_order,
                   dummy=rail, reach=RING_GAP, implant=implant)

    # diode: the gate bar out past the dummies, up to the reference bus
    bar = row.gate_buses[("top", "IN")]
    bus = row.buses[("top", "IN")]
    y = bar.center().y
    rect(cell, "met1", -STACK_X - STACK_REACH, bar.bottom, bar.left, bar.top)
    _stack(cell, -STACK_X, y, "met1", "met2")
    _stack(cell, -STACK_X, bus.center().y, "met2", "met3")
    pad = tech.rule("via2_size") + 2 * tech.snap(tech.rule("met2_via2_end"))
    draw.strap(cell, "met2", (-STACK_X, y - pad // 2), (-STACK_X, bus.center().y + pad // 2), pad)
    rect(cell, "met3", -STACK_X - STACK_REACH, bus.bottom, bus.left, bus.top)

    # sources to the ring at both ends of the rail bus
    source = row.buses[("bottom", rail)]
    y = source.center().y
    for x, edge in ((-STACK_X, source.left), (row.right + STACK_X, source.right)):
        _stack(cell, x, y, "met1", "met3")
        rect(cell, "met3", min(x, edge), source.bottom, max(x, edge), source.top)
        ring_edge = -RING_GAP if x < 0 else row.right + RING_GAP
        rect(cell, "met1", min(x, ring_edge), y - STACK_REACH, max(x, ring_edge), y + STACK_REACH)

    # ring and pins
    ring = guard_around(cell, -RING_GAP, row.bottom - RING_CLEARANCE, row.right + RING_GAP,
                        row.top + RING_CLEARANCE, kind)
    for side, nets in bus_order.items():
        for net in nets:
            if net != rail:
                draw.pin(cell, "met3", net, row.buses[(side, net)])
    draw.pin(cell, "met1", rail, ring)


def _rows(cell, device, width, gate_length, fingers, ratio, outputs, dummies, rows):
    implant, kind, rail = FLAVOUR[device]
    outs = output_names(outputs)
    layout = cell.layout()

    # the left end holds the diode strap, the right end one strap an output, and
    # the rail stacks sit beyond them at both ends so that the ring can stay clear
    rail_x = STACK_X + outputs * STRAP_PITCH
    gap = rail_x + RING_GAP - STACK_X

    # rows, drawn alike and stacked at one pitch so that the centroids also meet in y
    drawn = []
    for index, order in enumerate(unit_grid(fingers, ratio, outputs, rows)):
        row_cell = layout.create_cell(f"{cell.name}_row{index}")
        gates, stripes = row_nets(order, dummies, rail)
        top = [net for net in ["IN"] + outs if net in order]
        bus_order = {"top": top, "bottom": [rail]}
        sides = {net: (side,) for side, nets in bus_order.items() for net in nets}
        row = draw_row(row_cell, gate_length, width, gates, stripes, {"IN": ("top",)}, sides, bus_order,
                       dummy=rail, reach=gap, implant=implant)
        drawn.append((row, row_cell, top))
    pitch = max(row.top for row, _, _ in drawn) - drawn[0][0].bottom + tech.rule("met3_space")
    placed = []
    for index, (row, row_cell, top) in enumerate(drawn):
        offset = -index * pitch
        cell.insert(draw.kdb.CellInstArray(row_cell.cell_index(), draw.kdb.Trans(0, offset)))
        placed.append((row, offset, top))
    right = drawn[0][0].right
    pad = tech.rule("via2_size") + 2 * tech.snap(tech.rule("met2_via2_end"))

    # diode: every gate bar and every reference bus onto one strap at the left
    ends = []
    for row, offset, top in placed:
        bar = row.gate_buses[("top", "IN")].moved(0, offset)
        y = bar.center().y
        rect(cell, "met1", -STACK_X - STACK_REACH, bar.bottom, bar.left, bar.top)
        _stack(cell, -STACK_X, y, "met1", "met2")
        ends.append(y)
        if "IN" in top:
            bus = row.buses[("top", "IN")].moved(0, offset)
            rect(cell, "met3", -STACK_X - STACK_REACH, bus.bottom, bus.left, bus.top)
            _stack(cell, -STACK_X, bus.center().y, "met2", "met3")
            ends.append(bus.center().y)
    draw.strap(cell, "met2", (-STACK_X, min(ends) - pad // 2), (-STACK_X, max(ends) + pad // 2), pad)

    # outputs: each bus out to its own strap at the right
    for number, net in enumerate(outs):
        x = right + STACK_X + number * STRAP_PITCH
        ends = []
        for row, offset, top in placed:
            if net in top:
                bus = row.buses[("top", net)].moved(0, offset)
                rect(cell, "met3", bus.right, bus.bottom, x + STACK_REACH, bus.top)
                _stack(cell, x, bus.center().y, "met2", "met3")
                ends.append(bus.center().y)
        draw.strap(cell, "met2", (x, min(ends) - pad // 2), (x, max(ends) + pad // 2), pad)

    # sources to the ring at both ends of every rail bus
    for row, offset, _ in placed:
        source = row.buses[("bottom", rail)].moved(0, offset)
        y = source.center().y
        for x, edge, ring_edge in ((-rail_x, source.left, -gap), (right + rail_x, source.right, right + gap)):
            _stack(cell, x, y, "met1", "met3")
            rect(cell, "met3", min(x, edge), source.bottom, max(x, edge), source.top)
            rect(cell, "met1", min(x, ring_edge), y - STACK_REACH, max(x, ring_edge), y + STACK_REACH)

    # ring
    first, first_y, _ = placed[0]
    last, last_y, _ = placed[-1]
    ring = guard_around(cell, -gap, last_y + last.bottom - RING_CLEARANCE, right + gap,
                        first_y + first.top + RING_CLEARANCE, kind)

    # pins: each output on its highest bus, the reference out to the left edge of the ring
    for net in ["IN"] + outs:
        row, offset, _ = next(item for item in placed if net in item[2])
        bus = row.buses[("top", net)].moved(0, offset)
        if net == "IN":
            edge = -gap - ring_width()
            rect(cell, "met3", edge, bus.bottom, bus.left, bus.top)
            bus = draw.kdb.Box(edge, bus.bottom, bus.right, bus.top)
        draw.pin(cell, "met3", net, bus)
    draw.pin(cell, "met1", rail, ring)
    cell.flatten(True)
