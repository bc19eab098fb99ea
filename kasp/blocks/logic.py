from dataclasses import dataclass, field

import klayout.db as kdb

from kasp import draw, tech
from kasp.draw import DrawError, rect
from kasp.params import nm
from kasp.primitives.mos import FLAVOUR, draw_row

# a device is a row of fingers turned on its side: the fingers run along x and
# stack along y, the gate contacts make a met1 bar on one side, the sources a
# met1 comb on the other, and the drains a met2 bar over the middle of the row
PIN_WIDTH = 260
DRAIN_WIDTH = 300
TRACK_WIDTH = 330
TRACK_PITCH = 700
VIA1_PAD = (260, 320)
VIA2_PAD = (300, 370)
# a track runs on past its last via3 by the via's end rule
TRACK_END = 190
METALS = ("met1", "met2", "met3", "met4")
CUTS = {"met1": "via", "met2": "via2", "met3": "via3"}


@dataclass
class Device:
    """Where a placed device's terminals can be reached, in cell coordinates."""
    name: str
    kind: str
    diffusion: kdb.Box
    gate: kdb.Box
    source: kdb.Box
    drain: kdb.Box
    flipped: bool
    stripes: list = field(default_factory=list)

    def pin(self, terminal):
        return {"G": self.gate, "S": self.source, "D": self.drain}[terminal]


def size_nm(size):
    width, length, fingers = size
    return nm(width, "finger_width"), nm(length, "length"), fingers


def row_length(size):
    """Height of a device's diffusion, from the first stripe's end to the last."""
    _, length, fingers = size_nm(size)
    rule = tech.rule
    licon = rule("licon_size")
    sd = tech.snap(licon + 2 * rule("licon_gate_space"))
    end = tech.snap(max(rule("diff_gate_extension"), rule("licon_gate_space") + licon + rule("diff_licon_end")))
    return 2 * end + fingers * length + (fingers - 1) * sd


def place(cell, name, size, kind, x, y, flipped=False):
    """A device whose diffusion starts at x (its left edge) and is centred on y;
    its gate bar is on the left, or on the right when flipped."""
    width, length, fingers = size_nm(size)
    implant = FLAVOUR[kind][0]
    layout = cell.layout()
    scratch = layout.create_cell(f"{cell.name}_{name}")
    stripes = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    row = draw_row(scratch, length, width, ["G"] * fingers, stripes, {"G": ("top",)}, {}, {}, implant=implant)
    bottom = tech.snap(y - row.right // 2, up=False)

    # the row's top side, where its gate contacts are, turns to the left, or to the right when flipped
    if flipped:
        trans = kdb.Trans(1, True, x, bottom)
    else:
        trans = kdb.Trans(1, False, x + width, bottom)
    cell.insert(kdb.CellInstArray(scratch.cell_index(), trans))
    diffusion = kdb.Box(0, 0, row.right, width).transformed(trans)
    gate = row.gate_buses[("top", "G")].transformed(trans)

    # stripe metal as drawn, to find how far it reaches past the diffusion
    met1 = kdb.Region(scratch.shapes(draw.layer(scratch, "met1")))
    stripe_boxes = [box.bbox() for box in met1.each() if box.bbox().center().x == row.stripe_x[0]]
    if not stripe_boxes:
        raise DrawError(f"{name}: no stripe metal found")
    reach = max(-stripe_boxes[0].bottom, 0)
    half = PIN_WIDTH // 2
    placed = [(bottom + centre, net) for centre, net in zip(row.stripe_x, stripes)]

    # sources joined by a met1 comb on the side away from the gate
    space = tech.rule("met1_space")
    if flipped:
        comb = tech.snap(diffusion.left - reach - space - PIN_WIDTH, up=False)
    else:
        comb = tech.snap(diffusion.right + reach + space)
    sources = [yy for yy, net in placed if net == "S"]
    source = rect(cell, "met1", comb, sources[0] - half, comb + PIN_WIDTH, sources[-1] + half)
    middle = tech.snap(diffusion.center().x)
    for yy in sources:
        if flipped:
            rect(cell, "met1", comb, yy - half, middle, yy + half)
        else:
            rect(cell, "met1", middle, yy - half, comb + PIN_WIDTH, yy + half)

    # drains joined by a met2 bar over the middle of the diffusion
    centre = middle
    drains = [yy for yy, net in placed if net == "D"]
    for yy in drains:
        _cut(cell, "via", centre, yy)
    end = tech.rule("via_size") // 2 + tech.rule("met2_via_end")
    drain = rect(cell, "met2", centre - DRAIN_WIDTH // 2, drains[0] - end, centre + DRAIN_WIDTH // 2,
                 drains[-1] + end)
    return Device(name, kind, diffusion, gate, source, drain, flipped, placed)


def footprint(size, kind):
    """How far a device's shapes, with a stack on each terminal, reach left of its
    diffusion and right of it."""
    layout = draw.new_layout()
    cell = layout.create_cell("footprint")
    device = place(cell, "probe", size, kind, 0, 0)
    for terminal in "GSD":
        connect(cell, device, terminal, 0)
    box = cell.bbox()
    return -box.left, box.right - device.diffusion.width()


def comb_offset(size, kind):
    """From the right edge of a device's diffusion to the left edge of its source comb."""
    layout = draw.new_layout()
    cell = layout.create_cell("comb")
    device = place(cell, "probe", size, kind, 0, 0)
    return device.source.left - device.diffusion.right


def _cut(cell, name, x, y):
    size = tech.rule(f"{name}_size") // 2
    return rect(cell, name, x - size, y - size, x + size, y + size)


def pad(cell, metal, x, y, size):
    width, height = size
    return rect(cell, metal, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def stack(cell, x, y, low, high):
    """Vias from one metal up to another at a point, each with its pads."""
    first, last = METALS.index(low), METALS.index(high)
    if last <= first:
        raise DrawError(f"no via stack from {low} to {high}")
    pads = {"met1": VIA1_PAD, "met2": VIA2_PAD, "met3": (TRACK_END * 2, TRACK_WIDTH),
            "met4": (TRACK_WIDTH, TRACK_WIDTH)}
    for metal in METALS[first:last + 1]:
        pad(cell, metal, x, y, pads[metal])
    for metal in METALS[first:last]:
        _cut(cell, CUTS[metal], x, y)


def gate_x(device):
    """Where a via lands on a gate bar: on its outer side, clear of the stripe metal."""
    if device.flipped:
        return device.gate.left + VIA1_PAD[0] // 2
    return device.gate.right - VIA1_PAD[0] // 2


def terminal_x(device, terminal):
    if terminal == "G":
        return gate_x(device)
    return device.pin(terminal).center().x


def reach(cell, device, terminal, y):
    """Stretch a terminal's bar along y so that it covers y with room for a pad."""
    box = device.pin(terminal)
    metal = "met2" if terminal == "D" else "met1"
    half = VIA2_PAD[1] // 2 if terminal == "D" else VIA1_PAD[1] // 2
    if terminal == "G":
        left, right = box.left, box.right
        if device.flipped:
            right = max(right, box.left + VIA1_PAD[0])
        else:
            left = min(left, box.right - VIA1_PAD[0])
    else:
        left, right = box.left, box.right
    low, high = min(box.bottom, y - half), max(box.top, y + half)
    grown = rect(cell, metal, left, low, right, high)
    if terminal == "G":
        device.gate = device.gate + grown
    elif terminal == "S":
        device.source = device.source + grown
    else:
        device.drain = device.drain + grown


def connect(cell, device, terminal, y, high="met3"):
    """Take a terminal up to a track at y: the bar is stretched to y and stacked to the track's metal."""
    reach(cell, device, terminal, y)
    low = "met2" if terminal == "D" else "met1"
    stack(cell, terminal_x(device, terminal), y, low, high)


def track(cell, y, left, right, metal="met3"):
    """A horizontal wire through points from left to right, long enough for the metal's least area."""
    half = TRACK_WIDTH // 2
    shortest = tech.snap(-(-tech.rule("met3_area") // TRACK_WIDTH))
    grow = max(TRACK_END, tech.snap((shortest - (right - left)) // 2))
    return rect(cell, metal, left - grow, y - half, right + grow, y + half)
