from kasp import draw, tech
from kasp.draw import rect
from kasp.params import ParameterError, count, nm
from kasp.primitives.guard import guard_around
from kasp.primitives.mos import FLAVOUR, check_device, draw_row

MAX_RATIO = 16
RING_GAP = 1000
RING_CLEARANCE = 300
STACK_X = 600
STACK_REACH = 200


def ports(device="nfet_01v8", outputs=1):
    return ["IN"] + output_names(outputs) + [FLAVOUR[device][2]]


def output_names(outputs):
    return ["OUT"] if outputs == 1 else [f"OUT{index}" for index in range(1, outputs + 1)]


def check(device, finger_width, length, fingers, ratio, outputs, dummies):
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
    return width, gate_length


def unit_counts(fingers, ratio, outputs):
    counts = {"IN": fingers // 2}
    for name in output_names(outputs):
        counts[name] = ratio * fingers // 2
    return counts


def unit_order(fingers, ratio, outputs):
    """Device of each two-finger unit along the row: one half with every
    device spread evenly, the odd unit (if any) in the middle, then the half
    mirrored, so that every centroid sits at the middle of the row."""
    counts = unit_counts(fingers, ratio, outputs)
    names = list(counts)
    size = sum(units // 2 for units in counts.values())
    places = []
    for rank, name in enumerate(names):
        share = counts[name] // 2
        places += [((index + 0.5) * size / share, rank, name) for index in range(share)]
    half = [name for _, _, name in sorted(places)]
    middle = [name for name in names if counts[name] % 2]
    return half + middle + half[::-1]


def cell_name(device="nfet_01v8", finger_width=2.0, length=1.0, fingers=2, ratio=10, outputs=1,
              dummies=2):
    width, gate_length = check(device, finger_width, length, fingers, ratio, outputs, dummies)
    return (f"mirror_{device.split('_')[0]}_w{width}_l{gate_length}_f{fingers}_n{ratio}"
            f"_o{outputs}_d{dummies}")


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
           dummies=2, kit=tech.KIT):
    """Current mirror 1:ratio with a diode-connected reference and interleaved
    outputs on one shared diffusion, dummies at both ends, sources on the rail
    and the whole inside the guard ring of the device type."""
    tech.kit_root(kit)
    width, gate_length = check(device, finger_width, length, fingers, ratio, outputs, dummies)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name(device, finger_width, length, fingers, ratio, outputs, dummies))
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
    return cell
