import klayout.db as kdb

from kasp import draw, tech
from kasp.blocks import logic
from kasp.blocks.romcol import FIRST_N, FIRST_P, ROW_PITCH, SECOND_N, SECOND_P
from kasp.params import nm
from kasp.primitives.guard import guard_around, ring_width

RING_CLEARANCE = 400
DEVICE_GAP = 300
# between the p+ ring of the nfets and the n+ ring of the pfets, past the n-well and both implants
RING_SPACE = 400
# the tracks of IN and of the inverters' middle node, either side of OUT's
TRACK_STEP = 1000


def columns(devices, start):
    """Diffusion left edges of devices set side by side from start, and where the last one ends."""
    lefts = []
    cursor = start
    for size, kind in devices:
        before, after = logic.footprint(size, kind)
        lefts.append(cursor + before)
        cursor += before + nm(size[0], "finger_width") + after + DEVICE_GAP
    return lefts, cursor - DEVICE_GAP


def wl_driver(first_n=FIRST_N, first_p=FIRST_P, second_n=SECOND_N, second_p=SECOND_P, row_pitch=ROW_PITCH,
              kit=tech.KIT):
    """Two inverters in one row pitch, nfets in a p+ ring and pfets in an n+ ring,
    IN on the left and OUT on the right at the height of the array's row line.
    The rings' top and bottom sides lie on the pitch's edges, so that drivers
    stacked at the pitch share them."""
    tech.kit_root(kit)
    pitch = nm(row_pitch, "row_pitch")
    layout = draw.new_layout()
    cell = layout.create_cell("wl_driver")
    width = ring_width()
    bottom, top = width // 2, pitch - width // 2
    out_y = tech.snap(pitch // 2, up=False)
    in_y, mid_y = out_y - TRACK_STEP, out_y + TRACK_STEP

    # nfets, then pfets, each set in its own ring
    lefts, n_right = columns([(first_n, "nfet_01v8"), (second_n, "nfet_01v8")], RING_CLEARANCE)
    n_inner = kdb.Box(0, bottom, n_right + RING_CLEARANCE, top)
    p_left = n_inner.right + 2 * width + RING_SPACE
    p_lefts, p_right = columns([(first_p, "pfet_01v8"), (second_p, "pfet_01v8")], p_left + RING_CLEARANCE)
    p_inner = kdb.Box(p_left, bottom, p_right + RING_CLEARANCE, top)
    vss = guard_around(cell, n_inner.left, n_inner.bottom, n_inner.right, n_inner.top, "p")
    vdd = guard_around(cell, p_inner.left, p_inner.bottom, p_inner.right, p_inner.top, "n")

    first = [logic.place(cell, "first_n", first_n, "nfet_01v8", lefts[0], out_y),
             logic.place(cell, "first_p", first_p, "pfet_01v8", p_lefts[0], out_y)]
    second = [logic.place(cell, "second_n", second_n, "nfet_01v8", lefts[1], out_y),
              logic.place(cell, "second_p", second_p, "pfet_01v8", p_lefts[1], out_y)]

    # sources down to the rings' bottom sides
    for device in first + second:
        source = device.source
        draw.rect(cell, "met1", source.left, bottom - width // 2, source.right, source.bottom)

    # IN to the first gates, the middle node to the second gates, OUT from the second drains
    for device in first:
        logic.connect(cell, device, "G", in_y)
        logic.connect(cell, device, "D", mid_y)
    for device in second:
        logic.connect(cell, device, "G", mid_y)
        logic.connect(cell, device, "D", out_y)
    grow = tech.rule("implant_diff_enclosure")
    left_edge = n_inner.left - width - grow
    right_edge = p_inner.right + width + tech.rule("nwell_ntap_enclosure")
    half = logic.TRACK_WIDTH // 2
    in_track = logic.track(cell, in_y, left_edge + half, logic.gate_x(first[1]))
    logic.track(cell, mid_y, first[0].drain.center().x, logic.gate_x(second[1]))
    out_track = logic.track(cell, out_y, second[0].drain.center().x, right_edge - half)
    draw.pin(cell, "met3", "IN", kdb.Box(in_track.left, in_track.bottom, in_track.left + logic.TRACK_WIDTH,
                                         in_track.top))
    draw.pin(cell, "met3", "OUT", kdb.Box(out_track.right - logic.TRACK_WIDTH, out_track.bottom, out_track.right,
                                          out_track.top))
    draw.pin(cell, "met1", "VSS", vss)
    draw.pin(cell, "met1", "VDD", vdd)
    cell.flatten(-1, True)
    return cell
