import argparse
import sys

import klayout.db as kdb

from kasp import tech
from kasp.checks import region

# licons along a side may be no further apart than this, in nm
MAX_CONTACT_GAP = 2 * tech.rule("licon_space") + tech.rule("licon_size")


def largest_gap(places, start, end):
    """Longest stretch of a side, ends included, between contact centres."""
    points = [start] + sorted(places) + [end]
    return max(b - a for a, b in zip(points, points[1:]))


def ring_faults(layout, cell):
    """What keeps the cell's tap ring from being one closed, contacted loop
    around every transistor gate and resistor body; an empty list for a good
    ring."""
    faults = []
    tap = region(layout, cell, "tap").merged()
    poly = region(layout, cell, "poly")
    devices = (poly & region(layout, cell, "diff")) + (poly & region(layout, cell, "poly.res"))
    if devices.is_empty():
        faults.append("no device in the cell")
    rings = [polygon for polygon in tap.each() if polygon.holes() == 1]
    if len(rings) != 1:
        return faults + [f"{len(rings)} closed tap loops, not one"]
    ring = rings[0]
    inside = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    outside = devices.merged() - inside
    if not outside.is_empty():
        faults.append(f"{outside.count()} devices outside the ring")
    for metal in ("li", "met1"):
        bare = kdb.Region(ring) - region(layout, cell, metal)
        if not bare.is_empty():
            faults.append(f"{metal} leaves {bare.area() / 1e6:.3f} um2 of the ring uncovered")

    # contacts along each side of the ring
    cuts = region(layout, cell, "licon") & kdb.Region(ring)
    box = inside.bbox()
    sides = {
        "bottom": (lambda c: c.y < box.bottom, lambda c: c.x),
        "top": (lambda c: c.y > box.top, lambda c: c.x),
        "left": (lambda c: c.x < box.left, lambda c: c.y),
        "right": (lambda c: c.x > box.right, lambda c: c.y),
    }
    centres = [cut.bbox().center() for cut in cuts.each()]
    outer = kdb.Region(ring).bbox()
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.checks.ring",
                                     description="Check the tap ring of a cell in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    layout = kdb.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"ring {args.cell}: cannot read {args.gds}: {error}")
        return 1
    if not layout.has_cell(args.cell):
        print(f"ring {args.cell}: no such cell in {args.gds}")
        return 1
    faults = ring_faults(layout, layout.cell(args.cell))
    for fault in faults:
        print(f"ring {args.cell}: {fault}")
    print(f"ring {args.cell}: {'fail' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
