from dataclasses import dataclass, field

from kasp import draw, tech
from kasp.draw import DrawError, rect
from kasp.params import ParameterError, nm
from kasp.primitives.guard import guard_around

DEVICES = ("nfet_01v8", "pfet_01v8")

# diffusion implant, guard ring kind and ring net of each device
FLAVOUR = {"nfet_01v8": ("nsdm", "p", "VSS"), "pfet_01v8": ("psdm", "n", "VDD")}

BUS_HEIGHT = 400
BUS_START = 500
DUMMY_REACH = 600
RING_GAP = 1000
RING_CLEARANCE = 300


def check_device(device, length, width):
    if device not in DEVICES:
        raise ParameterError(f"device {device!r} is not drawn; choose from {', '.join(DEVICES)}")
    shortest, longest, narrowest, widest = tech.device_range(device)
    for name, value, low, high in (("length", length, shortest, longest),
                                   ("finger_width", width, narrowest, widest)):
        if value < low:
            raise ParameterError(f"{name} = {value / 1000} um is below the kit's minimum "
                                 f"{low / 1000} um for {device}")
        if value >= high:
            raise ParameterError(f"{name} = {value / 1000} um is beyond the kit's model bins "
                                 f"for {device}, which end at {high / 1000} um")


@dataclass
class Row:
    """Geometry of one drawn row, in nm, for the cell that places it."""
    length: int
    width: int
    gates: list
    stripes: list
    stripe_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    right: int = 0
    gate_buses: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    top: int = 0
    bottom: int = 0


def groups(gates):
    start = 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gates[index] != gates[start]:
            yield start, index - 1, gates[start]
            start = index


def draw_row(cell, length, width, gates, stripes, gate_sides, stripe_sides, bus_order,
             dummy=None, reach=None, implant="nsdm"):
    """One row of fingers on a shared diffusion.

    gates: gate net of each finger; stripes: net of each diffusion stripe, one
    more than the fingers. gate_sides and stripe_sides give the sides ("top",
    "bottom") where each net leaves the row; bus_order lists the met3 buses of
    each side from the row outwards. Dummy gates get poly contacts on both
    sides and li straps reaching that far beyond the diffusion at each end.
    """
    rule = tech.rule
    licon = rule("licon_size")
    sd = tech.snap(licon + 2 * rule("licon_gate_space"))
    end = tech.snap(max(rule("diff_gate_extension"),
                        rule("licon_gate_space") + licon + rule("diff_licon_end")))
    pitch = length + sd
    fingers = len(gates)
    if len(stripes) != fingers + 1:
        raise DrawError("a row needs one stripe more than its fingers")
    row = Row(length, width, list(gates), list(stripes))
    row.gate_x = [end + index * pitch for index in range(fingers)]
    row.right = row.gate_x[-1] + length + end
    centre_in = [x + length + sd // 2 for x in row.gate_x[:-1]]
    first = end - rule("licon_gate_space") - licon // 2
    last = row.gate_x[-1] + length + rule("licon_gate_space") + licon // 2
    row.stripe_x = [first] + centre_in + [last]

    # diffusion and implant
    rect(cell, "diff", 0, 0, row.right, width)
    grow = rule("implant_diff_enclosure")
    rect(cell, implant, -grow, -grow, row.right + grow, width + grow)

    # source and drain stripes
    contact_space = rule("polycon_pdiff_space" if implant == "psdm" else "polycon_diff_space")
    pc_off = tech.snap(contact_space + 10)
    met1_reach = pc_off - rule("met1_mcon_enclosure") - rule("met1_space")
    li_half = licon // 2
    met1_half = rule("via_size") // 2 + rule("met1_via_enclosure")
    met2_half = tech.snap(rule("via2_size") // 2 + rule("met2_via2_enclosure") + 5)
    sd_licon_lo = rule("diff_licon_end")
    count = draw.cut_count(width - 2 * sd_licon_lo, licon, rule("licon_space"))
    if count < 1:
        raise DrawError("finger too narrow for a diffusion contact")
    span = count * licon + (count - 1) * rule("licon_space")
    licon_y0 = tech.snap((width - span) // 2, up=False)
    li_y = (licon_y0 - rule("li_licon_end"), licon_y0 + span + rule("li_licon_end"))
    mcon_lo = max(li_y[0], rule("met1_mcon_end") - met1_reach)
    mcon_hi = min(li_y[1], width - rule("met1_mcon_end") + met1_reach)
    via_end = rule("met1_via_end")
    via_size = rule("via_size")
    for x, net in zip(row.stripe_x, stripes):
        for k in range(count):
            y = licon_y0 + k * (licon + rule("licon_space"))
            rect(cell, "licon", x - li_half, y, x + li_half, y + licon)
        rect(cell, "li", x - li_half, li_y[0], x + li_half, li_y[1])
        draw.cuts(cell, "mcon", x - li_half, mcon_lo, x + li_half, mcon_hi,
                  rule("mcon_size"), rule("mcon_space"))
        met1_y = (mcon_lo - rule("met1_mcon_end"), mcon_hi + rule("met1_mcon_end"))
        rect(cell, "met1", x - met1_half, met1_y[0], x + met1_half, met1_y[1])
        sides = stripe_sides.get(net, ())
        if not sides:
            continue

        # one met2 stripe over the whole met1 stripe, out to the bus of each side
        draw.cuts(cell, "via", x - via_size // 2, met1_y[0] + via_end, x + via_size // 2,
                  met1_y[1] - via_end, via_size, rule("via_space"))
        ends = {}
        for side in sides:
            bus = bus_order[side].index(net)
            centre = _bus_centre(width, side, bus)
            sign = 1 if side == "top" else -1
            ends[side] = centre + sign * (rule("via2_size") // 2 + rule("met2_via2_end"))
            half = rule("via2_size") // 2
            rect(cell, "via2", x - half, centre - half, x + half, centre + half)
        rect(cell, "met2", x - met2_half, ends.get("bottom", met1_y[0]),
             x + met2_half, ends.get("top", met1_y[1]))

    # met3 buses
    met3_end = tech.snap(rule("via2_size") // 2 + rule("met2_via2_end"))
    for side, nets in bus_order.items():
        for bus, net in enumerate(nets):
            if net not in stripes:
                raise DrawError(f"bus {net} on the {side} has no stripe")

            # every bus spans the whole row, so that each crosses the same stripes
            centre = _bus_centre(width, side, bus)
            box = rect(cell, "met3", row.stripe_x[0] - met3_end, centre - BUS_HEIGHT // 2,
                       row.stripe_x[-1] + met3_end, centre + BUS_HEIGHT // 2)
            row.buses[(side, net)] = box
            row.top = max(row.top, box.top)
            row.bottom = min(row.bottom, box.bottom)

    # gates, with bars and contacts where each gate leaves the row
    bar_lo = pc_off - rule("poly_licon_enclosure")
    bar_hi = pc_off + licon + rule("poly_licon_enclosure")
    npc = {}
    gate_extent = {}
    for first_finger, last_finger, net in groups(gates):
        x1 = row.gate_x[first_finger]
        x2 = row.gate_x[last_finger] + length
        sides = ("top", "bottom") if net == dummy else gate_sides.get(net, ())
        for index in range(first_finger, last_finger + 1):
            gx = row.gate_x[index]
            top = width + (bar_hi if "top" in sides else rule("poly_endcap"))
            bottom = -(bar_hi if "bottom" in sides else rule("poly_endcap"))
            rect(cell, "poly", gx, bottom, gx + length, top)
        for side in sides:
            sign = 1 if side == "top" else -1
            base = width if side == "top" else 0
            bx1, bx2 = x1, x2
            lx1, lx2 = x1, x2
            if net == dummy:
                if first_finger == 0 and reach is not None:
                    bx1, lx1 = -DUMMY_REACH, -reach
                if last_finger == fingers - 1 and reach is not None:
                    bx2, lx2 = row.right + DUMMY_REACH, row.right + reach
            ya, yb = base + sign * bar_lo, base + sign * bar_hi
            rect(cell, "poly", bx1, ya, bx2, yb)
            ca, cb = base + sign * pc_off, base + sign * (pc_off + licon)
            draw.cuts(cell, "licon", bx1 + rule("poly_licon_end"), ca,
                      bx2 - rule("poly_licon_end"), cb, licon, rule("licon_space"))
            rect(cell, "li", lx1, ca, lx2, cb)
            enclosure = rule("npc_polycon_enclosure")
            box = npc.setdefault(side, [bx1, bx2, min(ca, cb) - enclosure, max(ca, cb) + enclosure])
            box[0], box[1] = min(box[0], bx1), max(box[1], bx2)
            if net == dummy:
                continue
            draw.cuts(cell, "mcon", x1 + rule("met1_mcon_end"), ca, x2 - rule("met1_mcon_end"), cb,
                      rule("mcon_size"), rule("mcon_space"))
            extent = gate_extent.setdefault((side, net), [x1, x2, ca, cb])
            extent[0], extent[1] = min(extent[0], x1), max(extent[1], x2)
    for side, (x1, x2, y1, y2) in npc.items():
        rect(cell, "npc", x1 - rule("npc_polycon_enclosure"), y1,
             x2 + rule("npc_polycon_enclosure"), y2)
    for (side, net), (x1, x2, ca, cb) in gate_extent.items():
        enclosure = rule("met1_mcon_enclosure")
        box = rect(cell, "met1", x1, min(ca, cb) - enclosure, x2, max(ca, cb) + enclosure)
        row.gate_buses[(side, net)] = box
    return row


def _bus_centre(width, side, index):
    pitch = BUS_HEIGHT + tech.rule("met3_space")
    offset = BUS_START + BUS_HEIGHT // 2 + index * pitch
    return width + offset if side == "top" else -offset


def finger_junction(finger_width, length):
    """Drain and source junction of one inner finger, in um and um2: each
    diffusion stripe is shared by the two fingers beside it. The perimeter
    holds the gate edge, as Magic extracts it and as the models read it
    (permod = 1)."""
    stripe = (tech.rule("licon_size") + 2 * tech.rule("licon_gate_space")) / 1000
    area = round(stripe * finger_width / 2, 6)
    perimeter = round(stripe + finger_width, 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def cell_name(finger_width=1.0, length=0.5, fingers=4, device="nfet_01v8"):
    width = nm(finger_width, "finger_width")
    gate_length = nm(length, "length")
    check_device(device, gate_length, width)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise ParameterError(f"fingers = {fingers!r} must be an even count of at least 2, "
                             "so that the row ends on source stripes")
    return f"mos_{device.split('_')[0]}_w{width}_l{gate_length}_f{fingers}"


def mos(finger_width=1.0, length=0.5, fingers=4, device="nfet_01v8", kit=tech.KIT):
    """Multi-finger device with shared diffusion inside a guard ring: p+ on
    VSS for the nfet, n+ on VDD in an n-well for the pfet."""
    tech.kit_root(kit)
    name = cell_name(finger_width, length, fingers, device)
    width = nm(finger_width, "finger_width")
    gate_length = nm(length, "length")
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    implant, kind, rail = FLAVOUR[device]
    stripes = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    row = draw_row(cell, gate_length, width, ["G"] * fingers, stripes,
                   {"G": ("top", "bottom")}, {"D": ("top",), "S": ("bottom",)},
                   {"top": ["D"], "bottom": ["S"]}, implant=implant)
    ring = guard_around(cell, -RING_GAP, row.bottom - RING_CLEARANCE, row.right + RING_GAP,
                        row.top + RING_CLEARANCE, kind)
    draw.pin(cell, "met3", "D", row.buses[("top", "D")])
    draw.pin(cell, "met1", "G", row.gate_buses[("top", "G")])
    draw.pin(cell, "met3", "S", row.buses[("bottom", "S")])
    draw.pin(cell, "met1", rail, ring)
    return cell
