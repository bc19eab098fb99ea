from kasp import draw, tech
from kasp.draw import rect
from kasp.params import ParameterError, count, nm
from kasp.primitives.guard import guard_around

PORTS = ["A1", "A2", "B1", "B2", "VSS"]
UNIT_GAP = 500
STUB_WIDTH = 2000
TRACK_HEIGHT = 400
TRACK_START = 500
RING_GAP = 1000
RING_CLEARANCE = 300


# with ratio 2, B is two strings in parallel, B and C, each drawn and wired as A is
PARALLEL = {"C": "B"}


def unit_pattern(units, ratio=1):
    """Resistor of each unit from left to right: ABAB then its mirror image,
    so that both centroids sit at the middle of the row. With ratio 2, BAC
    repeated and then mirrored, so that A and both strings of B share one
    centroid."""
    letters = "AB" if ratio == 1 else "BAC"
    half = [letters[index % len(letters)] for index in range(units * len(letters) // 2)]
    return half + half[::-1]


def unit_nets(pattern):
    """Top and bottom head nets of each unit. The units of a resistor are
    joined in series, alternately at the bottom and at the top, from its
    first port to its second. The string C shares the ports of B."""
    total = {device: pattern.count(device) for device in set(pattern)}
    seen = dict.fromkeys(total, 0)
    nets = []
    for device in pattern:
        index = seen[device]
        seen[device] += 1

        def node(position):
            port = PARALLEL.get(device, device)
            if position == 0:
                return port + "1"
            if position == total[device]:
                return port + "2"
            return f"{device}_{position}"

        first, second = node(index), node(index + 1)
        nets.append((device, *((first, second) if index % 2 == 0 else (second, first))))
    return nets


def check(width, length, units, dummies, ratio=1):
    unit_width = nm(width, "width")
    if unit_width not in tech.res_widths():
        choices = ", ".join(f"{value / 1000:g}" for value in tech.res_widths())
        raise ParameterError(f"width = {width} um is not a res_high_po width of the kit; "
                             f"choose from {choices} um")
    unit_length = nm(length, "length")
    # the heads reach into the marked body by a grow at each end, and what is
    # left must still be as long as the narrowest resistor is wide
    shortest = max(tech.res_min_length(unit_width), tech.rule("res_width") + 2 * tech.rule("res_head_grow"))
    if unit_length < shortest:
        raise ParameterError(f"length = {length} um is below the kit's shortest res_high_po body "
                             f"of {shortest / 1000} um")
    count(units, "units", 2)
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio not in (1, 2):
        raise ParameterError(f"ratio = {ratio!r} cannot be drawn; it must be 1 (equal resistors) "
                             "or 2 (B of two strings like A in parallel)")
    if units % 2 and ratio == 2:
        raise ParameterError(f"units = {units} of resistor A cannot be mirrored about the centre "
                             "with both strings of B; it must be even")
    if units % 2:
        raise ParameterError(f"units = {units} per resistor cannot be interleaved with coinciding "
                             "centroids; it must be even (ABAB then BABA)")
    count(dummies, "dummies", 1)
    return unit_width, unit_length


def cell_name(width=1.41, length=6.8, units=2, dummies=1, ratio=1):
    unit_width, unit_length = check(width, length, units, dummies, ratio)
    suffix = "_ratio2" if ratio == 2 else ""
    return f"res_array_w{unit_width}_l{unit_length}_u{units}_d{dummies}{suffix}"


def head_poly():
    return tech.rule("res_head") - tech.rule("res_head_grow")


def _head(cell, x, width, base, sign):
    """Slot contacts, li1 and met1 on one head; returns the met1 box."""
    rule = tech.rule
    slot = rule("res_slot_width")
    border = rule("res_slot_border")
    slots = draw.cut_count(width - 2 * border, slot, rule("res_slot_space"))
    if slots < 1:
        raise ParameterError(f"width = {width / 1000} um leaves no room for a head contact")
    span = slots * slot + (slots - 1) * rule("res_slot_space")
    start = x + tech.snap((width - span) // 2, up=False)
    for index in range(slots):
        left = start + index * (slot + rule("res_slot_space"))
        rect(cell, "licon", left, base, left + slot, base + sign * rule("res_slot_length"))
    box = rect(cell, "li", x, base - sign * rule("li_licon_end"), x + width, base + sign * head_poly())
    rect(cell, "met1", box.left, box.bottom, box.right, box.top)
    end = rule("met1_mcon_end")
    draw.cuts(cell, "mcon", box.left + end, box.bottom + end, box.right - end, box.top - end,
              rule("mcon_size"), rule("mcon_space"))
    return box


def _track_centre(length, side, index):
    offset = head_poly() + TRACK_START + TRACK_HEIGHT // 2 + index * (TRACK_HEIGHT + tech.rule("met3_space"))
    return length + offset if side == "top" else -offset


def _stub(cell, head, centre, side):
    """Via1 on a head, and a met2 stub from it to the track at centre with a via2."""
    rule = tech.rule
    middle = head.center().x
    via2 = rule("via2_size") // 2
    inset = rule("met2_via2_end")
    half = max(min(head.width(), STUB_WIDTH) // 2, via2 + inset)
    end = max(rule("met1_via_end"), rule("met2_via_end"))
    left, right = max(head.left, middle - half), min(head.right, middle + half)
    draw.cuts(cell, "via", left + end, head.bottom + end, right - end, head.top - end,
              rule("via_size"), rule("via_space"))
    reach = via2 + inset
    far = centre + reach if side == "top" else centre - reach
    near = head.bottom if side == "top" else head.top
    rect(cell, "met2", middle - half, near, middle + half, far)
    draw.cuts(cell, "via2", middle - half + inset, centre - via2, middle + half - inset, centre + via2,
              rule("via2_size"), rule("via2_space"))


def res_array(width=1.41, length=6.8, units=2, dummies=1, kit=tech.KIT, ratio=1):
    """Two matched res_high_po resistors of series units, interleaved with
    dummy units at both ends, inside a p+ guard ring. With ratio 2, B is two
    strings like A in parallel, half the resistance of A."""
    tech.kit_root(kit)
    unit_width, unit_length = check(width, length, units, dummies, ratio)
    if UNIT_GAP < tech.rule("res_space") or (unit_width > 3000 and UNIT_GAP < tech.rule("met1_huge_space")):
        raise ParameterError("the unit gap is below the kit's spacing of precision resistors")
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name(width, length, units, dummies, ratio))
    rule = tech.rule
    order = unit_pattern(units, ratio)
    pattern = ["D"] * dummies + order + ["D"] * dummies
    nets = [("D", "VSS", "VSS")] * dummies + unit_nets(order) + [("D", "VSS", "VSS")] * dummies
    pitch = unit_width + UNIT_GAP
    right = len(pattern) * pitch - UNIT_GAP
    extent = head_poly()

    # units
    heads = []
    for index in range(len(pattern)):
        x = index * pitch
        rect(cell, "poly", x, -extent, x + unit_width, unit_length + extent)
        rect(cell, "poly.res", x, 0, x + unit_width, unit_length)
        heads.append({"top": _head(cell, x, unit_width, unit_length, 1),
                      "bottom": _head(cell, x, unit_width, 0, -1)})

    # implant and markers over the whole row
    for name, enclosure in (("rpm", "res_rpm_enclosure"), ("psdm", "res_psdm_enclosure"),
                            ("npc", "res_npc_enclosure")):
        grow = rule(enclosure)
        rect(cell, name, -grow, -extent - grow, right + grow, unit_length + extent + grow)

    # tracks, ports outermost
    tracks = {"top": [], "bottom": []}
    for device, top, bottom in nets:
        if device == "D":
            continue
        for side, net in (("top", top), ("bottom", bottom)):
            if net not in tracks[side]:
                tracks[side].append(net)
    for side in tracks:
        tracks[side].sort(key=lambda net: (net in PORTS, net))
    active = [index for index, device in enumerate(pattern) if device != "D"]
    first, last = active[0] * pitch, active[-1] * pitch + unit_width
    boxes = {}
    for side, names in tracks.items():
        for index, net in enumerate(names):
            centre = _track_centre(unit_length, side, index)
            boxes[net] = rect(cell, "met3", first, centre - TRACK_HEIGHT // 2, last, centre + TRACK_HEIGHT // 2)
    for index in active:
        _, top, bottom = nets[index]
        _stub(cell, heads[index]["top"], boxes[top].center().y, "top")
        _stub(cell, heads[index]["bottom"], boxes[bottom].center().y, "bottom")

    # ring, with the dummy heads strapped to it
    ring_top = max([box.top for box in boxes.values()] + [unit_length + extent]) + RING_CLEARANCE
    ring_bottom = min([box.bottom for box in boxes.values()] + [-extent]) - RING_CLEARANCE
    ring = guard_around(cell, -RING_GAP, ring_bottom, right + RING_GAP, ring_top)
    for side in ("top", "bottom"):
        left = heads[dummies - 1][side]
        rect(cell, "met1", -RING_GAP, left.bottom, left.right, left.top)
        start = heads[len(pattern) - dummies][side]
        rect(cell, "met1", start.left, start.bottom, right + RING_GAP, start.top)

    # pins
    for port in PORTS[:-1]:
        draw.pin(cell, "met3", port, boxes[port])
    draw.pin(cell, "met1", "VSS", ring)
    return cell
