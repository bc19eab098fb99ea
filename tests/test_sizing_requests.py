"""Requests other than the product's, from their committed tables: the requested
mode decides, and every answer is drawn in a row count that the generators hold."""
import json
from dataclasses import replace

import klayout.db as kdb
import pytest

from kasp import tech
from kasp.blocks import column
from kasp.blocks.column import romcol
from kasp.blocks.preamp import preamp
from kasp.draw import DrawError
from kasp.primitives.mirror import MAX_RATIO, unit_counts, unit_grid, unit_order
from kasp.sizing import Infeasible, SizingError, drawn, report, run
from kasp.sizing.design import read_design
from conftest import ROOT, run_hdl21


def request_path(name):
    return f"tests/cases/sizing_request_{name}.toml"


def tables(name):
    return f"tests/cases/sizing_request_{name}"


def sized(name):
    return run.size(request_path(name), tables(name), "build/sizing_test", from_tables=True, simulate=False)


@pytest.fixture(scope="module")
def request_a(tmp_path_factory):
    """Request A's answer, written where the generators read an answer."""
    import os

    here = os.getcwd()
    os.chdir(ROOT)
    try:
        request, results = sized("a")
        data = run.answer(request_path("a"), request, results, tables("a"))
    finally:
        os.chdir(here)
    path = tmp_path_factory.mktemp("request_a") / "sizing.json"
    path.write_text(json.dumps(data))
    return data, path


@pytest.fixture
def product(monkeypatch):
    monkeypatch.chdir(ROOT)
    return read_design()


# the requested mode decides

def test_request_b_stops_on_its_own_supply_target(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(Infeasible) as stop:
        sized("b")
    own, beside = str(stop.value).split("\n")
    assert own == ("infeasible: supply needs 240 uA; the bandwidth needs a tail of 220.9 uA, "
                   "240 uA on the mirror's grid")
    assert beside.startswith("the power mode, not requested: infeasible: bandwidth at ss_1.62 needs 420 MHz; "
                             "the best reached is 410.2 MHz at 36 fingers")


def test_request_b_fails_the_command_with_both_modes(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert run.main([request_path("b"), "--tables", tables("b"), "--run", "build/sizing_test",
                     "--from-tables"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("sizing: infeasible: supply needs 240 uA")
    assert "the power mode, not requested: infeasible: bandwidth at ss_1.62" in error


def refusing(mode, monkeypatch):
    """solve_mode with one mode made infeasible after its retarget, so that
    every committed table is still read, to show what the run does with it."""
    solve_mode = run.solve_mode
    calls = []

    def patched(request, which, sweeps):
        calls.append(which)
        if calls.count(mode) == 2 and which == mode:
            raise Infeasible(f"infeasible: noise of the {mode} mode, made up by the test")
        return solve_mode(request, which, sweeps)

    monkeypatch.setattr(run, "solve_mode", patched)


def test_the_other_mode_infeasible_is_reported_beside_the_answer(monkeypatch):
    monkeypatch.chdir(ROOT)
    refusing("bandwidth", monkeypatch)
    request, results = run.size("blocks/preamp/sizing.toml", "tests/cases/sizing", "build/sizing_test",
                                from_tables=True, simulate=False)
    data = run.answer("blocks/preamp/sizing.toml", request, results)
    committed = json.loads((ROOT / "blocks/preamp/sizing.json").read_text())
    assert data["design"] == committed["design"]
    assert data["bandwidth"] == {"infeasible": "infeasible: noise of the bandwidth mode, made up by the test"}
    assert "made up by the test" in report.write(request, data | {"power": committed["power"]})


def test_the_requested_mode_infeasible_stops_with_the_other_solved(monkeypatch):
    monkeypatch.chdir(ROOT)
    refusing("power", monkeypatch)
    with pytest.raises(Infeasible) as stop:
        run.size("blocks/preamp/sizing.toml", "tests/cases/sizing", "build/sizing_test", from_tables=True,
                 simulate=False)
    assert str(stop.value) == ("infeasible: noise of the power mode, made up by the test\n"
                               "the bandwidth mode, not requested: solved, 40 fingers of 1.875 um, a tail of "
                               "220 uA and 3000.0 Ohm, bound by gain at ss_1.62")


def test_a_stale_table_of_the_other_mode_still_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name in ("power_first", "power_retarget"):
        (tmp_path / f"{name}.csv").write_text((ROOT / "tests/cases/sizing" / f"{name}.csv").read_text())
    with pytest.raises(SizingError, match="table missing") as stop:
        run.size("blocks/preamp/sizing.toml", tmp_path, "build/sizing_test", from_tables=True, simulate=False)
    assert not isinstance(stop.value, Infeasible)


# request A and the product

def test_request_a_solves_as_the_probe_found(request_a):
    data, _ = request_a
    design = data["design"]
    assert (design["pair"]["fingers"], design["load"]["length"], design["load"]["resistance_ohm"]) == (52, 6.39, 3500.0)
    assert (design["tail_ua"], design["ratio"], design["tail_rows"]) == (160.0, 8, 3)
    assert data["power"]["solution"]["binding"]["target"] == "noise"
    assert data["power"]["solution"]["binding"]["case"] == "ss_1.62"


def test_request_a_builds_its_layout_and_netlist(request_a):
    _, path = request_a
    block = preamp(path)
    names = [block.layout().cell(index).name for index in block.called_cells()]
    assert "mirror_nfet_w2000_l3000_f2_n8_o1_d2_r3" in names
    assert romcol(sizing=path).name == "romcol"
    result = run_hdl21("import sys, hdl21\nfrom kasp.schematics.preamp import preamp\n"
                       f"hdl21.netlist(preamp({str(path)!r}), sys.stdout, fmt='spice')")
    assert result.returncode == 0, result.stderr
    assert "mirror_nfet_w2000_l3000_f2_n8_o1_d2_r3" in result.stdout
    assert "cc_pair_w1875_l500_f52_d2_r2" in result.stdout


@pytest.mark.parametrize("answer", ["request_a", "product_answer"])
def test_the_column_grounds_each_slice_clear_of_the_next_bias_riser(answer, request, monkeypatch):
    """Request A's pair is wider than its tail, which put the midpoint between
    OUTP and the next Q past the preamplifier's ring, onto the next slice's
    bias riser: the stacks of the ground riser must stand alone in met2 and met3."""
    path = request.getfixturevalue(answer)[1] if answer == "request_a" else ROOT / "blocks/preamp/sizing.json"
    stacks = []
    stack = column._stack

    def spy(top, x, y, low, high):
        if (low, high) == ("met1", "met4") and y > 0:
            stacks.append((x, y))
        stack(top, x, y, low, high)

    monkeypatch.setattr(column, "_stack", spy)
    top = column.romcol(sizing=path)

    # the risers' stacks, two a slice, are the ones on the preamplifiers' ring line
    ring = max({y for _, y in stacks}, key=lambda y: sum(1 for _, other in stacks if other == y))
    stacks = [(x, y) for x, y in stacks if y == ring]
    assert len(stacks) == 16
    for metal, pad in (("met2", 300 * 370), ("met3", 1200 * 400)):
        shapes = kdb.Region(top.begin_shapes_rec(top.layout().find_layer(*tech.LAYERS[metal]))).merged()
        for x, y in stacks:
            assert shapes.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).area() == pad, (metal, x, y)


def test_request_c_draws_its_tail_of_eleven_units_in_one_column(monkeypatch, tmp_path):
    """A 1:10 tail has 11 units, which only one row or one column holds."""
    monkeypatch.chdir(ROOT)
    request, results = sized("c")
    data = run.answer(request_path("c"), request, results, tables("c"))
    design = data["design"]
    assert (design["mode"], design["pair"]["fingers"], design["tail_ua"], design["ratio"], design["tail_rows"]) == \
        ("bandwidth", 40, 200.0, 10, 11)
    assert (data["power"]["solution"]["tail_ua"], data["power"]["solution"]["tail_rows"]) == (220.0, 8)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert preamp(path).name == "preamp"
    assert romcol(sizing=path).name == "romcol"


def test_the_product_keeps_its_answer(product):
    assert (product.fingers, product.load_length, product.tail_ua, product.ratio, product.tail_rows) == \
        (40, 5.305, 220.0, 11, 6)
    assert drawn.tail_rows(replace(product, tail_rows=1)) == 6


def test_an_answer_without_rows_is_refused(tmp_path):
    data = json.loads((ROOT / "blocks/preamp/sizing.json").read_text())
    del data["design"]["tail_rows"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="no readable design.*tail_rows"):
        read_design(path)


# what can be drawn

def test_the_largest_ratio_is_drawn_and_one_more_refused(product):
    largest = replace(product, tail_ua=product.reference_ua * MAX_RATIO, ratio=MAX_RATIO)
    assert drawn.tail_rows(largest) in drawn.row_counts(largest)
    past = replace(product, tail_ua=product.reference_ua * (MAX_RATIO + 1), ratio=MAX_RATIO + 1)
    with pytest.raises(Infeasible, match=r"cannot be drawn: .* 1:17 tail .* beyond the largest drawn ratio of 1:16"):
        drawn.tail_rows(past)


def test_a_load_below_the_kit_is_refused(product):
    with pytest.raises(Infeasible, match="cannot be drawn: .*shortest res_high_po body"):
        drawn.tail_rows(replace(product, load_length=0.3))


@pytest.mark.parametrize("ratio", range(1, MAX_RATIO + 1))
def test_every_ratio_has_a_row_count_and_each_keeps_the_centroids(ratio, product):
    sizes = replace(product, tail_ua=product.reference_ua * ratio, ratio=ratio)
    fingers = sizes.tail_fingers
    units = sum(unit_counts(fingers, ratio, 1).values())
    counts = drawn.row_counts(sizes)
    assert counts[0] == 1 and counts[-1] == units and all(units % rows == 0 for rows in counts)
    order = unit_order(fingers, ratio, 1)
    assert order == order[::-1]
    for rows in counts[1:]:
        grid = unit_grid(fingers, ratio, 1, rows)
        columns = units // rows
        assert all(grid[r][c] == grid[rows - 1 - r][columns - 1 - c] for r in range(rows) for c in range(columns))


class Box:
    def __init__(self, area):
        self.area = area

    def bbox(self):
        return kdb.Box(0, 0, self.area, 1)


@pytest.fixture
def uncached():
    drawn.tail_rows.cache_clear()
    yield
    drawn.tail_rows.cache_clear()


def choosing(monkeypatch, areas, column_refuses=()):
    """Blocks of made-up areas, and a column that refuses some row counts."""
    monkeypatch.setattr(drawn, "preamp", lambda sizes, kit: Box(areas[sizes.tail_rows]))

    def column(sizing, kit):
        if sizing.tail_rows in column_refuses:
            raise DrawError("no room, made up by the test")

    monkeypatch.setattr(drawn, "romcol", column)
    drawn.tail_rows.cache_clear()


@pytest.mark.parametrize("areas, chosen", [({1: 30, 3: 10, 9: 20}, 3), ({1: 10, 3: 30, 9: 20}, 1),
                                           ({1: 20, 3: 30, 9: 10}, 9)])
def test_the_least_area_is_chosen_in_any_order(monkeypatch, uncached, product, areas, chosen):
    choosing(monkeypatch, areas)
    eight = replace(product, tail_ua=160.0, ratio=8)
    assert drawn.row_counts(eight) == [1, 3, 9]
    assert drawn.tail_rows(eight) == chosen


def test_a_column_that_does_not_draw_passes_to_the_next_area(monkeypatch, uncached, product):
    eight = replace(product, tail_ua=160.0, ratio=8)
    choosing(monkeypatch, {1: 30, 3: 10, 9: 20}, column_refuses=(3,))
    assert drawn.tail_rows(eight) == 9
    choosing(monkeypatch, {1: 30, 3: 10, 9: 20}, column_refuses=(1, 3, 9))
    with pytest.raises(Infeasible, match=r"the column: no room, made up by the test \(rows 3, 9, 1\)"):
        drawn.tail_rows(eight)


def test_request_tables_say_how_they_were_made():
    for name in ("a", "b", "c"):
        for path in (ROOT / tables(name)).glob("*.csv"):
            assert path.read_text().startswith(
                f"# generated by python -m kasp.sizing {request_path(name)} --tables {tables(name)}; do not edit"), path
