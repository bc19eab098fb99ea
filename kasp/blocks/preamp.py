import klayout.db as kdb

from kasp import draw, tech
from kasp.draw import rect
from kasp.place import copy_into, place, tracks, via3
from kasp.primitives import pair as pair_layout
from kasp.primitives.guard import guard, ring_width
from kasp.primitives.mirror import mirror
from kasp.primitives.pair import cc_pair
from kasp.primitives.resistors import res_array
from kasp.sizing.design import ANSWER, LOAD_DUMMIES, PAIR_DUMMIES, PAIR_ROWS, TAIL_DUMMIES, TAIL_LENGTH, sized

# spacing between the rings of the primitives, and from them to the outer ring
RING_SPACE = 600
OUTER_SPACE = 600
OUT_WIDTH = 500
TAIL_WIDTH = 800
TAIL_STRAPS = 5
SUPPLY_WIDTH = 1000
BRIDGE_WIDTH = 500
# from a primitive's outline into its ring's met1, past the implant that the outline holds
BRIDGE_REACH = 500


def primitives(sizes):
    return {
        "pair": cc_pair(sizes.finger_width, sizes.length, sizes.fingers, PAIR_DUMMIES, PAIR_ROWS),
        "loads": res_array(sizes.load_width, sizes.load_length, sizes.load_units, LOAD_DUMMIES),
        "bias": mirror("nfet_01v8", sizes.tail_finger_width, TAIL_LENGTH, sizes.tail_fingers, sizes.ratio,
                       outputs=1, dummies=TAIL_DUMMIES, rows=sizes.tail_rows),
    }


def floorplan(cells):
    """Offsets of the primitives: loads over the pair over the tail, all on the
    pair's centre line, and the inner box of the outer ring."""
    pair = cells["pair"].bbox()
    centre = pair.center().x
    places = {"pair": (0, 0)}
    loads = cells["loads"].bbox()
    places["loads"] = (tech.snap(centre - loads.center().x), pair.top + RING_SPACE - loads.bottom)
    bias = cells["bias"].bbox()
    places["bias"] = (tech.snap(centre - bias.center().x), pair.bottom - RING_SPACE - bias.top)
    outline = kdb.Box()
    for name, (dx, dy) in places.items():
        outline += cells[name].bbox().moved(dx, dy)
    inner = outline.enlarged(OUTER_SPACE, OUTER_SPACE)
    return places, inner


def ring_size(sizing=ANSWER):
    """Inner width and height of the block's outer ring, in um."""
    _, inner = floorplan(primitives(sized(sizing)))
    return inner.width() / 1000, inner.height() / 1000


def preamp(sizing=ANSWER, kit=tech.KIT):
    tech.kit_root(kit)
    cells = primitives(sized(sizing))
    layout = draw.new_layout()
    top = layout.create_cell("preamp")
    places, inner = floorplan(cells)
    placed = {}
    for name, cell in cells.items():
        placed[name] = place(top, copy_into(layout, cell), *places[name])
    width, height = inner.width() / 1000, inner.height() / 1000
    place(top, copy_into(layout, guard(width, height, "p", kit)), inner.left, inner.bottom)
    outer = inner.enlarged(ring_width(), ring_width())

    pair, loads, bias = placed["pair"], placed["loads"], placed["bias"]
    _outputs(top, pair, loads)
    _supply(top, loads, outer)
    _inputs(top, pair, outer)
    _tail(top, pair, bias)
    _bias(top, bias, outer)
    _grounds(top, placed, inner, outer)
    return top


def _outputs(top, pair, loads):
    """OUTN from the A strap on the left and OUTP from the B strap on the right,
    each up the pair's side in met4 and across to its load's track, as mirror
    images about the pair's centre line."""
    da = pair.pin("DA")
    centre = pair.box.center().x
    strap = {"DA": -pair_layout.DRAIN_STRAP, "DB": 2 * centre + pair_layout.DRAIN_STRAP}
    a2, b2 = loads.pin("A2"), loads.pin("B2")
    rise = b2.center().y - a2.center().y

    # the B strap joins the lower row's B bus to the upper row's, just under the upper A
    # bus; the A via sits lower by the tracks' offset, so that both risers are equal
    buses = sorted(tracks(pair, "met3", da.left + 1, da.right - 1), reverse=True)
    upper_b = buses[buses.index(da.center().y) + 1]
    ends = {"DA": (strap["DA"], upper_b - rise, a2, a2.left + OUT_WIDTH),
            "DB": (strap["DB"], upper_b, b2, b2.right - OUT_WIDTH)}
    for net, (x, y, track, landing) in ends.items():
        if not pair.covers("met3", x, y):
            raise draw.DrawError(f"the {net} strap of the pair does not reach {x},{y}")
        via3(top, x, y)
        top_y = track.center().y
        draw.strap(top, "met4", (x, y - OUT_WIDTH // 2), (x, top_y + OUT_WIDTH // 2), OUT_WIDTH)
        draw.strap(top, "met4", (min(x, landing), top_y), (max(x, landing), top_y), OUT_WIDTH)
        via3(top, landing, top_y)
    draw.pin(top, "met4", "OUTN", _box(strap["DA"], upper_b - rise, OUT_WIDTH))
    draw.pin(top, "met4", "OUTP", _box(strap["DB"], upper_b, OUT_WIDTH))


def _box(x, y, width):
    half = width // 2
    return kdb.Box(x - half, y - half, x + width - half, y + width - half)


def _supply(top, loads, outer):
    """VDD to both load heads from a met4 riser on the centre line, up across the
    outer ring."""
    a1, b1 = loads.pin("A1"), loads.pin("B1")
    x = a1.center().x
    for track in (a1, b1):
        via3(top, x, track.center().y, 3)
    bar = draw.strap(top, "met4", (x, a1.bottom), (x, outer.top), SUPPLY_WIDTH)
    draw.pin(top, "met4", "VDD", kdb.Box(bar.left, outer.top - SUPPLY_WIDTH, bar.right, outer.top))


def _inputs(top, pair, outer):
    """INP and INN in met2 from the gate straps out across the outer ring, on the
    same line."""
    centre = pair.box.center().x
    y = tech.snap(pair.box.center().y)
    width = tech.rule("via_size") + 2 * tech.rule("met2_via_enclosure")
    for net, x, edge in (("INP", -pair_layout.GATE_STRAP, outer.left),
                         ("INN", 2 * centre + pair_layout.GATE_STRAP, outer.right)):
        wire = draw.strap(top, "met2", (min(x, edge), y), (max(x, edge), y), width)
        end = kdb.Box(edge, wire.bottom, edge + width, wire.top) if edge == outer.left \
            else kdb.Box(edge - width, wire.bottom, edge, wire.top)
        draw.pin(top, "met2", net, end)


def _tail(top, pair, bias):
    """Met4 straps from the pair's lowest source bus down to the tail's output bus."""
    out = bias.pin("OUT")
    buses = tracks(pair, "met3", pair.pin("S").left + 1, pair.pin("S").right - 1)
    low = buses[min(buses)]
    span = min(low.right, out.right) - max(low.left, out.left)
    left = max(low.left, out.left)
    step = span // TAIL_STRAPS
    for index in range(TAIL_STRAPS):
        x = tech.snap(left + step * index + step // 2)
        via3(top, x, low.center().y, 2)
        via3(top, x, out.center().y, 2)
        bar = draw.strap(top, "met4", (x, out.center().y), (x, low.center().y), TAIL_WIDTH)
        if index == TAIL_STRAPS // 2:
            draw.pin(top, "met4", "tail", kdb.Box(bar.left, out.top, bar.right, low.bottom))


def _bias(top, bias, outer):
    """IBIAS from the reference's pin out across the left side of the outer ring."""
    pin = bias.pin("IN")
    wire = rect(top, "met3", outer.left, pin.bottom, pin.right, pin.top)
    draw.pin(top, "met3", "IBIAS", kdb.Box(outer.left, wire.bottom, outer.left + wire.height(), wire.top))


def _grounds(top, placed, inner, outer):
    """Met1 bridges from each primitive's ring to the outer ring at both sides;
    the outer ring's bottom side carries the VSS pin."""
    for item in placed.values():
        box = item.box
        y = tech.snap(box.center().y)
        for x1, x2 in ((inner.left, box.left + BRIDGE_REACH), (box.right - BRIDGE_REACH, inner.right)):
            rect(top, "met1", x1, y - BRIDGE_WIDTH // 2, x2, y + BRIDGE_WIDTH // 2)
    draw.pin(top, "met1", "VSS", kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom))
