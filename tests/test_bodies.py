import klayout.db as kdb
import pytest

from kasp import tech
from kasp.checks import bodies
from kasp.primitives.resistors import res_array
from conftest import ROOT, run_hdl21
from layout_nets import boxes

CASES = ROOT / "tests" / "cases"
PARAMS = dict(width=1.41, length=6.8, units=2, dummies=1)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("bodies") / "loads.spice"
    result = run_hdl21("import hdl21\nfrom kasp.schematics.resistors import res_array\n"
                       f"hdl21.netlist(res_array(**{PARAMS!r}), open({str(path)!r}, 'w'), fmt='spice')")
    assert result.returncode == 0, result.stderr
    return path


def shortened(nm):
    """The load array with the marker of its second body pulled in at the top,
    so that one body is drawn shorter by nm."""
    cell = res_array(**PARAMS)
    layer = cell.layout().layer(*tech.LAYERS["poly.res"])
    body = boxes(cell, "poly.res")[1]
    region = kdb.Region(cell.shapes(layer)) - kdb.Region(kdb.Box(body.left, body.top - nm, body.right, body.top))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)
    return cell


def run(tmp_path, cell, netlist):
    gds = tmp_path / "cell.gds"
    cell.layout().write(str(gds))
    return bodies.main([str(gds), str(netlist), cell.name])


def test_drawn_array_passes(tmp_path, netlist):
    assert run(tmp_path, res_array(**PARAMS), netlist) == 0


@pytest.mark.parametrize("nm, result", [(135, 1), (70, 1), (65, 0), (35, 0)],
                         ids=["2pct", "just_past_1pct", "just_within_1pct", "half_pct"])
def test_a_body_drawn_short(tmp_path, netlist, nm, result):
    assert run(tmp_path, shortened(nm), netlist) == result


def test_every_cell_check_fails_on_missing_views(tmp_path, capsys):
    from kasp.checks import cells

    assert cells.main([str(tmp_path), str(tmp_path)]) == 1
    assert "checks: 0 failed" not in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, netlist):
    assert bodies.main([str(tmp_path / "none.gds"), str(netlist), "cell"]) == 1


def test_missing_or_garbled_netlist_fails(tmp_path):
    cell = res_array(**PARAMS)
    assert run(tmp_path, cell, tmp_path / "none.spice") == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f"+ l=6.8\n.SUBCKT {cell.name} A1 A2 B1 B2 VSS\n.ENDS\n")
    assert run(tmp_path, cell, garbled) == 1


def test_netlist_with_no_w_fails():
    with pytest.raises(bodies.BodyError, match="no w"):
        bodies.schematic_bodies((CASES / "bodies_no_w.spice").read_text(), "loads")


def test_unreadable_length_fails():
    with pytest.raises(bodies.BodyError, match="not a number"):
        bodies.schematic_bodies(".SUBCKT x a b c\nxr a b c sky130_fd_pr__res_high_po_1p41 l=long\n.ENDS\n", "x")


def test_widths_from_code_and_from_w_through_the_hierarchy():
    found = bodies.schematic_bodies((CASES / "bodies_hierarchy.spice").read_text(), "block")
    assert found == [(0.69, 4.0), (0.69, 4.0), (1.41, 6.8), (1.41, 6.8)]


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(bodies.BodyError, match="no subcircuit"):
        bodies.schematic_bodies((CASES / "bodies_hierarchy.spice").read_text(), "other")


def test_compare_at_the_limit():
    assert bodies.compare([(1.41, 6.8 * 0.99)], [(1.41, 6.8)]) == []
    assert len(bodies.compare([(1.41, 6.8 * 0.989)], [(1.41, 6.8)])) == 1
    assert len(bodies.compare([(1.41 * 1.011, 6.8)], [(1.41, 6.8)])) == 1
    assert bodies.compare([(1.41, 6.8)], [(1.41, 6.8), (1.41, 6.8)]) == ["1 bodies drawn against 2 in the schematic"]
    assert bodies.compare([], []) == ["the schematic has no res_high_po"]


def test_largest_difference_in_either_order():
    drawn = [(1.41, 6.8), (1.41, 6.732)]
    schematic = [(1.41, 6.8), (1.41, 6.8)]
    assert bodies.largest_difference(drawn, schematic) == pytest.approx(1.0)
    assert bodies.largest_difference(drawn[::-1], schematic) == pytest.approx(1.0)
    assert bodies.largest_difference([(1.41, 6.8), (1.4241, 6.8)], schematic) == pytest.approx(1.0)
