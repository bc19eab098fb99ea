import klayout.db as kdb
import pytest

from kasp import build, cells, tech
from kasp.checks import ring
from kasp.checks.cells import RINGLESS
from kasp.draw import pins as draw_pins
from kasp.primitives.guard import guard
from kasp.primitives.pair import cc_pair



RINGED = [(g, p) for g, p in cells.PRIMITIVES if g not in RINGLESS]


@pytest.mark.parametrize("generator, params", RINGED, ids=[f"{g}-{i}" for i, (g, _) in enumerate(RINGED)])
def test_every_cell_has_a_closed_contacted_ring(generator, params):
    cell = build.generator(generator)(**params)
    assert ring.ring_faults(cell.layout(), cell) == []


def _remove(cell, name, box):
    index = cell.layout().layer(*tech.LAYERS[name])
    kept = kdb.Region(cell.shapes(index)) - kdb.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def test_ring_with_a_gap_fails():
    cell = cc_pair(finger_width=1.0, fingers=8)
    box = cell.bbox()
    _remove(cell, "tap", kdb.Box(box.center().x - 500, box.bottom - 10, box.center().x + 500, box.bottom + 2000))
    assert "0 closed tap loops, not one" in ring.ring_faults(cell.layout(), cell)


def test_ring_missing_contacts_along_a_side_fails():
    cell = cc_pair(finger_width=1.0, fingers=8)
    box = cell.bbox()
    _remove(cell, "licon", kdb.Box(box.left, box.bottom, box.left + 1200, box.top))
    faults = ring.ring_faults(cell.layout(), cell)
    assert any("left side" in fault for fault in faults)


def test_contact_gap_at_the_limit_passes_and_just_past_fails():
    limit = ring.MAX_CONTACT_GAP
    assert ring.largest_gap([limit, 2 * limit], 0, 3 * limit) == limit
    assert ring.largest_gap([2 * limit + 5, limit], 0, 3 * limit) == limit + 5
    assert ring.largest_gap([100, 200], 0, 200 + limit + 5) == limit + 5


def test_sparse_contacts_on_a_side_fail():
    cell = guard(10.0, 4.0)
    licon = cell.layout().layer(*tech.LAYERS["licon"])
    cuts = sorted((s.bbox() for s in cell.shapes(licon).each() if s.bbox().bottom < 0),
                  key=lambda b: b.left)
    for cut in cuts[1:-1:2]:
        _remove(cell, "licon", cut)
    faults = ring.ring_faults(cell.layout(), cell)
    assert any("bottom side" in fault for fault in faults)


def test_cell_with_no_ring_fails():
    cell = cc_pair(finger_width=1.0, fingers=8)
    _remove(cell, "tap", cell.bbox())
    assert ring.ring_faults(cell.layout(), cell) == ["0 closed tap loops, not one"]


def test_device_outside_the_ring_fails():
    cell = cc_pair(finger_width=1.0, fingers=8)
    box = cell.bbox()
    for name in ("diff", "poly"):
        cell.shapes(cell.layout().layer(*tech.LAYERS[name])).insert(
            kdb.Box(box.right + 2000, 0, box.right + 3000, 1000))
    assert "1 devices outside the ring" in ring.ring_faults(cell.layout(), cell)


def test_ring_without_met1_fails():
    cell = cc_pair(finger_width=1.0, fingers=8)
    box = cell.bbox()
    _remove(cell, "met1", kdb.Box(box.left, box.bottom, box.left + 300, box.top))
    assert any(f.startswith("met1 leaves") for f in ring.ring_faults(cell.layout(), cell))


def test_command_on_missing_or_garbled_input_fails(tmp_path, capsys):
    assert ring.main([str(tmp_path / "none.gds"), "cell"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert ring.main([str(garbled), "cell"]) == 1
    cell = cc_pair(finger_width=1.0, fingers=8)
    good = tmp_path / "good.gds"
    cell.layout().write(str(good))
    assert ring.main([str(good), "other_cell"]) == 1
    assert ring.main([str(good), cell.name]) == 0


def test_n_ring_sits_in_a_well_on_vdd():
    cell = guard(8.0, 6.0, "n")
    index = cell.layout().layer
    well = kdb.Region(cell.shapes(index(*tech.LAYERS["nwell"])))
    tap = kdb.Region(cell.shapes(index(*tech.LAYERS["tap"])))
    implant = kdb.Region(cell.shapes(index(*tech.LAYERS["nsdm"])))
    assert (tap.sized(tech.rule("nwell_ntap_enclosure")) - well).is_empty()
    assert (tap - implant).is_empty()
    assert kdb.Region(cell.shapes(index(*tech.LAYERS["psdm"]))).is_empty()
    assert set(draw_pins(cell)) == {"VDD"}
    inner = kdb.Region(kdb.Box(0, 0, 8000, 6000))
    assert (inner - well).is_empty()


def test_p_ring_has_no_well():
    cell = guard(8.0, 6.0, "p")
    assert kdb.Region(cell.shapes(cell.layout().layer(*tech.LAYERS["nwell"]))).is_empty()
    assert set(draw_pins(cell)) == {"VSS"}
