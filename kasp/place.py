"""Cells placed in a block, and the wiring helpers that blocks share."""

from dataclasses import dataclass

import klayout.db as kdb

from kasp import draw, tech
from kasp.draw import rect


@dataclass
class Placed:
    """A cell placed in a block, turned by a multiple of 90 degrees and
    mirrored about the x axis first when asked, with its pins in block
    coordinates."""
    cell: kdb.Cell
    dx: int
    dy: int
    rotation: int = 0
    mirrored: bool = False

    @property
    def trans(self):
        return kdb.Trans(self.rotation, self.mirrored, self.dx, self.dy)

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pin(self, name):
        return draw.pin_boxes(self.cell)[name][1].transformed(self.trans)

    def shapes(self, layer):
        """Drawn shapes of a layer, unmerged, in block coordinates."""
        index = self.cell.layout().layer(*tech.LAYERS[layer])
        return kdb.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans)

    def covers(self, layer, x, y):
        return not (self.shapes(layer) & kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def place(top, cell, dx, dy, rotation=0, mirrored=False):
    """An instance of a cell of the same layout in the block."""
    placed = Placed(cell, dx, dy, rotation, mirrored)
    top.insert(kdb.CellInstArray(cell.cell_index(), placed.trans))
    return placed


def copy_into(layout, cell):
    """A copy of a cell and its children from another layout."""
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    return copy


def via3(cell, x, y, count=1):
    """Via3 cuts in a row along x, centred on a point, with their met3 and met4 pads."""
    rule = tech.rule
    size = rule("via3_size")
    pitch = size + rule("via3_space")
    span = count * pitch - rule("via3_space")
    left = tech.snap(x - span // 2, up=False)
    for index in range(count):
        rect(cell, "via3", left + index * pitch, y - size // 2, left + index * pitch + size, y + size // 2)
    for metal, grow in (("met3", tech.snap(max(rule("met3_via3_end"), rule("met3_via2_enclosure")))),
                        ("met4", tech.snap(rule("met4_via3_enclosure")))):
        rect(cell, metal, left - grow, y - size // 2 - grow, left + span + grow, y + size // 2 + grow)


def tracks(placed, layer, left, right):
    """Horizontal shapes of a layer that span a stretch of x, by centre y."""
    found = {}
    for polygon in placed.shapes(layer).each():
        box = polygon.bbox()
        if box.left <= left and box.right >= right:
            found[box.center().y] = box
    return found
