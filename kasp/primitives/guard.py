from kasp import draw, tech
from kasp.draw import rect
from kasp.params import ParameterError, nm

KINDS = {"p": ("psdm", "VSS"), "n": ("nsdm", "VDD")}


def ring_width():
    return tech.snap(tech.rule("licon_size") + 2 * tech.rule("tap_licon_end"))


def _sides(x1, y1, x2, y2, width):
    """Four rectangles of a ring whose inner edge is the given box."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def _side_cuts(cell, name, x1, y1, x2, y2, width, inset, size, space):
    """Cuts along every side; the left and right rows stop short of the
    corner rows by one spacing."""
    margin = (width - size) // 2
    gap = space - margin
    for index, (a, b, c, d) in enumerate(_sides(x1, y1, x2, y2, width)):
        if index < 2:
            draw.cuts(cell, name, a + inset, b + margin, c - inset, d - margin, size, space)
        else:
            draw.cuts(cell, name, a + margin, b + gap, c - margin, d - gap, size, space)


def guard_around(cell, x1, y1, x2, y2, kind="p"):
    """Tap ring in li1 and met1 around a box, contacted along its whole length;
    the n+ ring sits in an n-well that covers the box too. Returns the bottom
    met1 side for a pin."""
    if kind not in KINDS:
        raise ParameterError(f"ring kind {kind!r} is not drawn; choose from {', '.join(KINDS)}")
    implant, _ = KINDS[kind]
    width = ring_width()
    for box in _sides(x1, y1, x2, y2, width):
        for name in ("tap", "li", "met1"):
            rect(cell, name, *box)
    enclosure = tech.rule("implant_diff_enclosure")
    for a, b, c, d in _sides(x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure,
                             width + 2 * enclosure):
        rect(cell, implant, a, b, c, d)
    if kind == "n":
        well = width + tech.rule("nwell_ntap_enclosure")
        rect(cell, "nwell", x1 - well, y1 - well, x2 + well, y2 + well)
    _side_cuts(cell, "licon", x1, y1, x2, y2, width, tech.rule("tap_licon_end"),
               tech.rule("licon_size"), tech.rule("licon_space"))
    _side_cuts(cell, "mcon", x1, y1, x2, y2, width, tech.rule("met1_mcon_end"),
               tech.rule("mcon_size"), tech.rule("mcon_space"))
    a, b, c, d = _sides(x1, y1, x2, y2, width)[0]
    return draw.kdb.Box(a, b, c, d)


def cell_name(inner_width=10.0, inner_height=10.0, kind="p"):
    width = nm(inner_width, "inner_width")
    height = nm(inner_height, "inner_height")
    if kind not in KINDS:
        raise ParameterError(f"ring kind {kind!r} is not drawn; choose from {', '.join(KINDS)}")
    return f"guard_{kind}_{width}x{height}"


def guard(inner_width=10.0, inner_height=10.0, kind="p", kit=tech.KIT):
    """A ring alone, its inner edge at the origin."""
    tech.kit_root(kit)
    name = cell_name(inner_width, inner_height, kind)
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    box = guard_around(cell, 0, 0, nm(inner_width, "inner_width"), nm(inner_height, "inner_height"), kind)
    draw.pin(cell, "met1", KINDS[kind][1], box)
    return cell
