from dataclasses import dataclass

import klayout.db as kdb

from kasp import draw, tech
from kasp.blocks import logic
from kasp.blocks.romcol import BUFFER_N, BUFFER_P, LATCH_N, LATCH_P, NAND_N, NAND_P, PAIR, RESET, TAIL
from kasp.draw import DrawError
from kasp.primitives.guard import guard_around, ring_width

RING_CLEARANCE = 400
DEVICE_GAP = 300
# between the StrongARM and the devices right of it, so that no gate of the SR latch faces
# one side's SAE gate and not the other's
GROUP_GAP = 1500
# between the p+ ring of the nfets and the n+ ring of the pfets, past the n-well and both implants
RING_SPACE = 400
SUPPLY_CLEARANCE = 300

# nets of each device's gate, drain and source; the left half of the StrongARM runs from the
# centre line outwards and is mirrored on the right, and the SR latch and the output inverters
# stand together right of it, so that held and held_b stay short
N_LEFT = [("tail_l", "SAE", "tail", "VSS"), ("inp", "INP", "xn", "tail"), ("latch_nn", "OUTP", "OUTN", "xn")]
P_LEFT = [("latch_pn", "OUTP", "OUTN", "VDD"), ("reset_outn", "SAE", "OUTN", "VDD"), ("reset_xn", "SAE", "xn", "VDD")]
N_RIGHT = [("set_na", "OUTN", "set_stack", "VSS"), ("reset_na", "OUTP", "reset_stack", "VSS"),
           ("set_nb", "held_b", "held", "set_stack"), ("reset_nb", "held", "held_b", "reset_stack"),
           ("buffer_n", "held", "buffer", "VSS"), ("drive_n", "buffer", "Q", "VSS")]
P_RIGHT = [("set_pa", "OUTN", "held", "VDD"), ("reset_pa", "OUTP", "held_b", "VDD"),
           ("set_pb", "held_b", "held", "VDD"), ("reset_pb", "held", "held_b", "VDD"),
           ("buffer_p", "held", "buffer", "VDD"), ("drive_p", "buffer", "Q", "VDD")]
MIRROR = {"INP": "INN", "xn": "xp", "OUTN": "OUTP", "tail_l": "tail_r", "inp": "inn", "latch_nn": "latch_np",
          "latch_pn": "latch_pp", "reset_outn": "reset_outp", "reset_xn": "reset_xp"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# tracks of each row from the bottom up; nets on one track never overlap along it. OUTN and OUTP
# take the outermost tracks of both rows, at one span, xn lies as far from OUTN as xp from OUTP,
# and the tail takes the middle track of the nfets' row. SAE's line across the cell is the middle
# track of the pfets' row; in the nfets' row SAE only joins the two tail halves, one track below
N_TRACKS = [["OUTN"], ["held_b", "buffer"], ["xn", "set_stack"], ["SAE"], ["tail", "held"], ["Q"], ["xp"],
            ["INP", "INN", "reset_stack"], ["OUTP"]]
P_TRACKS = [["OUTN"], ["xn", "buffer"], ["held_b"], ["SAE"], ["held"], ["xp", "Q"], ["OUTP"]]
# the risers of these nets run from the top track of the nfets' row to the bottom track of the
# pfets', so that each crosses both outputs' tracks
SPANNING = ("OUTN", "OUTP", "xn", "xp", "SAE")
PAIRED = ("OUTN", "OUTP")

# met4 lines between the rows, and out of the cell, each at a terminal of the upper row
RISERS = {"SAE": None, "xn": ("inp", "D"), "xp": ("inn", "D"), "OUTN": ("latch_nn", "D"),
          "OUTP": ("latch_np", "D"), "held": ("set_nb", "D"), "held_b": ("reset_nb", "D"),
          "buffer": ("buffer_n", "D"), "Q": ("drive_n", "D")}
INPUTS = {"INP": ("inp", "G"), "INN": ("inn", "G")}


def sizes(tail=TAIL, pair=PAIR, latch_n=LATCH_N, latch_p=LATCH_P, reset=RESET, nand_n=NAND_N, nand_p=NAND_P,
          buffer_n=BUFFER_N, buffer_p=BUFFER_P):
    """Size of each drawn device; the tail is drawn as two halves either side of the centre line."""
    width, length, fingers = tail
    if fingers % 4:
        raise DrawError(f"the tail's {fingers} fingers do not split into two even halves")
    half = (width, length, fingers // 2)
    found = {"tail_l": half, "inp": pair, "latch_nn": latch_n, "latch_pn": latch_p, "reset_outn": reset,
             "reset_xn": reset, "buffer_n": buffer_n[0], "drive_n": buffer_n[1], "buffer_p": buffer_p[0],
             "drive_p": buffer_p[1]}
    found.update({MIRROR[name]: found[name] for name in list(found) if name in MIRROR})
    for gate in ("set", "reset"):
        found.update({f"{gate}_na": nand_n, f"{gate}_nb": nand_n, f"{gate}_pa": nand_p, f"{gate}_pb": nand_p})
    return found


@dataclass
class Row:
    devices: dict
    nets: dict
    left: int
    right: int


def _row(cell, kind, left_half, right_extra, found, y):
    """One row of devices: the left half from the centre line outwards with the
    first source comb on the centre line, its mirror image, then the extra
    devices further right."""
    devices, nets = {}, {}
    cursor = None
    for index, (name, gate, drain, source) in enumerate(left_half):
        size = found[name]
        width = logic.size_nm(size)[0]
        before, after = logic.footprint(size, kind)
        if index == 0:
            x = -logic.PIN_WIDTH // 2 - logic.comb_offset(size, kind) - width
        else:
            x = cursor - after - width
        cursor = x - before - DEVICE_GAP
        devices[name] = logic.place(cell, name, size, kind, x, y)
        nets[name] = {"G": gate, "D": drain, "S": source}
        mirror = MIRROR[name]
        devices[mirror] = logic.place(cell, mirror, found[mirror], kind, -x - width, y, flipped=True)
        nets[mirror] = {terminal: MIRROR.get(net, net) for terminal, net in nets[name].items()}

        # the implants of the two devices beside the centre line are one, closer than their spacing
        if index == 0:
            grow = tech.rule("implant_diff_enclosure")
            implant = logic.FLAVOUR[kind][0]
            first = devices[name].diffusion
            draw.rect(cell, implant, first.right, first.bottom - grow, -first.right, first.top + grow)
    left = cursor + DEVICE_GAP
    cursor = -left + GROUP_GAP
    for name, gate, drain, source in right_extra:
        size = found[name]
        before, after = logic.footprint(size, kind)
        devices[name] = logic.place(cell, name, size, kind, cursor + before, y)
        nets[name] = {"G": gate, "D": drain, "S": source}
        cursor += before + logic.size_nm(size)[0] + after + DEVICE_GAP
    return Row(devices, nets, left, cursor - DEVICE_GAP)


def _tracks(centre, count):
    """Track centres of a row, evenly either side of its devices' centre line."""
    return [centre + tech.snap((2 * index - count + 1) * logic.TRACK_PITCH // 2, up=False) for index in range(count)]


def _wire(cell, row, tracks, plan, rails, risers, ring):
    """Each terminal up to its net's track, then each net's segment along its track;
    the supply terminals run into the ring instead."""
    height = {net: y for y, nets in zip(tracks, plan) for net in nets}
    spans = {}
    middle = ring_width() // 2
    for name, device in row.devices.items():
        for terminal, net in row.nets[name].items():
            if net in rails:
                source = device.source
                if rails[net] == "top":
                    low, high = source.top, ring.top + middle
                else:
                    low, high = ring.bottom - middle, source.bottom
                draw.rect(cell, "met1", source.left, low, source.right, high)
                continue
            if net not in height:
                raise DrawError(f"net {net} of {name} has no track")
            logic.connect(cell, device, terminal, height[net])

            # a terminal of either output reaches past both outputs' tracks, as its mirror image does
            if net in PAIRED and terminal != "S":
                for other in PAIRED:
                    logic.reach(cell, device, terminal, height[other])
            x = logic.terminal_x(device, terminal)
            spans.setdefault(net, []).append(x)
    for net, x in risers.items():
        if net in height:
            spans.setdefault(net, []).append(x)
    # the two outputs run over the same length
    if all(net in spans for net in PAIRED):
        both = [x for net in PAIRED for x in spans[net]]
        for net in PAIRED:
            spans[net] = [min(both), max(both)]
    for net, xs in spans.items():
        logic.track(cell, height[net], min(xs), max(xs))

    # nets that share a track keep the met3 spacing along it
    for y, nets in zip(tracks, plan):
        ends = sorted((min(spans[net]), max(spans[net]), net) for net in nets if net in spans)
        for (_, right, first), (left, _, second) in zip(ends, ends[1:]):
            if left - right < logic.TRACK_WIDTH + tech.rule("met3_space"):
                raise DrawError(f"{first} and {second} overlap on the track at {y} nm")
    return height, spans


def sense_latch(tail=TAIL, pair=PAIR, latch_n=LATCH_N, latch_p=LATCH_P, reset=RESET, nand_n=NAND_N,
                nand_p=NAND_P, buffer_n=BUFFER_N, buffer_p=BUFFER_P, kit=tech.KIT):
    """StrongARM, SR latch and output inverters: the nfets in a p+ ring above the
    pfets in an n+ ring. The StrongARM's devices are a mirror image about x = 0,
    and OUTN and OUTP run on the outermost tracks of both rows over one span,
    with equal metal on every layer; the SR latch and the inverters stand right
    of it. INP and INN leave the top edge and Q the bottom edge in met4; SAE
    crosses the cell in met3."""
    return drawn(tail, pair, latch_n, latch_p, reset, nand_n, nand_p, buffer_n, buffer_p, kit)[0]


def drawn(tail=TAIL, pair=PAIR, latch_n=LATCH_N, latch_p=LATCH_P, reset=RESET, nand_n=NAND_N, nand_p=NAND_P,
          buffer_n=BUFFER_N, buffer_p=BUFFER_P, kit=tech.KIT):
    """The sense latch's cell, with the rows of nfets and pfets as placed."""
    tech.kit_root(kit)
    found = sizes(tail, pair, latch_n, latch_p, reset, nand_n, nand_p, buffer_n, buffer_p)
    layout = draw.new_layout()
    cell = layout.create_cell("sense_latch")
    width = ring_width()

    # rows, the nfets' centred on y = 0 and the pfets' below
    n_tracks = _tracks(0, len(N_TRACKS))
    reach = logic.VIA2_PAD[1] // 2 + SUPPLY_CLEARANCE
    n_inner_bottom = n_tracks[0] - reach
    p_inner_top = n_inner_bottom - 2 * width - RING_SPACE
    p_centre = p_inner_top - reach - (len(P_TRACKS) - 1) * logic.TRACK_PITCH // 2
    p_tracks = _tracks(p_centre, len(P_TRACKS))
    nrow = _row(cell, "nfet_01v8", N_LEFT, N_RIGHT, found, 0)
    prow = _row(cell, "pfet_01v8", P_LEFT, P_RIGHT, found, p_centre)

    n_inner = kdb.Box(nrow.left - RING_CLEARANCE, n_inner_bottom, nrow.right + RING_CLEARANCE,
                      n_tracks[-1] + reach)
    p_inner = kdb.Box(prow.left - RING_CLEARANCE, p_tracks[0] - reach, prow.right + RING_CLEARANCE, p_inner_top)
    vss = guard_around(cell, n_inner.left, n_inner.bottom, n_inner.right, n_inner.top, "p")
    vdd = guard_around(cell, p_inner.left, p_inner.bottom, p_inner.right, p_inner.top, "n")

    # risers at terminals of the nfet row, SAE's on the centre line
    risers = {}
    for net, place in RISERS.items():
        risers[net] = 0 if place is None else logic.terminal_x(nrow.devices[place[0]], place[1])
    xs = sorted(risers.values()) + sorted(logic.terminal_x(nrow.devices[name], terminal)
                                          for name, terminal in INPUTS.values())
    xs.sort()
    for a, b in zip(xs, xs[1:]):
        if b - a < logic.TRACK_WIDTH + tech.rule("met4_space"):
            raise DrawError(f"met4 risers at {a} and {b} nm are too close")
    n_height, _ = _wire(cell, nrow, n_tracks, N_TRACKS, {"VSS": "top"}, risers, n_inner)
    p_height, _ = _wire(cell, prow, p_tracks, P_TRACKS, {"VDD": "bottom"}, risers, p_inner)

    # outline: the rings with their implant and n-well
    grow = tech.rule("implant_diff_enclosure")
    well = tech.rule("nwell_ntap_enclosure")
    top_edge = n_inner.top + width + grow
    bottom_edge = p_inner.bottom - width - well
    left_edge = min(n_inner.left - width - grow, p_inner.left - width - well)
    right_edge = max(n_inner.right + width + grow, p_inner.right + width + well)
    half = logic.TRACK_WIDTH // 2

    for net, x in risers.items():
        low = p_height[net] if net != "Q" else bottom_edge + half
        high = n_height[net]
        if net in SPANNING:
            low, high = p_tracks[0], n_tracks[-1]
        draw.rect(cell, "met4", x - half, low - half, x + half, high + half)
        for y in (n_height[net], p_height[net]):
            logic.stack(cell, x, y, "met3", "met4")
    for net, (name, terminal) in INPUTS.items():
        x = logic.terminal_x(nrow.devices[name], terminal)
        y = n_height[net]
        logic.stack(cell, x, y, "met3", "met4")
        draw.rect(cell, "met4", x - half, y - half, x + half, top_edge)
        draw.pin(cell, "met4", net, kdb.Box(x - half, top_edge - logic.TRACK_WIDTH, x + half, top_edge))
    q = risers["Q"]
    draw.pin(cell, "met4", "Q", kdb.Box(q - half, bottom_edge, q + half, bottom_edge + logic.TRACK_WIDTH))

    # SAE from side to side
    sae = p_height["SAE"]
    draw.rect(cell, "met3", left_edge, sae - half, right_edge, sae + half)
    for x in (left_edge, right_edge - logic.TRACK_WIDTH):
        draw.pin(cell, "met3", "SAE", kdb.Box(x, sae - half, x + logic.TRACK_WIDTH, sae + half))
    draw.pin(cell, "met1", "VSS", vss)
    draw.pin(cell, "met1", "VDD", vdd)
    cell.flatten(-1, True)
    return cell, nrow, prow
