import klayout.db as kdb
import pytest

from kasp import cells, tech
from kasp.params import ParameterError
from kasp.primitives.resistors import cell_name, head_poly, res_array, unit_nets, unit_pattern
from layout_nets import Wiring, boxes

SIZES = [params for generator, params in cells.PRIMITIVES if generator == "res_array"]


def units_of(cell):
    """Body box and the nets of its top and bottom heads, left to right."""
    wiring = Wiring(cell)
    found = []
    for body in boxes(cell, "poly.res"):
        middle = body.center().x
        heads = []
        for y in (body.top + head_poly() // 2, body.bottom - head_poly() // 2):
            net = wiring.net_at("li", kdb.Point(middle, y))
            heads.append((net.cluster_id, net.name))
        found.append((body, *heads))
    return found


@pytest.fixture(scope="module", params=SIZES,
                ids=lambda p: "w{width}_l{length}_u{units}_d{dummies}_r{ratio}".format(**{"ratio": 1, **p}))
def drawn(request):
    cell = res_array(**request.param)
    return request.param, cell, units_of(cell)


def strings(units, device):
    """Indices of the units of each series string of one resistor, from its
    first port to its second, following the head nets (inner nodes carry no
    label). Strings in parallel share only the two ports."""
    nets = {index: (top[0], bottom[0]) for index, (_, top, bottom) in enumerate(units)}
    names = {name: cluster for _, *heads in units for cluster, name in heads if name}
    start, end = names[device + "1"], names[device + "2"]
    found = []
    for first in [index for index, pair in nets.items() if start in pair]:
        used, current = [], start
        step = [first]
        while True:
            used.append(step[0])
            one, two = nets[step[0]]
            current = two if one == current else one
            if current == end:
                break
            step = [index for index, pair in nets.items() if index not in used and current in pair]
            assert len(step) == 1, (device, step)
        found.append(used)
    return found


def test_each_resistor_is_one_series_chain_or_two_equal_ones(drawn):
    params, _, units = drawn
    chains = {device: strings(units, device) for device in "AB"}
    assert [len(chain) for chain in chains["A"]] == [params["units"]]
    assert [len(chain) for chain in chains["B"]] == [params["units"]] * params.get("ratio", 1)
    dummies = [index for index, (_, top, bottom) in enumerate(units) if top[1] == bottom[1] == "VSS"]
    drawn_units = [index for chain in chains["A"] + chains["B"] for index in chain]
    assert sorted(drawn_units + dummies) == list(range(len(units)))


def test_centroids_coincide_exactly(drawn):
    _, _, units = drawn
    sums = []
    for device in "AB":
        for chain in strings(units, device):
            centres = [units[index][0].center() for index in chain]
            sums.append((sum(c.x for c in centres), sum(c.y for c in centres)))
    assert len(set(sums)) == 1, sums


def test_dummies_at_both_ends(drawn):
    params, _, units = drawn
    tied = [top[1] == bottom[1] == "VSS" for _, top, bottom in units]
    count = params["dummies"]
    assert tied[:count] == tied[-count:] == [True] * count
    assert sum(tied) == 2 * count


def test_every_unit_has_the_same_contact_head(drawn):
    _, cell, units = drawn
    heads = set()
    for body, _, _ in units:
        for sign, base in ((1, body.top), (-1, body.bottom)):
            window = kdb.Box(body.left, base - sign * 200, body.right, base + sign * (head_poly() + 200))
            shapes = []
            for name in ("poly", "licon", "li", "mcon"):
                index = cell.layout().layer(*tech.LAYERS[name])
                region = kdb.Region(cell.begin_shapes_rec(index)).merged() & kdb.Region(window)
                for polygon in region.each():
                    box = polygon.bbox()
                    ends = sorted((sign * (box.bottom - base), sign * (box.top - base)))
                    shapes.append((name, box.left - body.left, ends[0], box.right - body.left, ends[1]))
            heads.add(tuple(sorted(shapes)))
    assert len(heads) == 1


def test_unit_pattern_is_abab_then_its_mirror():
    assert unit_pattern(2) == list("ABBA")
    assert unit_pattern(4) == list("ABABBABA")


def test_ratio_pattern_is_bac_repeated_then_its_mirror():
    assert unit_pattern(2, ratio=2) == list("BACCAB")
    assert unit_pattern(4, ratio=2) == list("BACBACCABCAB")
    assert unit_nets(unit_pattern(2, ratio=2)) == [
        ("B", "B1", "B_1"), ("A", "A1", "A_1"), ("C", "B1", "C_1"),
        ("C", "B2", "C_1"), ("A", "A2", "A_1"), ("B", "B2", "B_1")]


def test_both_ratio_sizes_are_signed_off():
    assert [params["units"] for params in SIZES if params.get("ratio") == 2] == [2, 4]


def test_ratio_one_keeps_the_cell_names():
    assert cell_name(1.41, 6.8, 2, 1, ratio=1) == "res_array_w1410_l6800_u2_d1"
    assert res_array(width=0.69, length=4.0, units=4, dummies=2, ratio=1).name == "res_array_w690_l4000_u4_d2"
    assert res_array(width=1.41, length=2.3, ratio=2).name == "res_array_w1410_l2300_u2_d1_ratio2"


def test_series_units_alternate_their_links():
    nets = unit_nets(unit_pattern(4))
    assert nets == [("A", "A1", "A_1"), ("B", "B1", "B_1"), ("A", "A_2", "A_1"), ("B", "B_2", "B_1"),
                    ("B", "B_2", "B_3"), ("A", "A_2", "A_3"), ("B", "B2", "B_3"), ("A", "A2", "A_3")]


@pytest.mark.parametrize("params, words", [
    (dict(units=3), "must be even"),
    (dict(units=1), "at least 2"),
    (dict(width=1.0), "not a res_high_po width of the kit"),
    (dict(width=1.4), "not a res_high_po width"),
    (dict(length=0.505), "below the kit's shortest"),
    (dict(dummies=0), "dummies"),
    (dict(units=2.0), "units"),
    (dict(units=3, ratio=2), "units = 3 of resistor A"),
    (dict(units=2, ratio=2, dummies=0), "dummies"),
    (dict(units=5, ratio=2), "units = 5"),
    (dict(units=1, ratio=2), "at least 2"),
    (dict(ratio=3), "ratio = 3"),
    (dict(ratio=0), "ratio = 0"),
    (dict(ratio=2.0), "ratio = 2.0"),
    (dict(ratio="2"), "ratio = '2'"),
    (dict(ratio=None), "ratio = None"),
])
def test_parameters_that_cannot_be_drawn_are_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        res_array(**params)


def test_shortest_and_every_kit_width_accepted():
    for width in tech.res_widths():
        assert res_array(width=width / 1000, length=0.51).name


def test_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        res_array(kit="nokit")
