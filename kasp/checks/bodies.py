import argparse
import re
import sys

import klayout.db as kdb

from kasp.checks import region

TOLERANCE_PCT = 1.0
MODEL = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")


class BodyError(ValueError):
    pass


def drawn_bodies(layout, cell):
    """Width and length in um of every res_high_po body in a cell: the
    resistor marker on poly inside the precision-resistor implant, its length
    along the side on which the poly runs on into the heads."""
    poly = region(layout, cell, "poly").merged()
    marked = (region(layout, cell, "poly.res") & poly & region(layout, cell, "rpm")).merged()
    bodies = []
    for polygon in marked.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise BodyError(f"resistor body at {box} is not a rectangle")
        strip = poly.interacting(kdb.Region(box)).bbox()
        if strip.height() > box.height() and strip.width() == box.width():
            width, length = box.width(), box.height()
        elif strip.width() > box.width() and strip.height() == box.height():
            width, length = box.height(), box.width()
        else:
            raise BodyError(f"resistor body at {box} has no poly head on either axis")
        bodies.append((width / 1000, length / 1000))
    return sorted(bodies)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BodyError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _value(text):
    text = text.strip("'\"{}")
    try:
        return float(text)
    except ValueError:
        raise BodyError(f"parameter value {text!r} is not a number") from None


def schematic_bodies(text, top):
    """Width and length in um of every res_high_po in a SPICE netlist,
    through the subcircuits below the top cell."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BodyError(f"subcircuit without a name: {line!r}")
            current = cells.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x" and current is not None:
            current.append(words)
    if top not in cells:
        raise BodyError(f"no subcircuit {top} in the netlist")
    return sorted(_expand(cells, top, []))


def _expand(cells, name, stack):
    if name in stack:
        raise BodyError(f"subcircuit {name} instantiates itself")
    found = []
    for words in cells[name]:
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not positional:
            raise BodyError(f"instance {words[0]} names no subcircuit")
        model = positional[-1]
        match = MODEL.match(model)
        if match:
            params = {key.lower(): value for key, value in params.items()}
            if "l" not in params:
                raise BodyError(f"resistor {words[0]} has no l")
            if "w" in params:
                width = _value(params["w"])
            elif match.group(1) is not None:
                width = int(match.group(1)) + int(match.group(2)) / 10 ** len(match.group(2))
            else:
                raise BodyError(f"resistor {words[0]} has no w")
            found.append((width, _value(params["l"])))
        elif model in cells:
            found += _expand(cells, model, stack + [name])
    return found


def compare(drawn, schematic, tolerance=TOLERANCE_PCT):
    """Faults between drawn and schematic bodies, each list sorted; an empty
    list when every pair agrees within the tolerance in per cent."""
    if not schematic:
        return ["the schematic has no res_high_po"]
    if len(drawn) != len(schematic):
        return [f"{len(drawn)} bodies drawn against {len(schematic)} in the schematic"]
    faults = []
    for (drawn_w, drawn_l), (want_w, want_l) in zip(drawn, schematic):
        for name, got, want in (("w", drawn_w, want_w), ("l", drawn_l, want_l)):
            error = abs(got - want) / want * 100
            if error > tolerance:
                faults.append(f"{name} drawn {got:g} um against {want:g} um in the schematic "
                              f"({error:.2f} %)")
    return faults


def largest_difference(drawn, schematic):
    return max(abs(got - want) / want * 100
               for pair in zip(drawn, schematic) for got, want in zip(*pair))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.checks.bodies",
                                     description="Compare drawn res_high_po bodies with the schematic.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    layout = kdb.Layout()
    try:
        layout.read(args.gds)
        text = open(args.netlist).read()
    except (RuntimeError, OSError) as error:
        print(f"bodies {args.cell}: cannot read input: {error}")
        return 1
    if not layout.has_cell(args.cell):
        print(f"bodies {args.cell}: no such cell in {args.gds}")
        return 1
    try:
        drawn = drawn_bodies(layout, layout.cell(args.cell))
        schematic = schematic_bodies(text, args.cell)
    except BodyError as error:
        print(f"bodies {args.cell}: {error}")
        return 1
    faults = compare(drawn, schematic)
    for fault in faults:
        print(f"bodies {args.cell}: {fault}")
    if not faults:
        print(f"bodies {args.cell}: {len(drawn)} bodies, largest difference "
              f"{largest_difference(drawn, schematic):.3f} %")
    print(f"bodies {args.cell}: {'fail' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
