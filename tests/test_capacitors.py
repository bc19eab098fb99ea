import klayout.db as kdb
import pytest

from kasp import cells, tech
from kasp.params import ParameterError
from kasp.primitives.capacitors import cap_array, unit_gap
from layout_nets import Wiring, boxes

SIZES = [params for generator, params in cells.PRIMITIVES if generator == "cap_array"]


def units_of(cell):
    """MIM box and the net of its top plate, row by row from the bottom left."""
    wiring = Wiring(cell)
    cuts = boxes(cell, "via3")
    found = []
    for mim in sorted(boxes(cell, "capm"), key=lambda box: (box.bottom, box.left)):
        cut = next(box for box in cuts if mim.contains(box.center()))
        found.append((mim, wiring.name_at("via3_top", cut.center())))
    return found


def metal_area(cell, name, net_name):
    wiring = Wiring(cell)
    total = 0
    for polygon in kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[name]))).merged().each():
        point = polygon.bbox().center() if polygon.is_box() else next(polygon.each_point_hull())
        if wiring.name_at(name, point) == net_name:
            total += polygon.area()
    return total


@pytest.fixture(scope="module", params=SIZES, ids=lambda p: "s{size}_u{units}_r{rows}".format(**p))
def drawn(request):
    cell = cap_array(**request.param)
    return request.param, cell, units_of(cell)


def test_unit_counts(drawn):
    params, _, units = drawn
    nets = [net for _, net in units]
    assert nets.count("CA") == nets.count("CB") == params["units"]
    assert set(nets) == {"CA", "CB", "BOT"}


def test_centroids_coincide_exactly(drawn):
    _, _, units = drawn
    sums = {}
    for mim, net in units:
        total = sums.setdefault(net, [0, 0])
        total[0] += mim.center().x
        total[1] += mim.center().y
    assert sums["CA"] == sums["CB"]


def test_dummy_ring_on_every_side(drawn):
    params, _, units = drawn
    columns = 2 * params["units"] // params["rows"] + 2
    rows = params["rows"] + 2
    grid = [[units[row * columns + column][1] for column in range(columns)] for row in range(rows)]
    edge = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert set(edge) == {"BOT"}
    inner = [net for line in grid[1:-1] for net in line[1:-1]]
    assert "BOT" not in inner


def test_every_unit_is_the_same_mim(drawn):
    _, _, units = drawn
    assert len({(mim.width(), mim.height()) for mim, _ in units}) == 1
    pitches = {b.left - a.left for (a, _), (b, _) in zip(units, units[1:]) if a.bottom == b.bottom}
    assert pitches == {units[0][0].width() + unit_gap()}


def test_every_active_unit_has_the_same_contacts(drawn):
    _, cell, units = drawn
    cuts = boxes(cell, "via3")
    counts = {sum(mim.contains(cut.center()) for cut in cuts) for mim, net in units if net != "BOT"}
    assert len(counts) == 1 and counts.pop() > 0


def test_top_plates_have_equal_routing(drawn):
    _, cell, _ = drawn
    assert metal_area(cell, "met4", "CA") == metal_area(cell, "met4", "CB") > 0


@pytest.mark.parametrize("params, words", [
    (dict(size=0.9), "narrowest MIM"),
    (dict(units=3, rows=1), "even count"),
    (dict(units=4, rows=4), "even count"),
    (dict(units=6, rows=4), "even count"),
    (dict(rows=0), "rows"),
    (dict(size=5.001), "grid"),
])
def test_parameters_that_cannot_be_drawn_are_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        cap_array(**params)


def test_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        cap_array(kit="nokit")
