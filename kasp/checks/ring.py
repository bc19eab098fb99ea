import argparse
import sys

import klayout.db as kdb

from kasp import tech
from kasp.checks import region
from kasp.primitives.guard import ring_width

# licons along a side may be no further apart than this, in nm
MAX_CONTACT_GAP = 2 * tech.rule("licon_space") + tech.rule("licon_size")

TOP = "the top cell"


def largest_gap(places, start, end):
    """Longest stretch of a side, ends included, between contact centres."""
    points = [start] + sorted(places) + [end]
    return max(b - a for a, b in zip(points, points[1:]))


def drawn(layout, cell, name):
    """Shapes of a layer drawn in the cell itself, none from its children."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.shapes(index))


def gates(layers):
    """Transistor gates and resistor bodies among poly, diff and poly.res."""
    poly, diff, resistor = layers
    return (poly & diff) + (poly & resistor)


def devices(layout, cell):
    return gates(region(layout, cell, name) for name in ("poly", "diff", "poly.res"))


def loop_faults(ring, inside, layers):
    """Cover and contacts of one closed tap loop; inside is the area it closes."""
    faults = []
    for metal in ("li", "met1"):
        bare = ring - layers[metal]
        if not bare.is_empty():
            faults.append(f"{metal} leaves {bare.area() / 1e6:.3f} um2 of the ring uncovered")

    # contacts along each side of the ring
    cuts = layers["licon"] & ring
    box = inside.bbox()
    sides = {
        "bottom": (lambda c: c.y < box.bottom, lambda c: c.x),
        "top": (lambda c: c.y > box.top, lambda c: c.x),
        "left": (lambda c: c.x < box.left, lambda c: c.y),
        "right": (lambda c: c.x > box.right, lambda c: c.y),
    }
    centres = [cut.bbox().center() for cut in cuts.each()]
    outer = ring.bbox()
    for side, (on_side, along) in sides.items():
        places = sorted(along(c) for c in centres if on_side(c))
        if not places:
            faults.append(f"no contact on the {side} side")
            continue
        span = (outer.left, outer.right) if side in ("top", "bottom") else (outer.bottom, outer.top)
        gap = largest_gap(places, *span)
        if gap > MAX_CONTACT_GAP:
            faults.append(f"a gap of {gap / 1000:.3f} um between contacts on the {side} side")
    return faults


def cover_layers(layout, cell):
    return {name: region(layout, cell, name) for name in ("li", "met1", "licon")}


def ring_faults(layout, cell):
    """What keeps the cell's tap ring from being one closed, contacted loop
    around every transistor gate and resistor body; an empty list for a good
    ring. A cell with both nfets and pfets needs a ring of each kind instead."""
    faults = []
    tap = region(layout, cell, "tap").merged()
    found = devices(layout, cell)
    if found.is_empty():
        faults.append("no device in the cell")
    kinds = {name: found & region(layout, cell, implant) for name, implant in (("nfet", "nsdm"), ("pfet", "psdm"))}
    if all(not gates.is_empty() for gates in kinds.values()):
        return faults + kind_faults(layout, cell, tap, kinds)
    rings = [polygon for polygon in tap.each() if polygon.holes() == 1]
    if len(rings) != 1:
        return faults + [f"{len(rings)} closed tap loops, not one"]
    ring = kdb.Region(rings[0])
    inside = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    outside = found.merged() - inside
    if not outside.is_empty():
        faults.append(f"{outside.count()} devices outside the ring")
    return faults + loop_faults(ring, inside, cover_layers(layout, cell))


def kind_faults(layout, cell, tap, kinds):
    """Nfets inside contacted p+ loops, and pfets inside contacted n+ loops in an n-well."""
    faults = []
    layers = cover_layers(layout, cell)
    implants = {"p": region(layout, cell, "psdm"), "n": region(layout, cell, "nsdm")}
    inside = {"p": kdb.Region(), "n": kdb.Region()}
    for ring, hole in loops(tap):
        kind = loop_kind(ring, implants)
        if kind is None:
            faults.append(f"a tap loop at {ring.bbox()} has no implant")
            continue
        inside[kind] += hole
        faults += [f"{kind}+ ring at {ring.bbox()}: {fault}" for fault in loop_faults(ring, hole, layers)]
    for device, kind in (("nfet", "p"), ("pfet", "n")):
        outside = kinds[device].merged().not_inside(inside[kind].merged())
        if not outside.is_empty():
            faults.append(f"{outside.count()} {device} gates outside a {kind}+ ring")
    bare = kinds["pfet"].merged().not_inside(region(layout, cell, "nwell").merged())
    if not bare.is_empty():
        faults.append(f"{bare.count()} pfet gates outside an n-well")
    return faults


def loop_kind(ring, implants):
    """The implant, "p" or "n", that covers more of a tap loop; None where neither covers any."""
    areas = {name: (ring & implant).area() for name, implant in implants.items()}
    kind = max(areas, key=areas.get)
    return kind if areas[kind] > 0 else None


def loops(tap):
    """Every hole of the merged tap as (ring, inside).

    Rings that touch merge into one polygon with several holes, so the ring of
    each hole is then cut back to a band one guard ring wide around it."""
    found = []
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            ring = kdb.Region(polygon)
            if polygon.holes() > 1:
                ring &= inside.sized(ring_width())
            found.append((ring, inside))
    return found


def owners(layout, cell):
    """Devices by where they come from: each placement of a child cell with
    devices, then the shapes drawn in the cell itself."""
    by_cell = {}
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        if child.cell_index() not in by_cell:
            by_cell[child.cell_index()] = devices(layout, child)
        if by_cell[child.cell_index()].is_empty():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            shift = trans.disp * layout.dbu
            found.append((f"{child.name} at {shift.x:g},{shift.y:g}",
                          by_cell[child.cell_index()].transformed(trans)))
    own = gates(drawn(layout, cell, name) for name in ("poly", "diff", "poly.res"))
    if not own.is_empty():
        found.append((TOP, own))
    return found


def block_faults(layout, cell, placed):
    """What keeps a block from having every device of each placement inside a
    contacted tap loop of its own, and one more such loop around the whole."""
    faults = []
    layers = cover_layers(layout, cell)
    found = loops(region(layout, cell, "tap").merged())
    everything = devices(layout, cell)

    # outer ring
    outer = None
    for index, (ring, inside) in enumerate(found):
        others = [other for number, (other, _) in enumerate(found) if number != index]
        if (everything - inside).is_empty() and all((other - inside).is_empty() for other in others):
            outer = index
    if outer is None:
        faults.append("no tap loop around the whole block")
    else:
        faults += [f"outer ring: {fault}" for fault in loop_faults(*found[outer], layers)]

    # own rings, each holding the devices of one placement only
    own = {label: kdb.Region() for label, _ in placed}
    for index, (ring, inside) in enumerate(found):
        if index == outer:
            continue
        holders = [label for label, shapes in placed if not (shapes & inside).is_empty()]
        if len(holders) != 1:
            continue
        own[holders[0]] += inside
        faults += [f"ring around {holders[0]}: {fault}" for fault in loop_faults(ring, inside, layers)]
    for label, shapes in placed:
        outside = shapes.merged().not_inside(own[label])
        if not outside.is_empty():
            faults.append(f"{outside.count()} devices of {label} outside a ring of their own")
    return faults


def cell_faults(gds, name):
    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        return [f"cannot read {gds}: {error}"]
    if not layout.has_cell(name):
        return [f"no such cell in {gds}"]
    cell = layout.cell(name)

    # a cell with placed devices is a block
    placed = owners(layout, cell)
    if any(label != TOP for label, _ in placed):
        return block_faults(layout, cell, placed)
    return ring_faults(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.checks.ring",
                                     description="Check the tap rings of a cell in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    faults = cell_faults(args.gds, args.cell)
    for fault in faults:
        print(f"ring {args.cell}: {fault}")
    print(f"ring {args.cell}: {'fail' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
