import argparse
import sys
from pathlib import Path

from kasp import draw, tech
from kasp.blocks.romcol import BITS, CELL_LENGTH, CELL_WIDTH, ROW_PITCH, WORDS
from kasp.draw import rect
from kasp.params import ParameterError, nm
from kasp.primitives.guard import guard_around, ring_width
from kasp.romcode import CODE, CodeError, read_code

# half the gap between the data and reference columns, where the gate contacts sit
CENTRE = 600
RING_GAP = 700
BITLINE_WIDTH = 400
PORTS = [f"R{word}" for word in range(WORDS)] + ["BL", "REF", "VSS"]


def check_bit(bit):
    if not isinstance(bit, int) or isinstance(bit, bool) or not 0 <= bit < BITS:
        raise ParameterError(f"bit = {bit!r} must be a whole number from 0 to {BITS - 1}")
    return bit


def stored(bit, code=CODE):
    """Value of the bit in each word, word 0 first."""
    return tuple((word >> check_bit(bit)) & 1 for word in read_code(code))


def diffusion_end():
    """Length of a drain or a source from the gate edge to the end of the diffusion."""
    rule = tech.rule
    return max(rule("diff_gate_extension"),
               rule("licon_gate_space") + rule("licon_size") + rule("diff_licon_end"))


def least_pitch():
    """Smallest row pitch in nm at which the cells of two rows and their contacts keep their spacings."""
    rule = tech.rule
    length = nm(CELL_LENGTH, "length")

    # how far each layer of a row reaches from the row's centre
    li = length // 2 + rule("licon_gate_space") + rule("licon_size")
    reach = {"diff": length // 2 + diffusion_end(), "li": li, "met1": li + rule("met1_mcon_end"),
             "poly": length // 2, "npc": rule("licon_size") // 2 + rule("npc_polycon_enclosure"),
             "met3": row_line_half()}
    space = {"diff": "difftap_space", "li": "li_space", "met1": "met1_space", "poly": "poly_space",
             "npc": "npc_space", "met3": "met3_space"}
    return tech.snap(max(2 * reach[layer] + rule(space[layer]) for layer in reach))


def row_line_half():
    """Half the height of a met3 row line, which holds the via2 of the gate contact."""
    return tech.snap(tech.rule("via2_size") // 2 + tech.rule("met3_via2_enclosure"))


def check_pitch(row_pitch):
    pitch = nm(row_pitch, "row_pitch")
    least = least_pitch()
    if pitch < least:
        raise ParameterError(f"row_pitch = {row_pitch} um is below {least / 1000} um, the least pitch at which "
                             "the cells of two rows and their contacts keep their spacings")
    return pitch


def cell_name(bit=0, code=CODE, row_pitch=ROW_PITCH):
    """rom_array_bN for the product's code at the column's pitch; another code
    adds the bit's stored values as hex (word 0 in the lowest bit), another
    pitch adds it in nm."""
    values = stored(bit, code)
    pitch = check_pitch(row_pitch)
    name = f"rom_array_b{bit}"
    if values != stored(bit, CODE):
        name += f"_c{sum(value << word for word, value in enumerate(values)):04x}"
    if pitch != nm(ROW_PITCH, "row_pitch"):
        name += f"_p{pitch}"
    return name


def cell_junction():
    """Area (um2) and perimeter (um) of the drain, and of the source, of one
    cell: a diffusion end of its own, gate edge included as Magic extracts it."""
    width = CELL_WIDTH
    end = diffusion_end() / 1000
    area = round(width * end, 6)
    perimeter = round(2 * (width + end), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def row_y(word, row_pitch=ROW_PITCH):
    """Centre of a word's gate and row line in the cell, in nm."""
    pitch = nm(row_pitch, "row_pitch")
    return word * pitch + tech.snap(pitch // 2, up=False)


def rom_array(bit=0, code=CODE, row_pitch=ROW_PITCH, kit=tech.KIT):
    """The cells of one bit: a data and a reference column of nfets, one row a
    word, the data drain contacted where the word stores 0, in one p+ ring."""
    tech.kit_root(kit)
    name = cell_name(bit, code, row_pitch)
    values = stored(bit, code)
    rule = tech.rule
    width = nm(CELL_WIDTH, "cell width")
    length = nm(CELL_LENGTH, "cell length")
    end = diffusion_end()
    half = length // 2 + end
    layout = draw.new_layout()
    cell = layout.create_cell(name)

    # columns and ring
    columns = {"BL": (-CENTRE - width, -CENTRE), "REF": (CENTRE, CENTRE + width)}
    rows = [row_y(word, row_pitch) for word in range(WORDS)]
    inner_x = CENTRE + width + RING_GAP
    bottom, top = rows[0] - half - RING_GAP, rows[-1] + half + RING_GAP
    ring = guard_around(cell, -inner_x, bottom, inner_x, top, "p")

    # the lines reach the outline, which the ring's implant sets
    grow = rule("implant_diff_enclosure")
    outer_x = inner_x + ring_width() + grow
    outer_bottom, outer_top = bottom - ring_width() - grow, top + ring_width() + grow
    rect(cell, "nsdm", -CENTRE - width - grow, rows[0] - half - grow, CENTRE + width + grow, rows[-1] + half + grow)

    for word, y in enumerate(rows):
        _gate(cell, y, length, width, outer_x)
        for net, (left, right) in columns.items():
            rect(cell, "diff", left, y - half, right, y + half)
            contacted = net == "REF" or not values[word]
            _contacts(cell, left, right, y + length // 2, 1, contacted)
            source = _contacts(cell, left, right, y - length // 2, -1, True)

            # source out to the ring, drain up to the bitline
            if net == "BL":
                rect(cell, "met1", -inner_x - ring_width(), source.bottom, source.right, source.top)
            else:
                rect(cell, "met1", source.left, source.bottom, inner_x + ring_width(), source.top)
            centre = (left + right) // 2
            pad = y + length // 2 + rule("licon_gate_space") + rule("licon_size") // 2
            via = rule("via_size") // 2
            rect(cell, "via", centre - via, pad - via, centre + via, pad + via)

    # bitlines, mirror images about the centre line, from edge to edge
    for net, (left, right) in columns.items():
        centre = (left + right) // 2
        line = rect(cell, "met2", centre - BITLINE_WIDTH // 2, outer_bottom, centre + BITLINE_WIDTH // 2, outer_top)
        draw.pin(cell, "met2", net, draw.kdb.Box(line.left, outer_bottom, line.right, bottom))
    for word, y in enumerate(rows):
        draw.pin(cell, "met3", f"R{word}", draw.kdb.Box(-outer_x, y - row_line_half(), outer_x, y + row_line_half()))
    draw.pin(cell, "met1", "VSS", ring)
    return cell


def _gate(cell, y, length, width, outer_x):
    """Poly across both columns, contacted at the centre up to the met3 row line."""
    rule = tech.rule
    reach = CENTRE + width + rule("poly_endcap")
    rect(cell, "poly", -reach, y - length // 2, reach, y + length // 2)
    licon = rule("licon_size") // 2
    rect(cell, "licon", -licon, y - licon, licon, y + licon)
    npc = licon + rule("npc_polycon_enclosure")
    rect(cell, "npc", -npc, y - npc, npc, y + npc)
    li = licon + rule("li_licon_end")
    rect(cell, "li", -li, y - li, li, y + li)
    rect(cell, "mcon", -licon, y - licon, licon, y + licon)
    met1 = rule("via_size") // 2 + rule("met1_via_end")
    rect(cell, "met1", -met1, y - met1, met1, y + met1)
    via = rule("via_size") // 2
    rect(cell, "via", -via, y - via, via, y + via)
    met2 = tech.snap(rule("via2_size") // 2 + rule("met2_via2_end"))
    rect(cell, "met2", -met2, y - met2, met2, y + met2)
    via2 = rule("via2_size") // 2
    rect(cell, "via2", -via2, y - via2, via2, y + via2)
    rect(cell, "met3", -outer_x, y - row_line_half(), outer_x, y + row_line_half())


def _contacts(cell, left, right, edge, side, contacted):
    """Diffusion contacts of a drain (side 1, above the gate edge) or a source
    (side -1, below), with their li and met1. A stored 1 leaves out the
    diffusion contacts alone, so the metal above is the same for every code."""
    rule = tech.rule
    near = edge + side * rule("licon_gate_space")
    far = near + side * rule("licon_size")
    inset = rule("diff_licon_enclosure")
    if contacted:
        draw.cuts(cell, "licon", left + inset, near, right - inset, far, rule("licon_size"), rule("licon_space"))
    li = rect(cell, "li", left + inset, near, right - inset, far)
    count = draw.cuts(cell, "mcon", li.left, li.bottom, li.right, li.top, rule("mcon_size"), rule("mcon_space"))
    span = count * rule("mcon_size") + (count - 1) * rule("mcon_space")
    first = tech.snap((li.left + li.right - span) // 2, up=False)
    return rect(cell, "met1", first - rule("met1_mcon_end"), li.bottom - rule("met1_mcon_end"),
                first + span + rule("met1_mcon_end"), li.top + rule("met1_mcon_end"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasp.blocks.rom_array",
                                     description="Write the GDS of the cell array of one bit of the ROM column.")
    parser.add_argument("bit", help="bit of the word, 0 to 7")
    parser.add_argument("--code", type=Path, default=CODE, help="code file, one word of two hex digits a line")
    parser.add_argument("--row-pitch", default=ROW_PITCH, help="row pitch in um")
    parser.add_argument("--out", type=Path, default=Path("."), help="folder for CELL.gds")
    args = parser.parse_args(argv)
    try:
        bit = int(args.bit)
    except ValueError:
        bit = args.bit
    try:
        cell = rom_array(bit, args.code, args.row_pitch)
    except (ParameterError, CodeError, tech.KitError) as error:
        print(f"rom_array: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    cell.layout().write(str(args.out / f"{cell.name}.gds"))
    print(f"gds {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
