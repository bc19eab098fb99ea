"""Layout of the ROM column: the signed-off cells placed as eight bit slices, and their routing."""

import klayout.db as kdb

from kasp import draw, tech
from kasp.blocks import logic
from kasp.blocks.driver import wl_driver
from kasp.blocks.latch import sense_latch
from kasp.blocks.preamp import preamp
from kasp.blocks.rom_array import rom_array
from kasp.blocks.romcol import BIAS_SINK, BIAS_SOURCE, BITS, LOAD, ROW_PITCH, WORDS
from kasp.draw import DrawError, rect
from kasp.params import nm
from kasp.place import copy_into, place, via3
from kasp.primitives.guard import guard_around, ring_width
from kasp.primitives.mirror import mirror
from kasp.primitives.resistors import res_array
from kasp.romcode import CODE
from kasp.sizing.design import ANSWER

# between neighbouring preamplifiers: the reference of one slice, the bias and the bitline of the next
CHANNEL = 4000
# from a preamplifier's outline to the riser of its input, and of its bias
INPUT_STEP = 1000
BIAS_STEP = 2000
LINE = 400
BIAS_PITCH = 800
GAP = 1000
# the bitline's jog under the array, and its landing under the loads
JOG_GAP = 2000
LOAD_GAP = 2000
SUPPLY_WIDTH = 2000
RISER_WIDTH = 1000
BRIDGE_WIDTH = 1000
# from a cell's outline into its ring's met1, past the implant that the outline holds
BRIDGE_REACH = 500
# the first latch reaches this far left of its preamplifier, past the spine
LATCH_CLEARANCE = 5500
# n-wells of the drivers and of the pfet mirror, kept apart
WELL_GAP = 1500
SPINE_STUBS = 5
# between the ground bus and the latches' VDD bus, where each Q turns down into met3
Q_GAP = 1200
GROUND_STEP = 8000
GROUND_CLEARANCE = 1000
# from the ground riser's centre to OUTP's and Q's met4 tracks
RISER_CLEARANCE = RISER_WIDTH // 2 + logic.TRACK_WIDTH // 2 + GROUND_CLEARANCE
# met3 of a via stack that passes through it, at the layer's least area
LANDING_PAD = (700, 400)
BUS_METAL3 = 1200
BUS_VIAS = 6


def _pins(placed):
    return {name: placed.pin(name) for name in draw.pin_boxes(placed.cell)}


def _strip_labels(layout, top):
    """Labels of the placed cells are dropped, so that the column's nets are named by its own ports alone."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for metal in draw.METALS:
            index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
            if index is not None:
                cell.shapes(index).clear()


def _wire(top, metal, points, width=LINE):
    """A path of straight segments, each end grown by half the width so that corners close."""
    half = width // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(top, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _stack(top, x, y, low, high):
    """Vias from one metal up to another, with met3 at its least area where the stack passes through it."""
    logic.stack(top, x, y, low, high)
    if low != "met3" and high == "met4":
        logic.pad(top, "met3", x, y, LANDING_PAD)


def _bridge(top, x, y1, y2):
    """Met1 from one tap ring to another, vertically."""
    half = BRIDGE_WIDTH // 2
    rect(top, "met1", x - half, min(y1, y2), x + half, max(y1, y2))


def cells(code=CODE, sizing=ANSWER, kit=tech.KIT):
    return {
        "preamp": preamp(sizing, kit),
        "latch": sense_latch(kit=kit),
        "driver": wl_driver(kit=kit),
        "loads": res_array(**LOAD, kit=kit),
        "sink": mirror(**BIAS_SINK, kit=kit),
        "source": mirror(**BIAS_SOURCE, kit=kit),
        "arrays": [rom_array(bit, code, kit=kit) for bit in range(BITS)],
    }


def romcol(code=CODE, sizing=ANSWER, kit=tech.KIT):
    """Eight bit slices side by side, each holding from the top its loads, its
    cell array, its preamplifier and its sense latch; the wordline drivers and
    the bias mirrors at the left end, and one p+ ring around the whole."""
    tech.kit_root(kit)
    found = cells(code, sizing, kit)
    layout = draw.new_layout()
    top = layout.create_cell("romcol")
    copies = {name: copy_into(layout, cell) for name, cell in found.items() if name != "arrays"}
    arrays = [copy_into(layout, cell) for cell in found["arrays"]]
    width = ring_width()

    # left end: the sink and the source mirror turned upright, the drivers above them
    sink_box = copies["sink"].bbox().transformed(kdb.Trans(3, False, 0, 0))
    source_box = copies["source"].bbox().transformed(kdb.Trans(1, False, 0, 0))
    driver_box = copies["driver"].bbox()
    sink_x = GAP - sink_box.left
    source_x = GAP + sink_box.width() + GAP - source_box.left
    driver_x = GAP - driver_box.left
    end_right = max(GAP + sink_box.width() + GAP + source_box.width(), GAP + driver_box.width())
    spine = end_right + GAP + SUPPLY_WIDTH // 2

    # slices
    pre_cell = copies["preamp"]
    pre_pins = draw.pin_boxes(pre_cell)
    pre_box = pre_cell.bbox()
    centre = (pre_pins["INP"][1].left + pre_pins["INN"][1].right) // 2

    # a narrow preamplifier brings the next slice's Q up to its OUTP, where the ground riser runs
    q = -draw.pin_boxes(copies["latch"])["Q"][1].center().x
    reach = pre_pins["OUTP"][1].center().x - centre - q
    pitch = max(pre_box.width() + CHANNEL, reach + 2 * (RISER_CLEARANCE + tech.GRID))
    first_left = spine + SUPPLY_WIDTH // 2 + LATCH_CLEARANCE
    middles = [first_left + (centre - pre_box.left) + bit * pitch for bit in range(BITS)]

    # rows of the slices from the bottom up; the latch is mirrored so that its INN faces OUTN
    latch_box = copies["latch"].bbox()
    latch_vdd = draw.pin_boxes(copies["latch"])["VDD"][1]
    ground_top = SUPPLY_WIDTH - width
    bus_bottom = ground_top + Q_GAP
    latch_y = bus_bottom + SUPPLY_WIDTH - latch_vdd.top
    latch_top = latch_y + latch_box.top
    jog_y = latch_top + GAP
    bias_y = [jog_y + GAP + index * BIAS_PITCH for index in range(BITS)]
    pre_y = bias_y[-1] + GAP - pre_box.bottom
    source_y = bias_y[-1] + GAP - source_box.bottom
    sink_y = source_y + source_box.top - sink_box.top
    pre_top = pre_y + pre_box.top
    array_box = arrays[0].bbox()
    array_bottom = max(pre_top + JOG_GAP, source_y + source_box.top + WELL_GAP - driver_box.bottom + array_box.bottom)
    array_y = array_bottom - array_box.bottom
    load_box = copies["loads"].bbox().transformed(kdb.Trans(0, True, 0, 0))
    load_y = array_y + array_box.top + LOAD_GAP - load_box.bottom
    supply_bottom = load_y + load_box.top + GAP
    inner = kdb.Box(0, 0, middles[-1] + pre_box.right - centre + CHANNEL, supply_bottom + SUPPLY_WIDTH + GAP)
    grow = width + tech.rule("implant_diff_enclosure")
    outline = inner.enlarged(grow, grow)

    sink = place(top, copies["sink"], sink_x, sink_y, 3)
    source = place(top, copies["source"], source_x, source_y, 1)
    drivers = [place(top, copies["driver"], driver_x, array_y + word * nm(ROW_PITCH, "row_pitch"))
               for word in range(WORDS)]
    slices = []
    for bit, middle in enumerate(middles):
        slices.append({
            "preamp": place(top, pre_cell, middle - centre, pre_y),
            "latch": place(top, copies["latch"], middle, latch_y, 2, True),
            "array": place(top, arrays[bit], middle, array_y),
            "loads": place(top, copies["loads"], middle - (load_box.left + load_box.right) // 2, load_y, 0, True),
        })
    guard_around(top, inner.left, inner.bottom, inner.right, inner.top, "p")

    _rows(top, drivers, slices, outline)
    _bitlines(top, slices)
    _outputs(top, slices, jog_y)
    _bias(top, sink, source, slices, bias_y, outline)
    _supply(top, drivers, source, slices, spine, bus_bottom, supply_bottom)
    _grounds(top, drivers, sink, slices, inner)
    _latch_row(top, slices, outline, ground_top)
    _ground_bus(top, slices, inner, ground_top, pitch)
    _strip_labels(layout, top)
    return top


def _rows(top, drivers, slices, outline):
    """WL from the left edge into each driver, and each driver's row line across the eight arrays."""
    half = logic.TRACK_WIDTH // 2
    for word, driver in enumerate(drivers):
        entry = driver.pin("IN")
        y = entry.center().y
        rect(top, "met3", outline.left, y - half, entry.right, y + half)
        draw.pin(top, "met3", f"WL{word}", kdb.Box(outline.left, y - half, outline.left + logic.TRACK_WIDTH, y + half))
        out = driver.pin("OUT")
        line = slices[0]["array"].pin(f"R{word}")
        ends = [out.right] + [edge for part in slices for edge in (part["array"].box.left, part["array"].box.right)]
        for left, right in zip(ends[::2], ends[1::2]):
            rect(top, "met3", left, line.bottom, right, line.top)


def _bitlines(top, slices):
    """Bitline and reference as mirror images about the slice's centre line:
    down from the array under its bottom, out to the channels, down to INP
    and INN; up from the array into the loads in met4."""
    for part in slices:
        array, pre, loads = part["array"], part["preamp"], part["loads"]
        middle = array.box.center().x
        jog = tech.snap((pre.box.top + array.box.bottom) // 2)
        land = tech.snap((array.box.top + loads.box.bottom) // 2)
        a2, b2 = loads.pin("A2"), loads.pin("B2")
        rise = max(a2.center().y, b2.center().y)
        for net, pin, track in (("BL", "INP", a2), ("REF", "INN", b2)):
            line = array.pin(net)
            x = line.center().x
            side = -1 if x < middle else 1
            channel = middle + side * (pre.box.width() // 2 + INPUT_STEP)
            entry = pre.pin(pin)
            y = entry.center().y
            edge = entry.right if side < 0 else entry.left
            _wire(top, "met2", [(x, array.box.bottom), (x, jog), (channel, jog), (channel, y)])
            rect(top, "met2", min(channel, edge), entry.bottom, max(channel, edge), entry.top)

            # both risers reach the higher of the two tracks, so that their met4 is equal
            _wire(top, "met2", [(x, array.box.top - LINE // 2), (x, land)])
            _stack(top, x, land, "met2", "met4")
            rect(top, "met4", x - logic.TRACK_WIDTH // 2, land, x + logic.TRACK_WIDTH // 2,
                 rise + logic.TRACK_WIDTH // 2)

            # the load's track encloses the via3, so only the met4 pad is drawn and the met3 stays the load's
            y = track.center().y
            cut = tech.rule("via3_size") // 2
            rect(top, "via3", x - cut, y - cut, x + cut, y + cut)
            logic.pad(top, "met4", x, y, (logic.TRACK_WIDTH, logic.TRACK_WIDTH))


def _outputs(top, slices, jog_y):
    """OUTN and OUTP in met4 from the preamplifier's drain straps down to the
    latch's inputs, as mirror images; OUTN's jog runs on past its corner by
    the height its strap starts below OUTP's, so that both carry equal metal."""
    half = logic.TRACK_WIDTH // 2
    for part in slices:
        pre, latch = part["preamp"], part["latch"]
        outn, outp = pre.pin("OUTN"), pre.pin("OUTP")
        extra = outp.bottom - outn.bottom
        for out, entry, sign in ((outn, latch.pin("INN"), -1), (outp, latch.pin("INP"), 1)):
            x, inner_x = out.center().x, entry.center().x
            _wire(top, "met4", [(x, out.bottom + half), (x, jog_y), (inner_x, jog_y), (inner_x, entry.top - half)],
                  logic.TRACK_WIDTH)
            if sign < 0 and extra:
                rect(top, "met4", inner_x, jog_y - half, inner_x + extra + half, jog_y + half)


def _bias(top, sink, source, slices, bias_y, outline):
    """IBIAS in met4 from the left edge, over the sink's dummy gate track, to
    its input; the sink's output over the source mirror in met4 to its input;
    each output down its own track to the bus and along it to its slice, then
    up the channel to IBIAS."""
    half = LINE // 2
    entry = sink.pin("IN")
    y = tech.snap(sink.box.center().y)
    via3(top, entry.center().x, y)
    rect(top, "met4", outline.left, y - half, entry.center().x, y + half)
    draw.pin(top, "met4", "IBIAS", kdb.Box(outline.left, y - half, outline.left + LINE, y + half))

    turn, into = sink.pin("OUT"), source.pin("IN")
    hop = tech.snap((max(turn.bottom, into.bottom) + min(turn.top, into.top)) // 2)
    for x in (turn.center().x, into.center().x):
        via3(top, x, hop)
    rect(top, "met4", turn.center().x, hop - half, into.center().x, hop + half)

    outputs = sorted(range(BITS), key=lambda bit: source.pin(f"OUT{bit + 1}").center().x)
    for level, bit in enumerate(outputs):
        track = source.pin(f"OUT{bit + 1}")
        y = bias_y[level]
        pre = slices[bit]["preamp"]
        riser = pre.box.left - BIAS_STEP
        rect(top, "met3", track.left, y - half, track.right, track.bottom)
        rect(top, "met3", track.left, y - half, riser + half, y + half)
        entry = pre.pin("IBIAS")
        ibias = entry.center().y
        rect(top, "met2", riser - half, y - half, riser + half, ibias + half)
        for level_y in (y, ibias):
            logic.stack(top, riser, level_y, "met2", "met3")
        rect(top, "met3", riser - half, entry.bottom, entry.right, entry.top)


def _supply(top, drivers, source, slices, spine, bus_bottom, supply_bottom):
    """VDD: a met4 bus along the top with a riser down each slice's centre to
    the loads' heads and the preamplifier, a met4 spine at the left end down
    to the latch row's bus, and stubs from the spine to the n+ rings of the
    drivers and of the source mirror."""
    half = SUPPLY_WIDTH // 2
    bus = rect(top, "met4", spine - half, supply_bottom, slices[-1]["loads"].box.right, supply_bottom + SUPPLY_WIDTH)
    draw.pin(top, "met4", "VDD", bus)
    rect(top, "met4", spine - half, bus_bottom, spine + half, supply_bottom + SUPPLY_WIDTH)
    for part in slices:
        loads, pre = part["loads"], part["preamp"]
        x = part["array"].box.center().x
        head = pre.pin("VDD")
        rect(top, "met4", x - RISER_WIDTH // 2, head.bottom, x + RISER_WIDTH // 2, supply_bottom)
        for name in ("A1", "B1"):
            via3(top, x, loads.pin(name).center().y, 2)

    # the drivers' n+ rings share their sides, so a few stubs serve all sixteen
    pitch = nm(ROW_PITCH, "row_pitch")
    side = drivers[0].pin("VDD")
    for index in range(0, len(drivers) + 1, len(drivers) // (SPINE_STUBS - 1)):
        y = side.center().y + index * pitch
        rect(top, "met1", side.right - ring_width(), y - BRIDGE_WIDTH // 4, spine, y + BRIDGE_WIDTH // 4)
        _stack(top, spine, y, "met1", "met4")

    # the source mirror's n+ ring faces the spine
    side = source.pin("VDD")
    for y in (source.box.center().y - source.box.height() // 4, source.box.center().y + source.box.height() // 4):
        y = tech.snap(y)
        rect(top, "met1", side.left, y - BRIDGE_WIDTH // 4, spine, y + BRIDGE_WIDTH // 4)
        _stack(top, spine, y, "met1", "met4")

    # the latches' bus: met1 over their n+ rings' bottom sides, met3 along its lower part, joined at each
    # latch and at the spine
    right = slices[-1]["latch"].box.right
    rect(top, "met1", spine - half, bus_bottom, right, bus_bottom + SUPPLY_WIDTH)
    rect(top, "met3", spine - half, bus_bottom, right, bus_bottom + BUS_METAL3)
    y = bus_bottom + BUS_METAL3 // 2
    places = [spine] + [x for part in slices for x in _spread(part["latch"].box, BUS_VIAS)]
    for x in places:
        logic.stack(top, x, y, "met1", "met3")
    via3(top, spine, y, 2)


def _spread(box, count):
    """Points spread evenly along a box's width, on the grid."""
    return [tech.snap(box.left + (2 * index + 1) * box.width() // (2 * count)) for index in range(count)]


def _latch_row(top, slices, outline, ground_top):
    """SAE along the latch row from the left edge, and Q down to the bottom
    edge, in met4 over the latches' VDD bus and in met3 under the ground bus."""
    half = logic.TRACK_WIDTH // 2
    latches = [part["latch"] for part in slices]
    sae = latches[0].pin("SAE").center().y
    rect(top, "met3", outline.left, sae - half, latches[-1].box.right, sae + half)
    draw.pin(top, "met3", "SAE", kdb.Box(outline.left, sae - half, outline.left + logic.TRACK_WIDTH, sae + half))
    turn = ground_top + Q_GAP // 2
    for bit, latch in enumerate(latches):
        q = latch.pin("Q")
        x = q.center().x
        rect(top, "met4", q.left, turn - half, q.right, q.top)
        via3(top, x, turn)
        rect(top, "met3", q.left, outline.bottom, q.right, turn + half)
        draw.pin(top, "met3", f"Q{bit}", kdb.Box(q.left, outline.bottom, q.right, outline.bottom + q.width()))


def _ground_bus(top, slices, inner, ground_top, pitch):
    """VSS: a met4 bus over the outer ring's bottom side, joined to it along
    its length, and from it a met4 riser a slice up to the preamplifier's
    ring, between the slice's OUTP and the next latch's Q. The riser sits
    midway between the two, moved left where it would miss the ring or
    reach the next slice's bias riser."""
    width = ring_width()
    side = -width // 2
    bus = rect(top, "met4", inner.left, -width, inner.right, ground_top)
    draw.pin(top, "met4", "VSS", bus)
    outputs = [part["latch"].pin("Q").center().x for part in slices]
    for x in range(inner.left + GROUND_STEP, inner.right - GROUND_STEP, GROUND_STEP):
        if all(abs(x - q) > GROUND_CLEARANCE for q in outputs):
            _stack(top, x, side, "met1", "met4")

    half = RISER_WIDTH // 2
    for part in slices:
        pre = part["preamp"]
        outp = pre.pin("OUTP").center().x
        next_q = part["latch"].pin("Q").center().x + pitch
        next_bias = pre.box.left + pitch - BIAS_STEP
        ring_edge = pre.box.right - tech.rule("implant_diff_enclosure") - logic.VIA1_PAD[0] // 2 - half // 2
        bias_edge = next_bias - LINE // 2 - tech.rule("met2_space") - logic.VIA2_PAD[0] // 2 - half // 2
        x = min(tech.snap((outp + next_q) // 2), tech.snap(ring_edge, up=False), tech.snap(bias_edge, up=False))
        if min(x - outp, next_q - x) < RISER_CLEARANCE:
            raise DrawError(f"no room for the ground riser between OUTP at {outp} and the next Q at {next_q} nm "
                            f"on the ring, which ends at {ring_edge} nm, and short of the next bias riser at "
                            f"{next_bias} nm")
        ring = pre.box.bottom + tech.rule("implant_diff_enclosure") + width // 2
        rect(top, "met4", x - half, -width, x + half, ring + half)
        for offset in (-half // 2, half // 2):
            _stack(top, tech.snap(x + offset), ring, "met1", "met4")


def _grounds(top, drivers, sink, slices, inner):
    """Met1 bridges from every p+ ring to the next one up the slice and to the outline ring."""
    for part in slices:
        x = part["array"].box.center().x
        stack = [part["latch"], part["preamp"], part["array"], part["loads"]]
        for lower, upper in zip(stack, stack[1:]):
            _bridge(top, x, lower.box.top - BRIDGE_REACH, upper.box.bottom + BRIDGE_REACH)
        _bridge(top, x, part["loads"].box.top - BRIDGE_REACH, inner.top)
    for left, right in zip(slices, slices[1:] + [None]):
        box = left["preamp"].box
        end = right["preamp"].box.left + BRIDGE_REACH if right else inner.right
        for y in (box.bottom + box.height() // 4, box.center().y, box.top - box.height() // 4):
            y = tech.snap(y)
            rect(top, "met1", box.right - BRIDGE_REACH, y - BRIDGE_WIDTH // 2, end, y + BRIDGE_WIDTH // 2)
    for placed in drivers + [sink]:
        y = tech.snap(placed.box.center().y)
        rect(top, "met1", inner.left, y - BRIDGE_WIDTH // 4, placed.box.left + BRIDGE_REACH, y + BRIDGE_WIDTH // 4)
