import random

import klayout.db as kdb
import pytest

from kasp import draw, tech
from kasp.checks import ring
from kasp.primitives.guard import guard_around

OUTER = (-3000, -3000, 12000, 5000)
RING_LAYERS = ("tap", "li", "met1", "licon", "mcon", "psdm")


def device(cell, x, y):
    draw.rect(cell, "diff", x, y, x + 2000, y + 1000)
    draw.rect(cell, "poly", x + 800, y - 300, x + 1200, y + 1300)


def child(layout, name, ring):
    cell = layout.create_cell(name)
    device(cell, 0, 0)
    guard_around(cell, *ring)
    return cell


def block(spacing=6000, left_ring=(-1000, -1000, 3000, 2000)):
    """Two children, each a device in its own ring, and an outer ring around both."""
    layout = draw.new_layout()
    top = layout.create_cell("block")
    for name, x, box in (("left", 0, left_ring), ("right", spacing, (-1000, -1000, 3000, 2000))):
        top.insert(kdb.CellInstArray(child(layout, name, box).cell_index(), kdb.Trans(x, 0)))
    guard_around(top, *OUTER)
    return top


def cut(cell, box, names=RING_LAYERS):
    for name in names:
        index = cell.layout().layer(*tech.LAYERS[name])
        kept = kdb.Region(cell.shapes(index)) - kdb.Region(kdb.Box(*box))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def run(top, tmp_path, capsys):
    path = tmp_path / "block.gds"
    top.layout().write(str(path))
    code = ring.main([str(path), top.name])
    return code, capsys.readouterr().out.splitlines()


def test_intact_block_passes(tmp_path, capsys):
    assert run(block(), tmp_path, capsys) == (0, ["ring block: pass"])


def test_rings_that_touch_count_as_two_loops(tmp_path, capsys):
    assert run(block(spacing=4820), tmp_path, capsys) == (0, ["ring block: pass"])


@pytest.mark.parametrize("box, names", [
    ((4000, -3500, 5000, -2900), ("tap",)),
    ((-3500, -3500, -2900, 5500), RING_LAYERS),
    ((-3500, -3500, 12500, 5500), RING_LAYERS),
], ids=["gap", "side missing", "ring missing"])
def test_broken_outer_ring_fails(tmp_path, capsys, box, names):
    top = block()
    cut(top, box, names)
    code, lines = run(top, tmp_path, capsys)
    assert code == 1 and "ring block: no tap loop around the whole block" in lines


def test_contact_gap_on_a_side_of_the_outer_ring_fails(tmp_path, capsys):
    top = block()
    cut(top, (-3500, 0, -2900, 2000), ("licon",))
    code, lines = run(top, tmp_path, capsys)
    assert code == 1 and any(line.startswith("ring block: outer ring: a gap of") and "left side" in line
                             for line in lines)


def test_child_without_its_ring_fails(tmp_path, capsys):
    top = block()
    cut(top.layout().cell("left"), (-2000, -2000, 4000, 3000), ("tap",))
    code, lines = run(top, tmp_path, capsys)
    assert code == 1 and "ring block: 1 devices of left at 0,0 outside a ring of their own" in lines


def test_child_ring_around_the_other_child_fails(tmp_path, capsys):
    code, lines = run(block(left_ring=(-1000, -2000, 10000, 3000)), tmp_path, capsys)
    assert code == 1 and "ring block: 1 devices of left at 0,0 outside a ring of their own" in lines


@pytest.mark.parametrize("x", [3600, 13000], ids=["inside the outer ring", "outside it"])
def test_top_cell_device_outside_a_ring_of_its_own_fails(tmp_path, capsys, x):
    top = block()
    device(top, x, 2800)
    code, lines = run(top, tmp_path, capsys)
    assert code == 1 and "ring block: 1 devices of the top cell outside a ring of their own" in lines


def test_missing_garbled_or_cellless_input_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    good = tmp_path / "good.gds"
    block().layout().write(str(good))
    for path, name in ((tmp_path / "none.gds", "block"), (garbled, "block"), (good, "other")):
        assert ring.main([str(path), name]) == 1
        assert capsys.readouterr().out.splitlines()[-1] == f"ring {name}: fail"
